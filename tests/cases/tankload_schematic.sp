* ------------------------------------------------------------------------------
* tankload_schematic.sp: small cell for the tank-load rewrite
* ------------------------------------------------------------------------------

.subckt miller inp inn ibias outp outn vdd vss

* Input coupling and gate bias
xcin    inp   g     cap_cmim w=10u l=10u
xrg     g     ibias vss   rppd w=0.5u l=20u b=0             $ folded in two where drawn

* Pair and loads
xm1     outp  g     vss   vss sg13_lv_nmos w=2u l=0.13u ng=2
xm2     outn  inn   vss   vss sg13_lv_nmos w=2u l=0.13u ng=2
xrl1    vdd   outp  vss   rppd w=1u l=4u b=0
xrl2    vdd   outn  vss   rppd w=1u l=4u b=0

.ends miller
