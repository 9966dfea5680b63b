* ------------------------------------------------------------------------------
* outbuf.sp: two-stage CML buffer for the 8 GHz output
* ------------------------------------------------------------------------------

.subckt outbuf inp inn ibias outp outn vdd vss

* ==============================================================================
* Input coupling from the tank
* ==============================================================================

xcip  inp   g1p   cap_cmim w=6u   l=6u                          $ 54 fF, tank load near 22 fF
xcin  inn   g1n   cap_cmim w=6u   l=6u
xrbp  g1p   vb1   vss   rppd w=0.5u l=20u b=0
xrbn  g1n   vb1   vss   rppd w=0.5u l=20u b=0

* Gate bias, 0.75 of vdd for tail headroom at ss
xrd1  vdd   vb1   vss   rppd w=0.5u l=10u b=0
xrd2  vb1   vss   vss   rppd w=0.5u l=30u b=0
xcb1  vb1   vss   cap_cmim w=10u l=10u

* ==============================================================================
* Stage 1, 1.8 mA
* ==============================================================================

xmt1  t1    ibias vss   vss sg13_lv_nmos w=72u  l=0.5u ng=12
xm1p  o1n   g1p   t1    vss sg13_lv_nmos w=20u  l=0.13u ng=4
xm1n  o1p   g1n   t1    vss sg13_lv_nmos w=20u  l=0.13u ng=4
xr1p  vdd   o1p   vss   rppd w=2u l=1.9u b=0                     $ 280 Ohm, keeps stage 2 gates near vdd-0.25 V
xr1n  vdd   o1n   vss   rppd w=2u l=1.9u b=0

* ==============================================================================
* Stage 2, 3 mA
* ==============================================================================

xmt2  t2    ibias vss   vss sg13_lv_nmos w=120u l=0.5u ng=24
xm2p  outn  o1p   t2    vss sg13_lv_nmos w=32u  l=0.13u ng=8
xm2n  outp  o1n   t2    vss sg13_lv_nmos w=32u  l=0.13u ng=8
xr2p  vdd   outp  vss   rppd w=4u l=2u b=0                       $ 146 Ohm, 0.45 V per side
xr2n  vdd   outn  vss   rppd w=4u l=2u b=0

* Wire load estimate
cw1p  o1p   vss 4f
cw1n  o1n   vss 4f
cw2p  outp  vss 5f
cw2n  outn  vss 5f

.ends outbuf
