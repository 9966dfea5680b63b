* ------------------------------------------------------------------------------
* tspcdiv2.sp: true single-phase clock divide-by-2
* ------------------------------------------------------------------------------

.subckt tspcdiv2 clk q vdd vss

* ------------------------------------------------------------------------------
* Flip-flop, inverted output fed back
* ------------------------------------------------------------------------------

* Input stage, transparent while clk is low
xmp1  sa   qb   vdd  vdd sg13_lv_pmos w=2u   l=0.13u      $ wide, two in series
xmp2  x    clk  sa   vdd sg13_lv_pmos w=2u   l=0.13u
xmn1  x    qb   vss  vss sg13_lv_nmos w=0.5u l=0.13u

* Evaluate stage, precharged while clk is low
xmp3  y    clk  vdd  vdd sg13_lv_pmos w=1.5u l=0.13u
xmn2  y    x    sb   vss sg13_lv_nmos w=1.5u l=0.13u
xmn3  sb   clk  vss  vss sg13_lv_nmos w=1.5u l=0.13u

* Output latch, transparent while clk is high
xmp4  qb   y    vdd  vdd sg13_lv_pmos w=2u   l=0.13u
xmn4  qb   clk  sc   vss sg13_lv_nmos w=1.5u l=0.13u
xmn5  sc   y    vss  vss sg13_lv_nmos w=1.5u l=0.13u

* ------------------------------------------------------------------------------
* Output buffer
* ------------------------------------------------------------------------------

xmb1n qn   qb   vss  vss sg13_lv_nmos w=0.5u l=0.13u      $ light load on the dynamic node
xmb1p qn   qb   vdd  vdd sg13_lv_pmos w=1u   l=0.13u
xmb2n q    qn   vss  vss sg13_lv_nmos w=1.5u l=0.13u
xmb2p q    qn   vdd  vdd sg13_lv_pmos w=3u   l=0.13u

* Wire load estimate
cwqb  qb   vss  2f
cwq   q    vss  4f

.ends tspcdiv2
