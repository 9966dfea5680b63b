* ------------------------------------------------------------------------------
* vco.sp: complementary LC oscillator with switched bank and varactor
* ------------------------------------------------------------------------------

.subckt vco vctrl band0 band1 band2 en ibias tankp tankn vdd vss

* ==============================================================================
* Core
* ==============================================================================

* Cross-coupled pairs
xmn1  tankp tankn tail  vss  sg13_lv_nmos w=48u l=0.13u ng=24     $ wide for a low gate-source drop, tail headroom
xmn2  tankn tankp tail  vss  sg13_lv_nmos w=48u l=0.13u ng=24
xmp1  tankp tankn vdd   vdd  sg13_lv_pmos w=96u l=0.13u ng=48     $ sets the tank common mode near 0.7 V
xmp2  tankn tankp vdd   vdd  sg13_lv_pmos w=96u l=0.13u ng=48

* Tail, 2 mA from the ibias line
xtail tail  tailg vss   vss  sg13_lv_nmos w=80u l=0.5u ng=16
xdec  tailg vss   cap_cmim w=20u l=20u                             $ 0.6 pF, keeps the tank's second harmonic off the line

* Enable
xenp  enb   en    vdd   vdd  sg13_lv_pmos w=1u   l=0.13u
xenn  enb   en    vss   vss  sg13_lv_nmos w=0.5u l=0.13u
xpass tailg en    ibias vss  sg13_lv_nmos w=2u   l=0.13u
xoff  tailg enb   vss   vss  sg13_lv_nmos w=1u   l=0.13u

* ==============================================================================
* Varactor
* ==============================================================================

* Gate bias
* The gates are coupled to the tank and held near 0.87 of vdd, which puts the
* middle of the C-V step at vmid. Tied to the tank (common mode near 0.7 V),
* the step would sit below the control window. The divider stays on while en
* is low, so the gates are at their bias when the oscillator starts.
xrvt  vdd   vgb   vss  rppd w=0.5u l=24u
xrvb  vgb   vss   vss  rppd w=0.5u l=168u
xcvg  vgb   vss   cap_cmim w=10u l=10u

* Coupling and gate feeds
xccp  tankp gvp   cap_cmim w=25u l=25u                             $ 0.94 pF, about five times the varactor
xccn  tankn gvn   cap_cmim w=25u l=25u
xrgp  gvp   vgb   vss  rppd w=0.5u l=19u                           $ 10 kOhm, about 3 % of the coil's loss
xrgn  gvn   vgb   vss  rppd w=0.5u l=19u

* The rf model puts a fixed 40 Ohm gate resistance on every instance, so
* the varactor is eight repeated devices a side. One device of the same
* width has a Q near 2 at 8 GHz.
xvp1  vctrl gvp   vctrl vss  sg13_lv_nmos w=6u l=0.26u ng=2 rfmode=1
xvp2  vctrl gvp   vctrl vss  sg13_lv_nmos w=6u l=0.26u ng=2 rfmode=1
xvp3  vctrl gvp   vctrl vss  sg13_lv_nmos w=6u l=0.26u ng=2 rfmode=1
xvp4  vctrl gvp   vctrl vss  sg13_lv_nmos w=6u l=0.26u ng=2 rfmode=1
xvp5  vctrl gvp   vctrl vss  sg13_lv_nmos w=6u l=0.26u ng=2 rfmode=1
xvp6  vctrl gvp   vctrl vss  sg13_lv_nmos w=6u l=0.26u ng=2 rfmode=1
xvp7  vctrl gvp   vctrl vss  sg13_lv_nmos w=6u l=0.26u ng=2 rfmode=1
xvp8  vctrl gvp   vctrl vss  sg13_lv_nmos w=6u l=0.26u ng=2 rfmode=1
xvn1  vctrl gvn   vctrl vss  sg13_lv_nmos w=6u l=0.26u ng=2 rfmode=1
xvn2  vctrl gvn   vctrl vss  sg13_lv_nmos w=6u l=0.26u ng=2 rfmode=1
xvn3  vctrl gvn   vctrl vss  sg13_lv_nmos w=6u l=0.26u ng=2 rfmode=1
xvn4  vctrl gvn   vctrl vss  sg13_lv_nmos w=6u l=0.26u ng=2 rfmode=1
xvn5  vctrl gvn   vctrl vss  sg13_lv_nmos w=6u l=0.26u ng=2 rfmode=1
xvn6  vctrl gvn   vctrl vss  sg13_lv_nmos w=6u l=0.26u ng=2 rfmode=1
xvn7  vctrl gvn   vctrl vss  sg13_lv_nmos w=6u l=0.26u ng=2 rfmode=1
xvn8  vctrl gvn   vctrl vss  sg13_lv_nmos w=6u l=0.26u ng=2 rfmode=1

* ==============================================================================
* Switched bank
* ==============================================================================

* A unit is in the tank while its bit is low. The unit's plates follow the bit
* through rppd, so an open switch sits with its drains at vdd and gate at 0.
* Switch widths follow the unit, holding Ron times C. An .ac run at the typical
* corner gives unit Q of 38, 28 and 25 at 8 GHz for bits 0, 1 and 2 (schematic).

* Bit 0
xb0p  tankp s0p   cap_cmim w=4.8u l=4.8u
xb0n  tankn s0n   cap_cmim w=4.8u l=4.8u
xsw0  s0p   sel0  s0n   vss  sg13_lv_nmos w=15u l=0.13u ng=5      $ width in step with the unit
xrb0p s0p   band0 vss  rppd w=0.5u l=38u                           $ 20 kOhm, light load on an open unit
xrb0n s0n   band0 vss  rppd w=0.5u l=38u
xi0p  sel0  band0 vdd   vdd  sg13_lv_pmos w=1u   l=0.13u
xi0n  sel0  band0 vss   vss  sg13_lv_nmos w=0.5u l=0.13u

* Bit 1
xb1p  tankp s1p   cap_cmim w=6.8u l=6.8u
xb1n  tankn s1n   cap_cmim w=6.8u l=6.8u
xsw1  s1p   sel1  s1n   vss  sg13_lv_nmos w=30u l=0.13u ng=10
xrb1p s1p   band1 vss  rppd w=0.5u l=38u
xrb1n s1n   band1 vss  rppd w=0.5u l=38u
xi1p  sel1  band1 vdd   vdd  sg13_lv_pmos w=1u   l=0.13u
xi1n  sel1  band1 vss   vss  sg13_lv_nmos w=0.5u l=0.13u

* Bit 2
xb2p  tankp s2p   cap_cmim w=9.6u l=9.6u
xb2n  tankn s2n   cap_cmim w=9.6u l=9.6u
xsw2  s2p   sel2  s2n   vss  sg13_lv_nmos w=60u l=0.13u ng=20
xrb2p s2p   band2 vss  rppd w=0.5u l=38u
xrb2n s2n   band2 vss  rppd w=0.5u l=38u
xi2p  sel2  band2 vdd   vdd  sg13_lv_pmos w=1u   l=0.13u
xi2n  sel2  band2 vss   vss  sg13_lv_nmos w=0.5u l=0.13u

* Frequency trim
* 26 fF lowers the top by about 3%, toward the Miller divider's reach at ss.
* More would take the settled top at ff, 125 C and 1.26 V under 8.2 GHz, and
* less the bottom at ss with bcs passives toward 7.8 GHz.
xfix  tankp tankn cap_cmim w=4.15u l=4.15u                        $ 26 fF across the tank

* Wire load estimate
cwp   tankp vss 5f
cwn   tankn vss 5f
cwt   tail  vss 3f

.ends vco
