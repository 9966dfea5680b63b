.. Written by doc/datasheet.py from the signoff run named below; edit the generator, not this file.

paprika-lc: 8.0 GHz integer-N PLL
=================================

The figures of this datasheet come from the clean-clone run of commit bf56bd3 (.ci/run, CI=true, HOME unset). The verdicts of that run were SIGNOFF OPEN for signoff/paprika.toml and SIGNOFF OPEN for signoff/miller.toml. Only SIGNOFF PASS is signed off, and every open item is listed in section 9.

1. Description
--------------

paprika-lc multiplies a 250 MHz reference by 32 to 8.0 GHz for the half-rate transmitter of a 16 Gb/s serial link, on IHP SG13G2 at 1.2 V. An LC oscillator with a 3-bit switched bank and a MOS varactor sets the frequency. A regenerative (Miller) divider, a CML static divider, a TSPC divider and a static CMOS divide-by-4 make the feedback path. SystemVerilog logic at 125 MHz enables the blocks, searches the band and watches lock.

2. Ports
--------

The IP's ports are listed below.

=====================================  =========  ==========================================
Port                                   Direction  Description
=====================================  =========  ==========================================
avdd, dvdd, vss                        supply     1.2 V ±5%, analog and logic
ref_clk                                input      250 MHz CMOS reference
rst_n                                  input      asynchronous reset, released synchronously
cfg_clk                                output     125 MHz logic clock, for the register port
reg_addr[3:0], reg_wdata[7:0], reg_we  input      register writes on cfg_clk
reg_rdata[7:0]                         output     register reads
lock                                   output     lock indicator
clk_out_p, clk_out_n                   output     8 GHz CML clock
=====================================  =========  ==========================================

3. Registers
------------

The registers are written and read on cfg_clk. Unlisted addresses read 0 and ignore writes.

=======  ==============  ====  ==========================================================================  =====  ======================
Address  Register        Bits  Field                                                                       Reset  Access
=======  ==============  ====  ==========================================================================  =====  ======================
0x0      control         0     enable                                                                      1      read, write
                         1     auto_relock                                                                 1      read, write
                         2     manual band                                                                 0      read, write
0x1      band            2:0   band used while manual band is set                                          4      read, write
0x3      lock tolerance  3:0   lock within ±N counts                                                       1      read, write
0x4      status          0     lock                                                                        0      read
                         1     loss of lock, sticky                                                        0      read, write 1 to clear
                         2     cal_fail                                                                    0      read
                         5:3   state (0 off, 1 start-up wait, 2 search, 3 tracking, 4 calibration failed)  0      read
0x5      last count      7:0   count of the last window                                                    0      read
0x6      last count      1:0   bits 9:8 of the count read at 0x5                                           0      read
=======  ==============  ====  ==========================================================================  =====  ======================

4. Characteristics
------------------

The table below gives every row of the specification at the three corners: tt at 1.2 V and 27 °C, ss at 1.14 V and 125 °C with wcs passives, and ff at 1.26 V and -40 °C with bcs passives. Rows of one corner are judged once. Model rows come from the behavioural loop model fitted to transistor benches at the same corner, and jitter is an estimate.

====================  ===============  ===========================  ===========================  ===========================  ====  ===========================================  ============
Row                   Limit            tt                           ss                           ff                           Unit  Source                                       State
====================  ===============  ===========================  ===========================  ===========================  ====  ===========================================  ============
vco_low               ≤ 7.8            7.468                        7.493                        7.408                        GHz   vco bench, schematic                         met
vco_high              ≥ 8.2            8.78                         8.973                        8.536                        GHz   vco bench, schematic                         met
vco_overlap           ≥ 0.3333         0.5069                       0.4553                       0.5637                       band  vco bench, schematic                         met
divider_low           ≤ 6.5            5.148                        4.902                        5.887                        GHz   divider bench, schematic                     met
divider_high          ≥ 8.4            11                           10.67                        11                           GHz   divider bench, schematic                     met
divider_low_stretch   ≤ 6              5.148                        4.902                        5.887                        GHz   divider bench, schematic                     stretch, met
divider_high_stretch  ≥ 9              11                           10.67                        11                           GHz   divider bench, schematic                     stretch, met
spur                  ≤ -42            -91.54                       -91.68                       -90.96                       dBc   pfdcp bench, schematic                       met
phase_offset          ≤ 20             13.33 (worst of 10 samples)  13.20 (worst of 10 samples)  15.73 (worst of 10 samples)  ps    pfdcp bench, schematic                       met
bandwidth             ≥ 1.4 and ≤ 2.6  1.854                        1.957                        2.143                        MHz   model fitted to schematic benches            met
phase_margin          ≥ 55             60.96                        60.58                        60.81                        deg   model fitted to schematic benches            met
lock_time             ≤ 30             21.08                        21.08                        21.08                        us    model fitted to schematic benches            met
jitter                ≤ 1.5            0.396                        0.4318                       0.3778                       ps    model fitted to schematic benches, estimate  met
jitter_stretch        ≤ 1.2            0.396                        0.4318                       0.3778                       ps    model fitted to schematic benches, estimate  stretch, met
lock_typical          ≥ 1              1                                                                                            loop bench, schematic and fitted model       met
lock                  ≥ 1              1                            1                            1                                  loop bench, schematic and fitted model       met
model_agreement       ≤ 20             3.863                        1.532                        6.48                         %     loop bench, schematic and fitted model       met
power                 ≤ 35             19.17                                                                                  mW    loop bench, schematic and fitted model       met
logic_bench           ≤ 0              0                                                                                            logic bench, Icarus                          met
logic_cases           ≥ 2              30                                                                                           logic bench, Icarus                          met
logic_reset           ≤ 0              0                                                                                            logic bench, Icarus                          met
flow_setup            ≥ 0              1.395                                                                                  ns    stock OpenROAD flow                          met
flow_hold             ≥ 0              0.0654                                                                                 ns    stock OpenROAD flow                          met
flow_violations       ≤ 0              0                                                                                            stock OpenROAD flow                          met
====================  ===============  ===========================  ===========================  ===========================  ====  ===========================================  ============

The project's own rows, which hold the design's margins and its start-up, are below.

====================  =================  ======  ======  =========================  ====  ======================================  =======
Row                   Limit              tt      ss      ff                         Unit  Source                                  State
====================  =================  ======  ======  =========================  ====  ======================================  =======
drift_low             ≥ 0.35             0.1     0.1236  0.1                        V     drift bench, schematic                  pending
drift_high            ≤ 0.8              1.1     1.1     1.1                        V     drift bench, schematic                  pending
startup_time          ≤ 100              47.97   58.19   49.85                      ns    start-up bench, schematic               met
startup_divides       ≥ 31.9 and ≤ 32.1  32      32      32                               start-up bench, schematic               met
divider_margin        ≥ 0                2.221   1.699   2.464                      GHz   divider bench, schematic                met
divider_headroom      ≥ 100              157     151.3   174.6                      mV    divider bench, schematic                met
divider_margin_hot    ≥ 0                                2.359 (temp=125 vdd=1.14)  GHz   divider bench, schematic                met
divider_headroom_hot  ≥ 100                              182.1 (temp=125 vdd=1.14)  mV    divider bench, schematic                met
chain_low             ≥ 1                1       1       1                                chain bench, schematic                  met
chain_high            ≥ 1                1       1       1                                chain bench, schematic                  met
chain_headroom        ≥ 100              215.3   154     300.4                      mV    chain bench, schematic                  met
vco_gain_spread       ≤ 15               4.671   7.836   1.495                      %     vco bench, schematic                    met
outbuf_swing          ≥ 0.5              0.9413  0.8901  0.9232                     V     vco bench, schematic                    met
settle_offset         ≥ -20 and ≤ 20     -5.15   -14.97  -2.466                     ps    loop bench, schematic and fitted model  met
====================  =================  ======  ======  =========================  ====  ======================================  =======

The drawn Miller divider is judged alone on its extracted netlist (capacitance only) in signoff/miller.toml. Its rows are below.

====================  =====  =====  ===  =====  ====  ===============================  ===============
Row                   Limit  tt     ss   ff     Unit  Source                           State
====================  =====  =====  ===  =====  ====  ===============================  ===============
divider_low           ≤ 6.5  4      4    4.027  GHz   divider bench, extracted layout  met
divider_high          ≥ 8.4  8.512  6.5  9.031  GHz   divider bench, extracted layout  pending
divider_low_stretch   ≤ 6    4      4    4.027  GHz   divider bench, extracted layout  stretch, met
divider_high_stretch  ≥ 9    8.512  6.5  9.031  GHz   divider bench, extracted layout  stretch, missed
====================  =====  =====  ===  =====  ====  ===============================  ===============

5. Phase noise and jitter
-------------------------

Every figure in this section is an estimate. ngspice's devices are silent in transient, so the oscillator's phase noise comes from its impulse sensitivity function (small charge kicks in one transient) and the device noise of .noise at the cycle's bias points, and the other sources from .noise at their operating points. Each source is shaped by the loop's transfer from the model's fitted parameters and integrated from 10 kHz to 100 MHz. The reference is the stated input of -140 dBc/Hz at 10 kHz falling to a floor of -155 dBc/Hz, not a result. The table below gives the jitter of each source in fs rms.

==========  ===  ===  ===
Source      tt   ss   ff
==========  ===  ===  ===
oscillator  266  178  298
pump        191  234  148
filter      151  197  117
dividers    160  245  132
reference   34   34   36
outbuf      4    6    4
total       396  432  378
==========  ===  ===  ===

.. image:: phase_noise.png

6. Tuning
---------

The oscillator's eight bands at each corner are shown below, from the vco bench on the schematic. The shaded strip is 7.8 GHz to 8.2 GHz.

.. image:: tuning.png

The model's fitted gain at the lock point, its band and its loop figures are below.

======  ====  =========  ============  ==============  ===============  ===============  ==========  ==============
Corner  Band  vctrl (V)  Gain (MHz/V)  Pump gain (µA)  Crossover (MHz)  Bandwidth (MHz)  Margin (°)  Lock time (µs)
======  ====  =========  ============  ==============  ===============  ===============  ==========  ==============
tt      3     0.591      703           63.4            1.202            1.854            61.0        21.08
ss      3     0.476      777           54.4            1.239            1.957            60.6        21.08
ff      4     0.602      700           82.2            1.398            2.143            60.8        21.08
======  ====  =========  ============  ==============  ===============  ===============  ==========  ==============

7. Lock
-------

The plot below is the model's run from reset at tt with the logic of rtl/ acting through d_cosim. The band search holds vctrl at vmid, picks a band and releases the loop, and lock is asserted after two windows within tolerance. The oscillator is then pushed above the Miller divider's measured range, lock is lost, and the search brings the loop back. The lowest panel shows the first search on a scale of 7.5 GHz to 8.5 GHz, with the band of each trial named, up to the first lock.

.. image:: lock_cold.png

8. Layout and logic
-------------------

The Miller divider is the drawn block (layout/miller.py). Its DRC and LVS are judged in signoff/miller.toml.

.. image:: miller_layout.png

The logic goes through the kit's stock OpenROAD flow (flow/). Its figures from the same run are below.

====================================================  =====
Figure                                                Value
====================================================  =====
worst setup slack, slow and fast with 5% derate (ns)  1.395
worst hold slack, slow and fast with 5% derate (ns)   0.065
routing and antenna violations                        0
====================================================  =====

9. Open items
-------------

The items below are on signoff/pending. A row that failed and is listed there is still run and printed.

========================  ====================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================
Key                       Reason
========================  ====================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================
paprika:spec:drift_low    with the search residual (half the band step plus one count, 98 MHz to 116 MHz) added, a band calibrated at one end of temperature and supply cannot hold 8.0 GHz within the 0.1 V to 1.1 V search span at the other ends, at every corner, and without the residual it needs 0.21 V to 1.09 V, as the oscillator drifts about -95 ppm/C and its varactor bias follows vdd; eight recorded attempts at the source (doc/failures.rst, section 12) cut the temperature term to 0.15 MHz/C but leave about 1 V/V of supply term against the 0.5 V/V that the window allows, and are not in this release
paprika:spec:drift_high   with the search residual (half the band step plus one count, 98 MHz to 116 MHz) added, a band calibrated at one end of temperature and supply cannot hold 8.0 GHz within the 0.1 V to 1.1 V search span at the other ends, at every corner, and without the residual it needs 0.21 V to 1.09 V, as the oscillator drifts about -95 ppm/C and its varactor bias follows vdd; eight recorded attempts at the source (doc/failures.rst, section 12) cut the temperature term to 0.15 MHz/C but leave about 1 V/V of supply term against the 0.5 V/V that the window allows, and are not in this release
miller:spec:divider_high  the drawn divider's wire lowers its top at ss (1.14 V, 125 C, wcs passives) to 6.50 GHz on the extracted netlist against 8.4 GHz, while the schematic without wire loads reaches 10.67 GHz; six recorded layout attempts and two resizings for the wire (doc/failures.rst, section 20) reached at best 7.66 GHz, and the resized schematics raised the low end at ff above 6.5 GHz, which the loop's configuration holds on the schematic
crossing_phase_offset     at ss devices and -40 C one of ten mismatch samples of the static phase error reads 21.82 ps against 20 ps (crossings run of 134e04e)
crossing_vco_gain_spread  at ss devices and -40 C the oscillator's gain departs 18.80% from its mean in band 0 against 15%, and bands 0 to 5 depart more than 15% (crossings run of bf56bd3)
tracking                  the drift rows still fail after eight recorded attempts at the source, which leave about 1 V of vctrl per volt of supply; a regulated oscillator supply or the plan's digital tracking path is the next step, to be chosen with a design review once every part of the specification is built, and neither is built yet
miller_follower           the Miller divider returns through a CML gain stage, not through the one source follower that the specification describes; two recorded attempts with one follower on the supply-ratio tails and replicas divided only to 8.32 GHz and 8.38 GHz at ss devices with bcs passives against a 9.07 GHz oscillator top, and by single runs below the 8.98 GHz top at ss, after the bias trials with the first cut's follower reached an open-loop gain of 1.04 at ff, 125 C and 1.14 V (doc/failures.rst, section 5)
miller_in_loop            signoff/paprika.toml still simulates the divider's schematic, because the extracted divider divides only to 6.50 GHz at ss and 8.51 GHz at tt, below the oscillator's tops of 8.75 GHz and 8.57 GHz there, so the loop with the drawn divider would not lock at ss
========================  ====================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================
