* ------------------------------------------------------------------------------
* miller.sp: regenerative divide-by-2 for the oscillator
* ------------------------------------------------------------------------------

* Principle after "Regenerative (dynamic) frequency divider in SiGe technology"
* (ISSCC section 12.7, figures 12.7.1 to 12.7.3): an active double-balanced
* mixer gives the loop gain and the low-pass, and a limiter keeps the output
* swing apart from the input level. The feedback enters the switching quad
* through one source follower and coupling capacitors.
*
* The 3fin/2 product returns through the quad and mixes back onto fin/2, and
* sets the lower limit ("A Combined Dynamic and Static Frequency Divider for
* 40GHz PLL in 80nm CMOS", on the limits of the operating band). The mixer's
* own pole is too weak for it here, so the follower gate resistor adds a
* second pole that cuts that path.

.subckt miller inp inn ibias outp outn vdd vss

* ------------------------------------------------------------------------------
* Bias and replica
* ------------------------------------------------------------------------------

* Mirror of the ibias line, 50 uA
xmref   nref  ibias vss   vss sg13_lv_nmos w=2u    l=0.5u  ng=1
xmpd    nref  nref  vdd   vdd sg13_lv_pmos w=8u    l=0.5u  ng=2
xmpr    vbrf  nref  vdd   vdd sg13_lv_pmos w=8u    l=0.5u  ng=2

* Replica of tail and RF pair
* vbrf sits one RF gate-source drop above the headroom resistor, so the tail
* drain follows the constant-gm current times an rppd.
xmrd    vbrf  vbrf  vh    vss sg13_lv_nmos w=2.1u  l=0.13u ng=1  $ RF pair density at 70 uA
xrh     vh    vss   vss   rppd w=1u   l=9u    b=0               $ sets the tail headroom

* Quad and cross-pair gate bias, from vdd to the replica
xrqa    vdd   vbq     vss rppd w=0.5u l=10u   b=0
xrqb    vbq   vbcross vss rppd w=0.5u l=16u   b=0
xrqc    vbcross vbrf  vss rppd w=0.5u l=8u    b=0               $ lifts xtail clear of 100 mV at tt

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

* Tail, 2.4 mA
* At ss the tail sits in triode, so a wider tail buys the current there
* that the quad gm needs.
xmtail  tail  ibias vss   vss sg13_lv_nmos w=96u   l=0.5u  ng=12

* RF pair
xmrfp   sp    grfp  tail  vss sg13_lv_nmos w=24u   l=0.13u ng=6  $ 33 uA/um, switched by the tank swing
xmrfn   sn    grfn  tail  vss sg13_lv_nmos w=24u   l=0.13u ng=6

* Switching quad
xmq1    mixn  glop  sp    vss sg13_lv_nmos w=24u   l=0.13u ng=8
xmq2    mixp  glon  sp    vss sg13_lv_nmos w=24u   l=0.13u ng=8
xmq3    mixp  glop  sn    vss sg13_lv_nmos w=24u   l=0.13u ng=8
xmq4    mixn  glon  sn    vss sg13_lv_nmos w=24u   l=0.13u ng=8

* Loads, 240 Ohm
xrlp    vdd   mixp  vss   rppd w=2u   l=1.6u  b=0                $ low, for quad and pair headroom at ss
xrln    vdd   mixn  vss   rppd w=2u   l=1.6u  b=0

* Negative conductance, 2.4 mA
* The cross-coupled gates are coupled through cap_cmim and biased from
* vbcross, so xtail keeps its headroom whatever the mixer common mode, and
* the load can stay low. The pair has no loop gain at dc. With no input it
* runs as a slow astable, and the tank swing takes it over.
xmxt    xtail ibias vss   vss sg13_lv_nmos w=96u   l=0.5u  ng=12
xmxp    mixp  gcrossp xtail vss sg13_lv_nmos w=13u l=0.13u ng=4  $ small, its capacitance sets the top frequency
xmxn    mixn  gcrossn xtail vss sg13_lv_nmos w=13u l=0.13u ng=4
xcxp    mixn  gcrossp cap_cmim w=24u l=24u
xcxn    mixp  gcrossn cap_cmim w=24u l=24u
xrxp    gcrossp vbcross vss rppd w=0.5u l=20u b=0
xrxn    gcrossn vbcross vss rppd w=0.5u l=20u b=0

* ------------------------------------------------------------------------------
* Follower and feedback
* ------------------------------------------------------------------------------

* Follower input coupling
* The follower gates sit at vdd, apart from the mixer common mode, so the
* follower current sources keep their headroom at ss.
xcsfp   mixp  gsfp  cap_cmim w=20u l=20u
xcsfn   mixn  gsfn  cap_cmim w=20u l=20u
xrsfp   vdd   gsfp  vss   rppd w=0.5u l=20u   b=0
xrsfn   vdd   gsfn  vss   rppd w=0.5u l=20u   b=0
xrgp    gsfp  gsfp2 vss   rppd w=0.5u l=1.5u  b=0               $ 0.8 kOhm, pole against 3fin/2
xrgn    gsfn  gsfn2 vss   rppd w=0.5u l=1.5u  b=0

* Source followers, 0.6 mA each
xmsfp   vdd   gsfp2 fbp   vss sg13_lv_nmos w=16u   l=0.13u ng=4  $ wide, keeps its source high at ss
xmsfn   vdd   gsfn2 fbn   vss sg13_lv_nmos w=16u   l=0.13u ng=4
xmsftp  fbp   ibias vss   vss sg13_lv_nmos w=24u   l=0.5u  ng=4
xmsftn  fbn   ibias vss   vss sg13_lv_nmos w=24u   l=0.5u  ng=4

* Coupling into the quad
xcfbp   fbp   glop  cap_cmim w=60u l=60u                        $ 5.4 pF, large against the quad gates
xcfbn   fbn   glon  cap_cmim w=60u l=60u
xrlop   glop  vbq   vss   rppd w=0.5u l=10u   b=0
xrlon   glon  vbq   vss   rppd w=0.5u l=10u   b=0

* ------------------------------------------------------------------------------
* Limiter
* ------------------------------------------------------------------------------

* Coupling from the follower
xclimp  fbp   glimp cap_cmim w=4u  l=4u                         $ small, to load the follower lightly
xclimn  fbn   glimn cap_cmim w=4u  l=4u
xrlimp  glimp vbrf  vss   rppd w=0.5u l=10u   b=0
xrlimn  glimn vbrf  vss   rppd w=0.5u l=10u   b=0

* Pair and tail, 0.6 mA
xmlt    ltail ibias vss   vss sg13_lv_nmos w=24u   l=0.5u  ng=4
xmlp    outn  glimp ltail vss sg13_lv_nmos w=8u    l=0.13u ng=2
xmln    outp  glimn ltail vss sg13_lv_nmos w=8u    l=0.13u ng=2

* Loads, 1.2 kOhm
xrop    vdd   outp  vss   rppd w=2u   l=9u    b=0
xron    vdd   outn  vss   rppd w=2u   l=9u    b=0

* ------------------------------------------------------------------------------
* Wire load estimate
* ------------------------------------------------------------------------------

cwmixp  mixp  vss 3f
cwmixn  mixn  vss 3f
cwfbp   fbp   vss 4f
cwfbn   fbn   vss 4f
cwoutp  outp  vss 5f
cwoutn  outn  vss 5f

.ends miller
