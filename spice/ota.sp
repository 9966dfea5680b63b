* ------------------------------------------------------------------------------
* ota.sp: rail-to-rail input buffer amplifier for the pump
* ------------------------------------------------------------------------------

.subckt ota inp inn out iref vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* Tails and PMOS bias line, 25 uA each
xmtn    tailn  iref   vss    vss    sg13_lv_nmos w=1u l=0.5u
xmbn    biasp  iref   vss    vss    sg13_lv_nmos w=1u l=0.5u
xmbp    biasp  biasp  vdd    vdd    sg13_lv_pmos w=4u l=0.5u
xmtp    tailp  biasp  vdd    vdd    sg13_lv_pmos w=4u l=0.5u

* ------------------------------------------------------------------------------
* Input pairs
* ------------------------------------------------------------------------------

* NMOS pair works at the top of the range
xmn1    loadp1 inp    tailn  vss    sg13_lv_nmos w=8u l=1u ng=2
xmn2    loadp2 inn    tailn  vss    sg13_lv_nmos w=8u l=1u ng=2

* PMOS pair works at the bottom of the range
xmp1    loadn1 inp    tailp  vdd    sg13_lv_pmos w=16u l=1u ng=2
xmp2    loadn2 inn    tailp  vdd    sg13_lv_pmos w=16u l=1u ng=2

* ------------------------------------------------------------------------------
* Current summing
* ------------------------------------------------------------------------------

* Diode loads
xmlp1   loadp1 loadp1 vdd    vdd    sg13_lv_pmos w=10u l=1u
xmlp2   loadp2 loadp2 vdd    vdd    sg13_lv_pmos w=10u l=1u
xmln1   loadn1 loadn1 vss    vss    sg13_lv_nmos w=2u l=1u
xmln2   loadn2 loadn2 vss    vss    sg13_lv_nmos w=2u l=1u

* Cross mirrors fold each pair's other side into the opposite diode
xmxn    loadp1 loadn2 vss    vss    sg13_lv_nmos w=2u l=1u
xmxp    loadn1 loadp2 vdd    vdd    sg13_lv_pmos w=10u l=1u

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------

xmop    out    loadp1 vdd    vdd    sg13_lv_pmos w=10u l=1u ng=2   $ twice the diode current
xmon    out    loadn1 vss    vss    sg13_lv_nmos w=2.1u l=1u ng=2  $ 5 % strong, centres the gain error in the window
xcout   out    vss    cap_cmim w=15u l=15u                        $ sets the dominant pole

* Wire load estimate
cw1     out    vss    5f
cw2     loadp1 vss    2f
cw3     loadn1 vss    2f

.ends ota
