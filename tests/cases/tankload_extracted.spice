* ------------------------------------------------------------------------------
* tankload_extracted.spice: small cell in the form of an extraction
* ------------------------------------------------------------------------------

* The cell of tankload_schematic.sp as signoff's Magic extraction writes it,
* with xrg folded about the inner net net_4_2_n1_5, the pair split into
* fingers and a floating net tied off. Kept, moved and dropped capacitors have
* unequal values, and the moved ones have their schematic end first and second.

.subckt miller inp inn ibias outp outn vdd vss
X0 inp g cap_cmim l=10u w=10u
X1 g net_4_2_n1_5 vss rppd l=10u w=0.5u b=0
X2 net_4_2_n1_5 ibias vss rppd l=10u w=0.5u b=0
X3 outp g vss vss sg13_lv_nmos ad=0.19p pd=2.38u as=0.34p ps=4.68u w=1u l=0.13u pre_layout=0
X4 vss g outp vss sg13_lv_nmos ad=0.34p pd=4.68u as=0.19p ps=2.38u w=1u l=0.13u pre_layout=0
X5 outn inn vss vss sg13_lv_nmos ad=0.19p pd=2.38u as=0.34p ps=4.68u w=1u l=0.13u pre_layout=0
X6 vss inn outn vss sg13_lv_nmos ad=0.34p pd=4.68u as=0.19p ps=2.38u w=1u l=0.13u pre_layout=0
X7 vdd outp vss rppd l=4u w=1u b=0
X8 vdd outn vss rppd l=4u w=1u b=0
Cw0 inp g 2.5e-15
Cw1 g outp 0.7f
Cw2 inp net_4_2_n1_5 1.3e-15
Cw3 net_4_2_n1_5 outn 4.1e-16
Cw4 net_4_2_n1_5 net_9_1_n0_5 2.2e-17
Cw5 vss net_4_2_n1_5 9e-18
Cw6 outp vss 3.3e-15
Rfloat0 net_9_1_n0_5 0 1e15
.ends miller
