* ------------------------------------------------------------------------------
* miller.sp: regenerative divide-by-2 for the oscillator
* ------------------------------------------------------------------------------

* Principle after "Regenerative (dynamic) frequency divider in SiGe technology"
* (ISSCC section 12.7, figures 12.7.1 to 12.7.3): an active double-balanced
* mixer gives the loop gain and the low-pass, and a limiter keeps the output
* swing apart from the input level. The feedback enters the switching quad
* through a CML gain stage and coupling capacitors.
*
* The 3fin/2 product returns through the quad and mixes back onto fin/2 in
* opposition ("A Combined Dynamic and Static Frequency Divider for 40GHz PLL in
* 80nm CMOS", on the limits of the operating band). The gain stage's load pole
* keeps it near a seventh of fin/2 at the quad.
*
* The mixer and cross-pair tails take a supply-ratio current made here, not the
* constant-gm line, whose rise with heat pulled the mixer common mode down until
* the quad sat in triode at ff and 125 C. The gain stage and limiter stay on
* the constant-gm line, whose gain holds at ss and 125 C, where the Miller
* loop gain sets the top; the gain pair's gates sit on a replica of their own,
* so that the pair keeps its drain-source drop at ff and 125 C.
*
* Every loop node carries its wire as drawn (doc/layout.rst, section 2), so
* the sizes below were set on the schematic with design/miller_wire.csv
* added (make divider-wire) and checked on the extracted cell.

.subckt miller inp inn ibias outp outn vdd vss

* ------------------------------------------------------------------------------
* Supply-ratio reference
* ------------------------------------------------------------------------------

* Divider, 0.55 of vdd, 35 uA
xrda    vdd   vr    vss   rppd w=0.5u l=29u   b=0
xrdb    vr    vss   vss   rppd w=0.5u l=36u   b=0
xcvr    vr    vss   cap_cmim w=5u l=5u

* Error amplifier, 12.5 uA tail from the ibias line
* nx drives the diode side, so a high nx lifts gf and throttles the pass device.
xmet    net   ibias vss   vss sg13_lv_nmos w=0.5u  l=0.5u  ng=1
xmea    nea   nx    net   vss sg13_lv_nmos w=4u    l=1u    ng=1  $ long L for low offset
xmeb    gf    vr    net   vss sg13_lv_nmos w=4u    l=1u    ng=1
xmel    nea   nea   vdd   vdd sg13_lv_pmos w=4u    l=1u    ng=1
xmeo    gf    nea   vdd   vdd sg13_lv_pmos w=4u    l=1u    ng=1
xcgf    gf    vss   cap_cmim w=7u l=7u
xcgm    gf    nx    cap_cmim w=13u l=13u                        $ 0.25 pF, splits the gf and nx poles

* Pass device and resistor, 0.55 vdd across 13.2 kOhm, 50 uA at tt
xmps    nx    gf    vdd   vdd sg13_lv_pmos w=8u    l=0.5u  ng=2
xrsr    nx    vss   vss   rppd w=1u   l=50.6u b=0               $ rppd like the loads, so I*R_L is a fraction of vdd

* Tail gate line, 50 uA
xmpc    vtl   gf    vdd   vdd sg13_lv_pmos w=8u    l=0.5u  ng=2  $ copy of the pass device
xmtn    vtl   vtl   vss   vss sg13_lv_nmos w=2u    l=0.5u  ng=1  $ unit of the mixer and cross-pair tails
xcvtl   vtl   vss   cap_cmim w=10u l=10u

* Replica gate line, 50 uA
xmrn    nsr   vtl   vss   vss sg13_lv_nmos w=2u    l=0.5u  ng=1
xmsrd   nsr   nsr   vdd   vdd sg13_lv_pmos w=8u    l=0.5u  ng=2

* ------------------------------------------------------------------------------
* Replicas
* ------------------------------------------------------------------------------

* RF pair replica, 50 uA
* vbrf sits one RF gate-source drop above the headroom resistor, so the tail
* drain follows the reference current times an rppd.
xmpr    vbrf  nsr   vdd   vdd sg13_lv_pmos w=8u    l=0.5u  ng=2
xmrd    vbrf  vbrf  vh    vss sg13_lv_nmos w=1u    l=0.13u ng=1  $ 50 uA/um, the RF pair's density at balance
xrh     vh    vss   vss   rppd w=1u   l=15u   b=0               $ 0.2 V, keeps xmtail over 100 mV at ss and -40 C

* Cross-pair replica, 50 uA
* At the cross pair's own density (92 uA/um), so that xtail sits near I*R
* however far the gate-source drop grows at ss and -40 C.
xmpx    vbcross nsr vdd   vdd sg13_lv_pmos w=8u    l=0.5u  ng=2
xmxd    vbcross vbcross vxh vss sg13_lv_nmos w=0.55u l=0.13u ng=1
xrxh    vxh   vss   vss   rppd w=1u   l=15u   b=0               $ 0.2 V
xcbx    vbcross vss cap_cmim w=10u l=10u

* Gain-stage replica, 50 uA
* On the cross pair's replica the gain pair's gates rose with its
* gate-source drop, and at ff and 125 C the pair sat 0.30 V from its source
* to its drain, near triode, and lost the top by 0.05 GHz.
xmpg    vbgain nsr  vdd   vdd sg13_lv_pmos w=8u    l=0.5u  ng=2
xmgd    vbgain vbgain vgh vss sg13_lv_nmos w=1.7u  l=0.13u ng=1  $ near the gain pair's density at balance
xrgh    vgh   vss   vss   rppd w=1u   l=15u   b=0               $ 0.2 V, the gain tail's drain
xcbg    vbgain vss  cap_cmim w=10u l=10u

* Quad gate bias, from vdd to the RF replica
xrqa    vdd   vbq     vss rppd w=0.5u l=21u   b=0
xrqb    vbq   vbrf    vss rppd w=0.5u l=13u   b=0               $ 0.38 of vdd - vbrf, quad keeps 0.21 V at ff and 125 C

* Bias decoupling
xcbrf   vbrf  vss   cap_cmim w=10u l=10u
xcbq    vbq   vss   cap_cmim w=10u l=10u
xcbias  ibias vss   cap_cmim w=12u l=12u

* ------------------------------------------------------------------------------
* Mixer
* ------------------------------------------------------------------------------

* Input coupling from the tank
xcinp   inp   grfp  cap_cmim w=22u l=22u                        $ 0.7 pF, most of the tank swing reaches the gates
xcinn   inn   grfn  cap_cmim w=22u l=22u
xrinp   grfp  vbrf  vss   rppd w=0.5u l=10u   b=0
xrinn   grfn  vbrf  vss   rppd w=0.5u l=10u   b=0

* Tail, 2.8 mA
* More current than the 2.4 mA of the unloaded cut, for the gain lost to the
* wire on the mixer node.
xmtail  tail  vtl   vss   vss sg13_lv_nmos w=112u  l=0.5u  ng=14  $ 2.8 mA; wide, so the triode tail still gives the current at ss

* RF pair
xmrfp   sp    grfp  tail  vss sg13_lv_nmos w=24u   l=0.13u ng=4  $ 58 uA/um, switched by the tank swing; 4 fingers for a short source strap
xmrfn   sn    grfn  tail  vss sg13_lv_nmos w=24u   l=0.13u ng=4

* Switching quad
* 32 um keeps the quad out of triode with the larger mixer current; 4 fingers
* a device make the quad a 2 x 2 block with short drain straps.
xmq1    mixn  glop  sp    vss sg13_lv_nmos w=32u   l=0.13u ng=4
xmq2    mixp  glon  sp    vss sg13_lv_nmos w=32u   l=0.13u ng=4
xmq3    mixp  glop  sn    vss sg13_lv_nmos w=32u   l=0.13u ng=4
xmq4    mixn  glon  sn    vss sg13_lv_nmos w=32u   l=0.13u ng=4

* Loads, 220 Ohm
* 2.2 mA a side at balance with the cross pair, a 0.48 V drop, which leaves
* the quad its drain-source drop at 1.14 V.
xrlp    vdd   mixp  vss   rppd w=2u   l=1.47u b=0
xrln    vdd   mixn  vss   rppd w=2u   l=1.47u b=0

* Negative conductance, 1.6 mA
* The cross-coupled gates are coupled through cap_cmim, so the pair has no
* loop gain at dc. With no input it runs as a slow astable (0.2 GHz at tt),
* and the tank swing takes it over. At 2.4 mA its astable beat came through
* at ss and -40 C (-12.8 dBc at 8.56 GHz), so 1.6 mA.
xmxt    xtail vtl   vss   vss sg13_lv_nmos w=64u   l=0.5u  ng=8
xmxp    mixp  gcrossp xtail vss sg13_lv_nmos w=13u l=0.13u ng=2  $ small, its capacitance sets the top frequency
xmxn    mixn  gcrossn xtail vss sg13_lv_nmos w=13u l=0.13u ng=2
xcxp    mixn  gcrossp cap_cmim w=24u l=24u
xcxn    mixp  gcrossn cap_cmim w=24u l=24u
xrxp    gcrossp vbcross vss rppd w=0.5u l=20u b=0
xrxn    gcrossn vbcross vss rppd w=0.5u l=20u b=0

* ------------------------------------------------------------------------------
* Gain stage and feedback
* ------------------------------------------------------------------------------

* Input coupling
xcap    mixp  gap   cap_cmim w=24u l=24u
xcan    mixn  gan   cap_cmim w=24u l=24u
xrap    gap   vbgain vss rppd w=0.5u l=20u b=0
xran    gan   vbgain vss rppd w=0.5u l=20u b=0

* Pair, 1.8 mA from the ibias line
* 1 mA on 16 um lost the Miller loop gain to the wire at ss and 125 C.
xmat    atail ibias vss   vss sg13_lv_nmos w=72u   l=0.5u  ng=9
xmap    fbn   gap   atail vss sg13_lv_nmos w=24u   l=0.13u ng=4  $ 38 uA/um at balance
xman    fbp   gan   atail vss sg13_lv_nmos w=24u   l=0.13u ng=4

* Loads, 600 Ohm
* The node holds about 130 fF with the quad gates, the coupling capacitors'
* bottom plates and the wire, a pole near 2 GHz by estimate. It is the filter
* for the 3fin/2 product, about 9 dB further down than fin/2, and the
* low end at ff and 125 C, 1.14 V holds with it (divider_low_hot). 360 Ohm
* loads gave less gain at fin/2 and the loop stalled at ss and 125 C.
xrfp    vdd   fbp   vss   rppd w=2u   l=4.3u  b=0
xrfn    vdd   fbn   vss   rppd w=2u   l=4.3u  b=0

* Coupling into the quad
xcfbp   fbp   glop  cap_cmim w=24u l=24u                        $ 0.86 pF, most of the swing reaches the quad past its gates
xcfbn   fbn   glon  cap_cmim w=24u l=24u
xrlop   glop  vbq   vss   rppd w=0.5u l=10u   b=0
xrlon   glon  vbq   vss   rppd w=0.5u l=10u   b=0

* ------------------------------------------------------------------------------
* Limiter
* ------------------------------------------------------------------------------

* First stage, from the gain stage
xclimp  fbp   glimp cap_cmim w=3u  l=3u                         $ small, to load the gain stage lightly
xclimn  fbn   glimn cap_cmim w=3u  l=3u
xrlimp  glimp vbrf  vss   rppd w=0.5u l=10u   b=0
xrlimn  glimn vbrf  vss   rppd w=0.5u l=10u   b=0

* Pair and tail, 0.6 mA, loads 1.2 kOhm
xmlt    ltail ibias vss   vss sg13_lv_nmos w=24u   l=0.5u  ng=4
xmlp    l1n   glimp ltail vss sg13_lv_nmos w=8u    l=0.13u ng=2
xmln    l1p   glimn ltail vss sg13_lv_nmos w=8u    l=0.13u ng=2
xrl1p   vdd   l1p   vss   rppd w=2u   l=9u    b=0
xrl1n   vdd   l1n   vss   rppd w=2u   l=9u    b=0

* Second stage, 1.2 mA, loads 600 Ohm, dc-coupled
* With one stage the CML divider lost its clock at ss and -40 C near the top,
* and at ff and 125 C near the low end, where the Miller swing is smallest.
* The same 0.72 V swing as one stage, at twice the drive.
xmlt2   l2tail ibias vss  vss sg13_lv_nmos w=48u   l=0.5u  ng=8
xml2p   outn  l1p   l2tail vss sg13_lv_nmos w=24u   l=0.13u ng=4
xml2n   outp  l1n   l2tail vss sg13_lv_nmos w=24u   l=0.13u ng=4
xrop    vdd   outp  vss   rppd w=2u   l=4.3u  b=0
xron    vdd   outn  vss   rppd w=2u   l=4.3u  b=0

.ends miller
