* ------------------------------------------------------------------------------
* bias.sp: constant-gm and supply-ratio bias with enable
* ------------------------------------------------------------------------------

.subckt bias en iref_cp ibias_cml ibias_vco vmid vdd vss

* Enable inverter
xmi1  enb       en        vdd   vdd   sg13_lv_pmos w=1u    l=0.13u
xmi2  enb       en        vss   vss   sg13_lv_nmos w=0.5u  l=0.13u

* ==============================================================================
* Constant-gm core
* ==============================================================================

xm1   vn        vn        vss   vss   sg13_lv_nmos w=2u    l=0.5u  ng=1
xm2   vp        vn        ns    vss   sg13_lv_nmos w=8u    l=0.5u  ng=4   $ four times M1
xrs   ns        vss       vss   rppd  w=1u    l=16.1u  b=0                $ sets 25 uA at tt
xm3   vp        vp        vdd   vdd   sg13_lv_pmos w=8u    l=1u    ng=4   $ long L for output resistance
xm4   vn        vp        vdd   vdd   sg13_lv_pmos w=8u    l=1u    ng=4

* Start-up
xms1  st        vss       vdd   vdd   sg13_lv_pmos w=0.3u  l=8u           $ weak pull-up, overridden by xms2 once the core runs
xms2  st        vn        vss   vss   sg13_lv_nmos w=1u    l=0.5u
xms3  vp        st        nsu   vss   sg13_lv_nmos w=0.5u  l=0.5u
xms4  nsu       en        vss   vss   sg13_lv_nmos w=0.5u  l=0.13u

* Core off
xmd1  vp        en        vdd   vdd   sg13_lv_pmos w=1u    l=0.13u
xmd2  vn        enb       vss   vss   sg13_lv_nmos w=1u    l=0.13u

* ==============================================================================
* Gate-voltage lines, 50 uA references
* ==============================================================================

xmc1  ibias_cml vp        vdd   vdd   sg13_lv_pmos w=16u   l=1u    ng=8   $ twice the core branch
xmc2  ibias_cml ibias_cml vss   vss   sg13_lv_nmos w=2u    l=0.5u  ng=1
xmc3  ibias_cml enb       vss   vss   sg13_lv_nmos w=1u    l=0.13u
xcc   ibias_cml vss       cap_cmim    w=36u   l=36u                       $ 1.9 pF, line of about 150 tail units

xmv1  vdiode    vp        vdd   vdd   sg13_lv_pmos w=16u   l=1u    ng=8   $ twice the core branch
xmv2  vdiode    vdiode    vss   vss   sg13_lv_nmos w=2u    l=0.5u  ng=1
xmv3  vdiode    enb       vss   vss   sg13_lv_nmos w=1u    l=0.13u
xmv4  ibias_vco enb       vss   vss   sg13_lv_nmos w=1u    l=0.13u

* Oscillator line filter
* The core's flicker and thermal noise would reach the tail 40 times over.
* With the tail's decoupling and gate the corner lies near 50 kHz by hand,
* well below the 2 MHz loop. A transmission gate shorts the resistor from
* enable until the line has settled, so the start-up does not wait on the
* filter.
xrf   vdiode    ibias_vco vss   rppd  w=0.5u  l=3080u  b=0                $ 1.56 MOhm, its own noise falls as R rises
xcv   ibias_vco vss       cap_cmim    w=26u   l=26u                       $ 1 pF, line of 40 tail units
xsfn  vdiode    fast      ibias_vco vss   sg13_lv_nmos w=4u    l=0.13u ng=2  $ a few kOhm, the line charges as if unfiltered
xsfp  vdiode    fastb     ibias_vco vdd   sg13_lv_pmos w=8u    l=0.13u ng=4

* Bypass window, about 0.7 RC (125 ns at tt by hand)
xrd   en        dly       vss   rppd  w=0.5u  l=192u   b=0                $ 100 kOhm
xcd   dly       vss       cap_cmim    w=35u   l=35u                       $ 1.8 pF, closes after the line settles at ss
xmdr  dly       enb       vss   vss   sg13_lv_nmos w=1u    l=0.13u        $ clears the delay while off
xmw1  dlyb      dly       vdd   vdd   sg13_lv_pmos w=1u    l=0.13u
xmw2  dlyb      dly       vss   vss   sg13_lv_nmos w=0.5u  l=0.13u
xmn1  fastb     dlyb      vdd   vdd   sg13_lv_pmos w=1u    l=0.13u
xmn2  fastb     en        vdd   vdd   sg13_lv_pmos w=1u    l=0.13u
xmn3  fastb     en        nw    vss   sg13_lv_nmos w=1u    l=0.13u
xmn4  nw        dlyb      vss   vss   sg13_lv_nmos w=1u    l=0.13u
xmn5  fast      fastb     vdd   vdd   sg13_lv_pmos w=1u    l=0.13u
xmn6  fast      fastb     vss   vss   sg13_lv_nmos w=0.5u  l=0.13u

* ==============================================================================
* Supply divider
* ==============================================================================

* The divider stays on while en is low, so that the hold switch keeps the
* 64 pF loop filter at vmid and vctrl is ready when the oscillator starts.
xrm1  vdd       vmid      vss   rppd  w=1u    l=150u   b=0
xrm2  vmid      vss       vss   rppd  w=1u    l=138u   b=0                $ 0.479 of vdd, 18.5 kOhm
xcm   vmid      vss       cap_cmim    w=12u   l=12u

* ==============================================================================
* Pump reference, vmid across rppd
* ==============================================================================

* Error amplifier
xmt   nt        vn        vss   vss   sg13_lv_nmos w=0.5u  l=0.5u  ng=1   $ quarter of M1, 6 uA
xma1  na        vmid      nt    vss   sg13_lv_nmos w=8u    l=2u    ng=2   $ long L for gain, low offset
xma2  gf        nx        nt    vss   sg13_lv_nmos w=8u    l=2u    ng=2
xma3  na        na        vdd   vdd   sg13_lv_pmos w=8u    l=2u    ng=2
xma4  gf        na        vdd   vdd   sg13_lv_pmos w=8u    l=2u    ng=2
xcf   gf        vss       cap_cmim    w=7u    l=7u                        $ dominant pole
xma5  gf        enb       vss   vss   sg13_lv_nmos w=0.5u  l=0.13u

* Follower and resistor
xmf   pc        gf        nx    vss   sg13_lv_nmos w=8u    l=0.5u  ng=2
xrx   nx        vss       vss   rppd  w=1u    l=223u   b=0                $ 57 kOhm, filter resistor type

* Output mirror
xmo1  pc        pc        vdd   vdd   sg13_lv_pmos w=8u    l=1u    ng=2
xmo2  iref_cp   pc        vdd   vdd   sg13_lv_pmos w=8u    l=1u    ng=2
xmo3  pc        en        vdd   vdd   sg13_lv_pmos w=1u    l=0.13u

* Wire load estimate
cw1   ibias_cml vss 5f
cw2   ibias_vco vss 5f
cw5   vdiode    vss 5f
cw3   vmid      vss 5f
cw4   iref_cp   vss 5f

.ends bias
