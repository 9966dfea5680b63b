* ------------------------------------------------------------------------------
* pfd.sp: tri-state phase-frequency detector on rising edges
* ------------------------------------------------------------------------------

.subckt pfd ref fb up upb dn dnb vdd vss

* ------------------------------------------------------------------------------
* Input buffers
* ------------------------------------------------------------------------------

xmrbn   refb   ref    vss    vss    sg13_lv_nmos w=1.5u l=0.13u
xmrbp   refb   ref    vdd    vdd    sg13_lv_pmos w=3u l=0.13u
xmrin   refi   refb   vss    vss    sg13_lv_nmos w=1.5u l=0.13u
xmrip   refi   refb   vdd    vdd    sg13_lv_pmos w=3u l=0.13u

xmfbn   fbb    fb     vss    vss    sg13_lv_nmos w=1.5u l=0.13u
xmfbp   fbb    fb     vdd    vdd    sg13_lv_pmos w=3u l=0.13u
xmfin   fbi    fbb    vss    vss    sg13_lv_nmos w=1.5u l=0.13u
xmfip   fbi    fbb    vdd    vdd    sg13_lv_pmos w=3u l=0.13u

* ------------------------------------------------------------------------------
* Up flip-flop, data tied high
* ------------------------------------------------------------------------------

* Master, m = not(rst + clk mn)
xmuma   um     rst    vss    vss    sg13_lv_nmos w=1.5u l=0.13u
xmumb   um     refi   umx    vss    sg13_lv_nmos w=1.5u l=0.13u
xmumc   umx    umn    vss    vss    sg13_lv_nmos w=1.5u l=0.13u
xmumd   umy    rst    vdd    vdd    sg13_lv_pmos w=6u l=0.13u
xmume   um     refi   umy    vdd    sg13_lv_pmos w=6u l=0.13u
xmumf   um     umn    umy    vdd    sg13_lv_pmos w=6u l=0.13u
xmuin   umn    um     vss    vss    sg13_lv_nmos w=1.5u l=0.13u
xmuip   umn    um     vdd    vdd    sg13_lv_pmos w=3u l=0.13u

* Slave, qn = not(rstb (clk m + q))
xmusa   uqn    rstb   usx    vss    sg13_lv_nmos w=3u l=0.13u
xmusb   usx    refi   usy    vss    sg13_lv_nmos w=3u l=0.13u
xmusc   usy    um     vss    vss    sg13_lv_nmos w=3u l=0.13u
xmusd   usx    uq     vss    vss    sg13_lv_nmos w=1.5u l=0.13u
xmuse   uqn    rstb   vdd    vdd    sg13_lv_pmos w=18u l=0.13u
xmusf   usz    refi   vdd    vdd    sg13_lv_pmos w=3u l=0.13u
xmusg   usz    um     vdd    vdd    sg13_lv_pmos w=3u l=0.13u
xmush   uqn    uq     usz    vdd    sg13_lv_pmos w=3u l=0.13u
xmuqn   uq     uqn    vss    vss    sg13_lv_nmos w=1.5u l=0.13u
xmuqp   uq     uqn    vdd    vdd    sg13_lv_pmos w=3u l=0.13u

* ------------------------------------------------------------------------------
* Down flip-flop, data tied high
* ------------------------------------------------------------------------------

xmdma   dm     rst    vss    vss    sg13_lv_nmos w=1.5u l=0.13u
xmdmb   dm     fbi    dmx    vss    sg13_lv_nmos w=1.5u l=0.13u
xmdmc   dmx    dmn    vss    vss    sg13_lv_nmos w=1.5u l=0.13u
xmdmd   dmy    rst    vdd    vdd    sg13_lv_pmos w=6u l=0.13u
xmdme   dm     fbi    dmy    vdd    sg13_lv_pmos w=6u l=0.13u
xmdmf   dm     dmn    dmy    vdd    sg13_lv_pmos w=6u l=0.13u
xmdin   dmn    dm     vss    vss    sg13_lv_nmos w=1.5u l=0.13u
xmdip   dmn    dm     vdd    vdd    sg13_lv_pmos w=3u l=0.13u

xmdsa   dqn    rstb   dsx    vss    sg13_lv_nmos w=3u l=0.13u
xmdsb   dsx    fbi    dsy    vss    sg13_lv_nmos w=3u l=0.13u
xmdsc   dsy    dm     vss    vss    sg13_lv_nmos w=3u l=0.13u
xmdsd   dsx    dq     vss    vss    sg13_lv_nmos w=1.5u l=0.13u
xmdse   dqn    rstb   vdd    vdd    sg13_lv_pmos w=18u l=0.13u
xmdsf   dsz    fbi    vdd    vdd    sg13_lv_pmos w=3u l=0.13u
xmdsg   dsz    dm     vdd    vdd    sg13_lv_pmos w=3u l=0.13u
xmdsh   dqn    dq     dsz    vdd    sg13_lv_pmos w=3u l=0.13u
xmdqn   dq     dqn    vss    vss    sg13_lv_nmos w=1.5u l=0.13u
xmdqp   dq     dqn    vdd    vdd    sg13_lv_pmos w=3u l=0.13u

* ------------------------------------------------------------------------------
* Reset path
* ------------------------------------------------------------------------------

* Both set, taken from the inverted slave nodes to save a stage
xmana   both   uqn    vss    vss    sg13_lv_nmos w=3u l=0.13u
xmanb   both   dqn    vss    vss    sg13_lv_nmos w=3u l=0.13u
xmanc   anx    uqn    vdd    vdd    sg13_lv_pmos w=12u l=0.13u     $ two stacks in swapped order keep both inputs alike
xmand   both   dqn    anx    vdd    sg13_lv_pmos w=12u l=0.13u
xmane   any    dqn    vdd    vdd    sg13_lv_pmos w=12u l=0.13u
xmanf   both   uqn    any    vdd    sg13_lv_pmos w=12u l=0.13u

* The RC delay sets most of the overlap and tracks the passives, which spread
* less over the corners than the gates
xrdel   both   rdel   vss    rppd w=0.5u l=4u b=0
xcdel   rdel   vss    cap_cmim w=2u l=2u
xmr2n   rstb   rdel   vss    vss    sg13_lv_nmos w=6u l=0.13u
xmr2p   rstb   rdel   vdd    vdd    sg13_lv_pmos w=12u l=0.13u
xmr3n   rst    rstb   vss    vss    sg13_lv_nmos w=1.5u l=0.13u
xmr3p   rst    rstb   vdd    vdd    sg13_lv_pmos w=3u l=0.13u

* ------------------------------------------------------------------------------
* Complementary outputs
* ------------------------------------------------------------------------------

* Three inverters to up, two and a pass gate to upb
xmua1n  ua1    uqn    vss    vss    sg13_lv_nmos w=3u l=0.13u
xmua1p  ua1    uqn    vdd    vdd    sg13_lv_pmos w=6u l=0.13u
xmua2n  ua2    ua1    vss    vss    sg13_lv_nmos w=3u l=0.13u
xmua2p  ua2    ua1    vdd    vdd    sg13_lv_pmos w=6u l=0.13u
xmua3n  up     ua2    vss    vss    sg13_lv_nmos w=9u l=0.13u     $ fast fall, up and upb cross low
xmua3p  up     ua2    vdd    vdd    sg13_lv_pmos w=4.5u l=0.13u
xmub1n  ub1    uqn    vss    vss    sg13_lv_nmos w=6u l=0.13u
xmub1p  ub1    uqn    vdd    vdd    sg13_lv_pmos w=12u l=0.13u
xmubtn  ub1    vdd    ub2    vss    sg13_lv_nmos w=6u l=0.13u
xmubtp  ub1    vss    ub2    vdd    sg13_lv_pmos w=12u l=0.13u
xmub3n  upb    ub2    vss    vss    sg13_lv_nmos w=9u l=0.13u
xmub3p  upb    ub2    vdd    vdd    sg13_lv_pmos w=4.5u l=0.13u

* Both PMOS switches are briefly on while up and upb cross, and both NMOS switches
* while dn and dnb cross, so the source nodes never lose their path and jump.
xmda1n  da1    dqn    vss    vss    sg13_lv_nmos w=3u l=0.13u
xmda1p  da1    dqn    vdd    vdd    sg13_lv_pmos w=6u l=0.13u
xmda2n  da2    da1    vss    vss    sg13_lv_nmos w=3u l=0.13u
xmda2p  da2    da1    vdd    vdd    sg13_lv_pmos w=6u l=0.13u
xmda3n  dn     da2    vss    vss    sg13_lv_nmos w=2.1u l=0.13u
xmda3p  dn     da2    vdd    vdd    sg13_lv_pmos w=18u l=0.13u     $ fast rise, dn and dnb cross high
xmdb1n  db1    dqn    vss    vss    sg13_lv_nmos w=6u l=0.13u
xmdb1p  db1    dqn    vdd    vdd    sg13_lv_pmos w=12u l=0.13u
xmdbtn  db1    vdd    db2    vss    sg13_lv_nmos w=6u l=0.13u
xmdbtp  db1    vss    db2    vdd    sg13_lv_pmos w=12u l=0.13u
xmdb3n  dnb    db2    vss    vss    sg13_lv_nmos w=2.1u l=0.13u
xmdb3p  dnb    db2    vdd    vdd    sg13_lv_pmos w=18u l=0.13u

* Wire load estimate
cw1     up     vss    3f
cw2     upb    vss    3f
cw3     dn     vss    3f
cw4     dnb    vss    3f
cw5     rst    vss    2f
cw6     rstb   vss    3f

.ends pfd
