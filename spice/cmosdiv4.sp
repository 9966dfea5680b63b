* ------------------------------------------------------------------------------
* cmosdiv4.sp: static CMOS divide-by-4 with asynchronous reset
* ------------------------------------------------------------------------------

.subckt cmosdiv4 clk rstb q vdd vss

* ------------------------------------------------------------------------------
* Clock and reset phases
* ------------------------------------------------------------------------------

xmckbn ckb  clk  vss vss sg13_lv_nmos w=0.5u l=0.13u
xmckbp ckb  clk  vdd vdd sg13_lv_pmos w=1u   l=0.13u
xmckn  ck   ckb  vss vss sg13_lv_nmos w=1u   l=0.13u
xmckp  ck   ckb  vdd vdd sg13_lv_pmos w=2u   l=0.13u
xmrsn  rst  rstb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmrsp  rst  rstb vdd vdd sg13_lv_pmos w=1u   l=0.13u

* ------------------------------------------------------------------------------
* Flip-flop 1, d from the inverted output of flip-flop 2
* ------------------------------------------------------------------------------

* Master, transparent while clk is low
xma1n  b2   ckb  a1  vss sg13_lv_nmos w=0.5u l=0.13u
xma1p  b2   ck   a1  vdd sg13_lv_pmos w=0.5u l=0.13u
xna1a  m1   a1   vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xna1b  m1   rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xna1c  m1   a1   na1 vss sg13_lv_nmos w=1u   l=0.13u
xna1d  na1  rstb vss vss sg13_lv_nmos w=1u   l=0.13u
xmf1n  f1   m1   vss vss sg13_lv_nmos w=0.3u l=0.13u      $ weak keeper
xmf1p  f1   m1   vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmk1n  f1   ck   a1  vss sg13_lv_nmos w=0.3u l=0.13u
xmk1p  f1   ckb  a1  vdd sg13_lv_pmos w=0.3u l=0.13u

* Slave, transparent while clk is high
xms1n  m1   ck   s1  vss sg13_lv_nmos w=0.5u l=0.13u
xms1p  m1   ckb  s1  vdd sg13_lv_pmos w=0.5u l=0.13u
xno1a  no1  s1   vdd vdd sg13_lv_pmos w=2u   l=0.13u
xno1b  q1   rst  no1 vdd sg13_lv_pmos w=2u   l=0.13u
xno1c  q1   s1   vss vss sg13_lv_nmos w=0.5u l=0.13u
xno1d  q1   rst  vss vss sg13_lv_nmos w=0.5u l=0.13u
xmg1n  b1   q1   vss vss sg13_lv_nmos w=0.3u l=0.13u      $ weak keeper
xmg1p  b1   q1   vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmh1n  b1   ckb  s1  vss sg13_lv_nmos w=0.3u l=0.13u
xmh1p  b1   ck   s1  vdd sg13_lv_pmos w=0.3u l=0.13u

* ------------------------------------------------------------------------------
* Flip-flop 2, d from the output of flip-flop 1
* ------------------------------------------------------------------------------

* Master, transparent while clk is low
xma2n  q1   ckb  a2  vss sg13_lv_nmos w=0.5u l=0.13u
xma2p  q1   ck   a2  vdd sg13_lv_pmos w=0.5u l=0.13u
xna2a  m2   a2   vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xna2b  m2   rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xna2c  m2   a2   na2 vss sg13_lv_nmos w=1u   l=0.13u
xna2d  na2  rstb vss vss sg13_lv_nmos w=1u   l=0.13u
xmf2n  f2   m2   vss vss sg13_lv_nmos w=0.3u l=0.13u
xmf2p  f2   m2   vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmk2n  f2   ck   a2  vss sg13_lv_nmos w=0.3u l=0.13u
xmk2p  f2   ckb  a2  vdd sg13_lv_pmos w=0.3u l=0.13u

* Slave, transparent while clk is high
xms2n  m2   ck   s2  vss sg13_lv_nmos w=0.5u l=0.13u
xms2p  m2   ckb  s2  vdd sg13_lv_pmos w=0.5u l=0.13u
xno2a  no2  s2   vdd vdd sg13_lv_pmos w=2u   l=0.13u
xno2b  q2   rst  no2 vdd sg13_lv_pmos w=2u   l=0.13u
xno2c  q2   s2   vss vss sg13_lv_nmos w=0.5u l=0.13u
xno2d  q2   rst  vss vss sg13_lv_nmos w=0.5u l=0.13u
xmg2n  b2   q2   vss vss sg13_lv_nmos w=0.5u l=0.13u      $ also drives the master of flip-flop 1
xmg2p  b2   q2   vdd vdd sg13_lv_pmos w=1u   l=0.13u
xmh2n  b2   ckb  s2  vss sg13_lv_nmos w=0.3u l=0.13u
xmh2p  b2   ck   s2  vdd sg13_lv_pmos w=0.3u l=0.13u

* ------------------------------------------------------------------------------
* Output buffer
* ------------------------------------------------------------------------------

xmo1n  qn   q2   vss vss sg13_lv_nmos w=0.5u l=0.13u
xmo1p  qn   q2   vdd vdd sg13_lv_pmos w=1u   l=0.13u
xmo2n  qa   qn   vss vss sg13_lv_nmos w=1.5u l=0.13u
xmo2p  qa   qn   vdd vdd sg13_lv_pmos w=3u   l=0.13u
xmo3n  qb   qa   vss vss sg13_lv_nmos w=4u   l=0.13u
xmo3p  qb   qa   vdd vdd sg13_lv_pmos w=8u   l=0.13u
xmo4n  q    qb   vss vss sg13_lv_nmos w=10u  l=0.13u      $ PFD input and a second divider
xmo4p  q    qb   vdd vdd sg13_lv_pmos w=20u  l=0.13u      $ fb edge as fast as the reference, the PFD reads a slow edge late

* Wire load estimate
cwck   ck   vss  3f
cwckb  ckb  vss  3f
cwq    q    vss  5f

.ends cmosdiv4
