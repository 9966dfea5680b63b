* ------------------------------------------------------------------------------
* chargepump.sp: current-steering pump with replica servo
* ------------------------------------------------------------------------------

.subckt chargepump up upb dn dnb hold vmid iref dummy vctrl vdd vss

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

* Reference diode, 10 uA in
xmref   iref   iref   vss    vss    sg13_lv_nmos w=4u l=2u ng=1
xciref  iref   vss    cap_cmim w=10u l=10u

* Down source and its replica, five times the reference
xmdn    pd     iref   vss    vss    sg13_lv_nmos w=20u l=2u ng=5  $ large area for matching
xmdnr   rn     iref   vss    vss    sg13_lv_nmos w=20u l=2u ng=5

* Up source and its replica, gate from the servo
xmup    pu     vbp    vdd    vdd    sg13_lv_pmos w=48u l=1u ng=8  $ low overdrive for headroom at 0.80 V
xmupr   rp     vbp    vdd    vdd    sg13_lv_pmos w=48u l=1u ng=8
xccomp  vbp    rep    cap_cmim w=32u l=32u                       $ Miller capacitor, the replica is the second stage of the servo

* Replica of the on switches
xmrsp   rep    vss    rp     vdd    sg13_lv_pmos w=8u l=0.13u
xmrsn   rep    vdd    rn     vss    sg13_lv_nmos w=4u l=0.13u

* ------------------------------------------------------------------------------
* Steering switches
* ------------------------------------------------------------------------------

xmsup   cpo    upb    pu     vdd    sg13_lv_pmos w=8u l=0.13u
xmsupd  dummy  up     pu     vdd    sg13_lv_pmos w=8u l=0.13u
xmsdn   cpo    dn     pd     vss    sg13_lv_nmos w=4u l=0.13u
xmsdnd  dummy  dnb    pd     vss    sg13_lv_nmos w=4u l=0.13u

* ------------------------------------------------------------------------------
* Hold
* ------------------------------------------------------------------------------

xmhin   holdb  hold   vss    vss    sg13_lv_nmos w=0.5u l=0.13u
xmhip   holdb  hold   vdd    vdd    sg13_lv_pmos w=1u l=0.13u

* Both currents to the dummy node
xmhup   dummy  holdb  pu     vdd    sg13_lv_pmos w=8u l=0.13u
xmhdn   dummy  hold   pd     vss    sg13_lv_nmos w=4u l=0.13u

* Output gate, open in hold
xmhon   cpo    holdb  vctrl  vss    sg13_lv_nmos w=4u l=0.13u
xmhop   cpo    hold   vctrl  vdd    sg13_lv_pmos w=8u l=0.13u

* Control voltage to vmid in hold
xmmidn  vmid   hold   vctrl  vss    sg13_lv_nmos w=1u l=0.13u
xmmidp  vmid   holdb  vctrl  vdd    sg13_lv_pmos w=2u l=0.13u

* ------------------------------------------------------------------------------
* Servo amplifier, rail-to-rail input, holds the replica at vctrl
* ------------------------------------------------------------------------------

* Tails, 5 uA each
xmatn   atn    iref   vss    vss    sg13_lv_nmos w=2u l=2u
xmabn   abp    iref   vss    vss    sg13_lv_nmos w=2u l=2u
xmabp   abp    abp    vdd    vdd    sg13_lv_pmos w=2u l=0.5u
xmatp   atp    abp    vdd    vdd    sg13_lv_pmos w=2u l=0.5u

* Input pairs, replica against vctrl
xman1   alp1   rep    atn    vss    sg13_lv_nmos w=4u l=1u
xman2   alp2   vctrl  atn    vss    sg13_lv_nmos w=4u l=1u
xmap1   aln1   rep    atp    vdd    sg13_lv_pmos w=8u l=1u
xmap2   aln2   vctrl  atp    vdd    sg13_lv_pmos w=8u l=1u

* Diode loads and cross mirrors
xmalp1  alp1   alp1   vdd    vdd    sg13_lv_pmos w=2u l=1u
xmalp2  alp2   alp2   vdd    vdd    sg13_lv_pmos w=2u l=1u
xmaln1  aln1   aln1   vss    vss    sg13_lv_nmos w=1u l=1u
xmaln2  aln2   aln2   vss    vss    sg13_lv_nmos w=1u l=1u
xmaxn   alp1   aln2   vss    vss    sg13_lv_nmos w=1u l=1u
xmaxp   aln1   alp2   vdd    vdd    sg13_lv_pmos w=2u l=1u

* Output to the up source gates
xmaop   vbp    alp1   vdd    vdd    sg13_lv_pmos w=2u l=1u
xmaon   vbp    aln1   vss    vss    sg13_lv_nmos w=1u l=1u

* Wire load estimate
cw1     cpo    vss    5f
cw2     pu     vss    5f
cw3     pd     vss    5f
cw4     rep    vss    5f
cw5     vbp    vss    5f

.ends chargepump
