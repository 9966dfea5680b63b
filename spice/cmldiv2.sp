* ------------------------------------------------------------------------------
* cmldiv2.sp: CML static divide-by-2 with CMOS output
* ------------------------------------------------------------------------------

.subckt cmldiv2 inp inn ibias clk2 vdd vss

* ------------------------------------------------------------------------------
* Input coupling and self-bias
* ------------------------------------------------------------------------------

xcinp  inp  ckp cap_cmim w=12u l=12u                  $ 0.22 pF, 0.85 of the swing reaches the gate
xcinn  inn  ckn cap_cmim w=12u l=12u
xrbp   ckp  vcm vss rppd w=0.5u l=20u b=0             $ 10 kOhm, corner near 75 MHz
xrbn   ckn  vcm vss rppd w=0.5u l=20u b=0
xrtop  vdd  vcm vss rppd w=0.5u l=11u b=0
xrbot  vcm  vss vss rppd w=0.5u l=29u b=0             $ clock common mode near 0.72 vdd
xcvcm  vcm  vss cap_cmim w=10u l=10u

* ------------------------------------------------------------------------------
* Latch 1, tracks while ckp is high
* ------------------------------------------------------------------------------

xrl1p  vdd  l1p vss rppd w=1u l=3.6u b=0              $ 1 kOhm, 0.4 V full swing at tt
xrl1n  vdd  l1n vss rppd w=1u l=3.6u b=0
xmd1p  l1n  l2n s1t vss sg13_lv_nmos w=10u l=0.13u ng=5
xmd1n  l1p  l2p s1t vss sg13_lv_nmos w=10u l=0.13u ng=5
xmh1p  l1p  l1n s1h vss sg13_lv_nmos w=18u l=0.13u ng=9  $ strong hold for slow sine edges at 3 GHz
xmh1n  l1n  l1p s1h vss sg13_lv_nmos w=18u l=0.13u ng=9
xmc1t  s1t  ckp t1  vss sg13_lv_nmos w=24u l=0.13u ng=12 $ weak inversion, steers on a small swing
xmc1h  s1h  ckn t1  vss sg13_lv_nmos w=24u l=0.13u ng=12
xmt1   t1   ibias vss vss sg13_lv_nmos w=16u l=0.5u ng=4  $ 400 uA tail

* ------------------------------------------------------------------------------
* Latch 2, tracks while ckn is high
* ------------------------------------------------------------------------------

xrl2p  vdd  l2p vss rppd w=1u l=3.6u b=0
xrl2n  vdd  l2n vss rppd w=1u l=3.6u b=0
xmd2p  l2n  l1p s2t vss sg13_lv_nmos w=10u l=0.13u ng=5
xmd2n  l2p  l1n s2t vss sg13_lv_nmos w=10u l=0.13u ng=5
xmh2p  l2p  l2n s2h vss sg13_lv_nmos w=18u l=0.13u ng=9
xmh2n  l2n  l2p s2h vss sg13_lv_nmos w=18u l=0.13u ng=9
xmc2t  s2t  ckn t2  vss sg13_lv_nmos w=24u l=0.13u ng=12
xmc2h  s2h  ckp t2  vss sg13_lv_nmos w=24u l=0.13u ng=12
xmt2   t2   ibias vss vss sg13_lv_nmos w=16u l=0.5u ng=4

* ------------------------------------------------------------------------------
* CML to CMOS
* ------------------------------------------------------------------------------

xmat   ta   ibias vss vss sg13_lv_nmos w=6u l=0.5u    $ 150 uA tail, full swing at ss and -40 C
xmap   ma   l2p  ta  vss sg13_lv_nmos w=4u l=0.13u
xman   cb   l2n  ta  vss sg13_lv_nmos w=4u l=0.13u
xmam   ma   ma   vdd vdd sg13_lv_pmos w=4u l=0.13u
xmao   cb   ma   vdd vdd sg13_lv_pmos w=4u l=0.13u
xmi1n  cc   cb   vss vss sg13_lv_nmos w=1u l=0.13u
xmi1p  cc   cb   vdd vdd sg13_lv_pmos w=2u l=0.13u
xmi2n  clk2 cc   vss vss sg13_lv_nmos w=2u l=0.13u
xmi2p  clk2 cc   vdd vdd sg13_lv_pmos w=4u l=0.13u

* Wire load estimate
cw1p   l1p  vss 3f
cw1n   l1n  vss 3f
cw2p   l2p  vss 3f
cw2n   l2n  vss 3f
cwck   clk2 vss 4f

.ends cmldiv2
