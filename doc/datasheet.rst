.. Written by doc/datasheet.py from the signoff run named below; edit the generator, not this file.

paprika-lc: 8.0 GHz integer-N PLL
=================================

The figures of this datasheet come from the clean-clone run of commit ee3d86c (.ci/run, CI=true, HOME unset). The verdicts of that run were SIGNOFF OPEN for signoff/paprika.toml and SIGNOFF PASS for signoff/miller.toml. Only SIGNOFF PASS is signed off, and every open item is listed in section 9.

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

The table below gives every row of the specification at the three corners: tt at 1.2 V and 27 °C, ss at 1.14 V and 125 °C with wcs passives, and ff at 1.26 V and -40 °C with bcs passives. Rows of one corner are judged once. Model rows come from the behavioural loop model fitted to transistor benches at the same corner, and jitter is an estimate. The oscillator rows and phase_offset are judged over the control window, vctrl 0.35 V to 0.80 V.

====================  ===============  ===========================  ===========================  ===========================  ====  ==========================================================  ============
Row                   Limit            tt                           ss                           ff                           Unit  Source                                                      State
====================  ===============  ===========================  ===========================  ===========================  ====  ==========================================================  ============
vco_low               ≤ 7.8            7.295                        7.301                        7.253                        GHz   vco bench, schematic, divider's extracted wire              met
vco_high              ≥ 8.2            8.503                        8.653                        8.304                        GHz   vco bench, schematic, divider's extracted wire              met
vco_overlap           ≥ 0.3333         0.5128                       0.4614                       0.568                        band  vco bench, schematic, divider's extracted wire              met
divider_low           ≤ 6.5            4.547                        4.383                        4.957                        GHz   divider bench, extracted divider                            met
divider_high          ≥ 8.4            11                           9.141                        11                           GHz   divider bench, extracted divider                            met
divider_low_stretch   ≤ 6              4.547                        4.383                        4.957                        GHz   divider bench, extracted divider                            stretch, met
divider_high_stretch  ≥ 9              11                           9.141                        11                           GHz   divider bench, extracted divider                            stretch, met
spur                  ≤ -42            -91.84                       -92.01                       -91.48                       dBc   pfdcp bench, schematic                                      met
phase_offset          ≤ 20             13.33 (worst of 10 samples)  13.20 (worst of 10 samples)  15.73 (worst of 10 samples)  ps    pfdcp bench, schematic                                      met
bandwidth             ≥ 1.4 and ≤ 2.6  1.987                        1.707                        2.2                          MHz   model fitted to block benches, extracted divider            met
phase_margin          ≥ 55             61.00                        60.95                        60.88                        deg   model fitted to block benches, extracted divider            met
lock_time             ≤ 30             21.08                        21.08                        21.08                        us    model fitted to block benches, extracted divider            met
jitter                ≤ 1.5            0.375                        0.4458                       0.3757                       ps    model fitted to block benches, extracted divider, estimate  met
jitter_stretch        ≤ 1.2            0.375                        0.4458                       0.3757                       ps    model fitted to block benches, extracted divider, estimate  stretch, met
lock_typical          ≥ 1              1                                                                                            loop bench, extracted divider and fitted model              met
lock                  ≥ 1              1                            1                            1                                  loop bench, extracted divider and fitted model              met
model_agreement       ≤ 20             9.408                        3.33                         13.86                        %     loop bench, extracted divider and fitted model              met
power                 ≤ 35             21.23                                                                                  mW    loop bench, extracted divider and fitted model              met
logic_bench           ≤ 0              0                                                                                            logic bench, Icarus                                         met
logic_cases           ≥ 2              30                                                                                           logic bench, Icarus                                         met
logic_reset           ≤ 0              0                                                                                            logic bench, Icarus                                         met
flow_setup            ≥ 0              1.395                                                                                  ns    stock OpenROAD flow                                         met
flow_hold             ≥ 0              0.0654                                                                                 ns    stock OpenROAD flow                                         met
flow_violations       ≤ 0              0                                                                                            stock OpenROAD flow                                         met
====================  ===============  ===========================  ===========================  ===========================  ====  ==========================================================  ============

The project's own rows, which hold the design's margins and its start-up, are below.

====================  =================  ======  ======  =========================  =====  ==================================================  =======
Row                   Limit              tt      ss      ff                         Unit   Source                                              State
====================  =================  ======  ======  =========================  =====  ==================================================  =======
drift_low             ≥ 0.35             0.1     0.1309  0.1                        V      drift bench, schematic, divider's extracted wire    pending
drift_high            ≤ 0.8              1.1     1.1     1.1                        V      drift bench, schematic, divider's extracted wire    pending
pushing               ≤ 100              1169.8  1157.1  1152.9                     MHz/V  pushing bench, schematic, divider's extracted wire  pending
startup_time          ≤ 100              50.39   65.30   51.10                      ns     start-up bench, extracted divider                   met
startup_divides       ≥ 31.9 and ≤ 32.1  32      32      32                                start-up bench, extracted divider                   met
divider_margin        ≥ 0                2.484   0.477   2.679                      GHz    divider bench, extracted divider                    met
divider_headroom      ≥ 100              149.7   135.4   179                        mV     divider bench, extracted divider                    met
divider_margin_hot    ≥ 0                                1.171 (temp=125 vdd=1.14)  GHz    divider bench, extracted divider                    met
divider_low_hot       ≤ 6.5                              5.34 (temp=125 vdd=1.14)   GHz    divider bench, extracted divider                    met
divider_headroom_hot  ≥ 100                              151.6 (temp=125 vdd=1.14)  mV     divider bench, extracted divider                    met
chain_low             ≥ 1                1       1       1                                 chain bench, schematic, divider's extracted wire    met
chain_high            ≥ 1                1       1       1                                 chain bench, schematic, divider's extracted wire    met
chain_headroom        ≥ 100              215.3   154     300.4                      mV     chain bench, schematic, divider's extracted wire    met
vco_gain_spread       ≤ 15               4.598   7.832   1.824                      %      vco bench, schematic, divider's extracted wire      met
outbuf_swing          ≥ 0.5              0.9474  0.9     0.9273                     V      vco bench, schematic, divider's extracted wire      met
settle_offset         ≥ -20 and ≤ 20     -6.91   -3.407  -1.451                     ps     loop bench, extracted divider and fitted model      met
loop_margin           ≥ 55               61.00   60.95   60.88                      deg    loop equations fitted to block benches              met
====================  =================  ======  ======  =========================  =====  ==================================================  =======

The drawn Miller divider is judged alone on its extracted netlist (capacitance only) in signoff/miller.toml. Its rows are below.

====================  =====  =====  =====  =====  ====  ===============================  ============
Row                   Limit  tt     ss     ff     Unit  Source                           State
====================  =====  =====  =====  =====  ====  ===============================  ============
divider_low           ≤ 6.5  4.547  4.383  4.957  GHz   divider bench, extracted layout  met
divider_high          ≥ 8.4  11     9.141  11     GHz   divider bench, extracted layout  met
divider_low_stretch   ≤ 6    4.547  4.383  4.957  GHz   divider bench, extracted layout  stretch, met
divider_high_stretch  ≥ 9    11     9.141  11     GHz   divider bench, extracted layout  stretch, met
====================  =====  =====  =====  =====  ====  ===============================  ============

5. Phase noise and jitter
-------------------------

Every figure in this section is an estimate. ngspice's devices are silent in transient, so the oscillator's phase noise comes from its impulse sensitivity function (small charge kicks in one transient) and the device noise of .noise at the cycle's bias points, and the other sources from .noise at their operating points. Each source is shaped by the loop's transfer from the model's fitted parameters and integrated from 10 kHz to 100 MHz. The reference is the stated input of -140 dBc/Hz at 10 kHz falling to a floor of -155 dBc/Hz, not a result. The table below gives the jitter of each source in fs rms.

==========  ===  ===  ===
Source      tt   ss   ff
==========  ===  ===  ===
oscillator  234  221  295
pump        186  238  146
filter      150  194  117
dividers    165  234  134
reference   34   33   36
outbuf      5    6    4
total       375  446  376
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
tt      5     0.507      726           66.0            1.281            1.987            61.0        21.08
ss      4     0.581      713           51.5            1.095            1.707            61.0        21.08
ff      6     0.540      712           83.2            1.432            2.200            60.9        21.08
======  ====  =========  ============  ==============  ===============  ===============  ==========  ==============

The oscillator's pushing at a fixed control voltage (pushing bench, bands 0 and 7, 1.14 V and 1.26 V) and the sidebands that 1 mV of supply ripple would put beside the carrier are below. The sidebands are an estimate from the pushing and the loop's error transfer with the model's fitted parameters at the corner, not a simulation of ripple.

======  ===============  ==========  =========================  ==========================
Corner  Pushing (MHz/V)  Worst band  Spur, 1 mV at 1 MHz (dBc)  Spur, 1 mV at 10 MHz (dBc)
======  ===============  ==========  =========================  ==========================
tt      1170             7           -6.2                       -24.2
ss      1157             7           -5.4                       -24.4
ff      1153             7           -7.1                       -24.2
======  ===============  ==========  =========================  ==========================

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

========================  ==============================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================
Key                       Reason
========================  ==============================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================
paprika:spec:drift_low    with the search residual (half the band step plus one count, 98 MHz to 116 MHz) added, a band calibrated at one end of temperature and supply cannot hold 8.0 GHz within the 0.1 V to 1.1 V search span at the other ends, at every corner, as the oscillator drifts about -95 ppm/C and pushes -866 MHz/V to -1170 MHz/V at a fixed control voltage (pushing bench); the split of the supply term (doc/failures.rst, section 23) gives about -560 MHz/V from the varactor gate at 0.875 of avdd and -300 to -450 MHz/V from the tail, which has 20 mV to 100 mV across it and sits in triode; a regulated node (the core did not oscillate at ss on an ideal 0.99 V node), a tail servo through a replica (the current still rose 16%) and a wider tail missed, and an NMOS-only core on a centre tap cut the pushing to -13 to -56 MHz/V on an ideal tap but is not designed further; eight recorded attempts at the source before them (section 12) are not in this release
paprika:spec:drift_high   with the search residual (half the band step plus one count, 98 MHz to 116 MHz) added, a band calibrated at one end of temperature and supply cannot hold 8.0 GHz within the 0.1 V to 1.1 V search span at the other ends, at every corner, as the oscillator drifts about -95 ppm/C and pushes -866 MHz/V to -1170 MHz/V at a fixed control voltage (pushing bench); the split of the supply term (doc/failures.rst, section 23) gives about -560 MHz/V from the varactor gate at 0.875 of avdd and -300 to -450 MHz/V from the tail, which has 20 mV to 100 mV across it and sits in triode; a regulated node (the core did not oscillate at ss on an ideal 0.99 V node), a tail servo through a replica (the current still rose 16%) and a wider tail missed, and an NMOS-only core on a centre tap cut the pushing to -13 to -56 MHz/V on an ideal tap but is not designed further; eight recorded attempts at the source before them (section 12) are not in this release
paprika:spec:pushing      the oscillator pushes 1169.8 MHz/V at tt, 1157.1 MHz/V at ss and 1152.9 MHz/V at ff in band 7 (866 MHz/V to 894 MHz/V in band 0) at a fixed control voltage against 100 MHz/V (pushing bench on the schematic with the extracted divider wire, clean-clone run of ee3d86c), from its varactor gate at 0.875 of avdd and its tail in triode; the cuts screened in doc/failures.rst, section 23, missed or are not designed, and none has landed
crossing_phase_offset     at ss devices and -40 C one of ten mismatch samples of the static phase error reads 21.82 ps against 20 ps (crossings run of 134e04e)
crossing_vco_gain_spread  at ss devices and -40 C the oscillator's gain departs 19.88% from its mean in band 0 against 15%, and bands 0 to 5 depart more than 15%; at ff devices with wcs passives band 0 departs 15.55% since the 44 fF trim (crossings run of 2358d2d)
tracking                  the drift rows still fail after the recorded attempts at the source and at the supply (doc/failures.rst, sections 12 and 23), and no cut has landed; a calibrated band moves about -225 MHz at a fixed control voltage between -40 C at 1.14 V and 125 C at 1.26 V (-225.0, -224.0 and -226.8 MHz at tt, ss and ff, 21-run screen on the schematic), so the plan's tracking path would need about +-281 MHz to +-284 MHz with its 25% margin, against the +-50 MHz that the plan's 10 fF buys and a tank whose top at ff with wcs passives leaves about 6 fF of room; the tracking path is not built
miller_follower           the Miller divider returns through a CML gain stage, not through the one source follower that the specification describes; two recorded attempts with one follower divided only to 8.32 GHz and 8.38 GHz at ss devices with bcs passives against a 9.07 GHz oscillator top, and a third, one NMOS follower a side on the schematic with the compact drawing's calibrated wire, divided at no trial from 4.0 GHz to 8.5 GHz at ss and from 7.0 GHz to 8.5 GHz at ss devices with -40 C or with bcs passives, where it needed to clear the oscillator's top by 0.3 GHz (doc/failures.rst, sections 5 and 22)
ci_time                   the whole of .ci/run took 46.7 minutes on a clean clone of ee3d86c against 30 minutes, once the loop, divider, start-up and model benches simulate the drawn divider's extracted netlist; the loop bench is the longest path at about 20 minutes of wall time a corner (transistor run 6.3 to 7.1 CPU minutes, settling run 13.8 to 15.3); three recorded attempts before the drawn divider entered the loop (the budget beside the runaway run, one parse of each noise file, the loop filter's fault aimed at the loopgain bench) took the run from 32.8 to 28.8 minutes and the fault run from 13.1 to 2.2 minutes, and the benches that only load the tank with the divider take its schematic with the extracted wire
========================  ==============================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================
