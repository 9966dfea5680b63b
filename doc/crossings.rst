Corner crossings
================

The locked corners pair slow devices with heat, low supply and high passives (ss), and fast devices with cold, high supply and low passives (ff). The specification's ranges also allow the crossings of these, and the shortest bench of every block was run once at each crossing, outside CI. Where a block misses a row there, the miss is listed in section 8.

1. Crossings
------------

The four crossings are given below. The passive corner is set alike for the kit's res, cap and hbt models.

======== ======= ======= ========= ========
Crossing Devices vdd (V) Temp (°C) Passives
======== ======= ======= ========= ========
ss_cold  ss      1.14    -40       wcs
ff_hot   ff      1.14    125       bcs
ss_bcs   ss      1.14    125       bcs
ff_wcs   ff      1.26    -40       wcs
======== ======= ======= ========= ========

At ss_bcs the oscillator runs fastest against a slow Miller divider, because the bcs capacitors shrink the tank.

2. Runs
-------

design/crossings.toml includes signoff/paprika.toml and adds the four crossings as corners, so every row is judged at a crossing with its own limit. It is kept out of signoff/, so CI never runs it. ``make crossings`` calls design/crossings.py, which runs each bench at each crossing in turn with the command below and then writes build/crossings/summary.rst from each run's spec/values.csv and bench log.

::

    signoff sim design/crossings.toml BENCH --corner CROSSING --out build/crossings/BENCH_CROSSING

The benches run are chain, pfdcp, divider, vco and startup. The pfdcp bench runs with ``--samples 0``, which leaves out the ten mismatch samples of phase_offset, so its static phase error is the bench's unsampled figure. The mismatch samples were run at two crossings on their own (section 4). The drift and loop benches are long and were not run at the crossings. The logic bench has no corner.

Every figure is from the schematics of signoff/paprika.toml. The Miller divider's schematic holds no wire loads since the block was drawn, and the other blocks carry their estimated wire loads. The extracted Miller divider was not run at the crossings.

The chain, pfdcp and divider tables hold runs of commit 134e04e, and the vco and startup tables runs of commit bf56bd3, whose bias block low-passes the oscillator's tail line (doc/failures.rst section 21). That filter changes no current in the bias block, so the other benches were not run again. The block benches of 134e04e were run as two processes side by side, ``python3 design/crossings.py run --crossing ss_cold,ff_hot`` and ``python3 design/crossings.py run --crossing ss_bcs,ff_wcs``, each bound to one core with ``taskset -c``, so that signoff ran one job at a time. The table below gives the CPU minutes of each run, counting signoff and every process it started.

======= ======= ====== ====== ======
Bench   ss_cold ff_hot ss_bcs ff_wcs
======= ======= ====== ====== ======
chain   0.8     0.7    0.7    0.8
pfdcp   0.8     0.8    0.8    0.8
divider 3.0     3.3    3.3    3.0
vco     2.2     2.0    2.1    2.1
startup 2.0     1.6    1.6    1.9
======= ======= ====== ====== ======

The vco and startup runs of bf56bd3 were made with ``python3 design/crossings.py run --bench vco,startup --crossing CROSSING``, one process for each crossing, four at a time.

Every run completed. signoff exits with 1 on the vco run at ss_cold because vco_gain_spread misses there. The divider runs cost the most because the project rows divider_margin_hot and divider_headroom_hot pin the divider bench to 125 °C and 1.14 V, and signoff runs that point as well, with the crossing's devices and passives. design/crossings.py leaves those two rows out of its tables, as they do not read the crossing itself.

3. Divider chain
----------------

The CML, TSPC and CMOS dividers divide by 16 at every crossing. The table below gives the chain bench's rows.

=================== ====== ======= ====== ====== ======
Row                 Limit  ss_cold ff_hot ss_bcs ff_wcs
=================== ====== ======= ====== ====== ======
chain_low           ≥ 1    1       1      1      1
chain_high          ≥ 1    1       1      1      1
chain_headroom (mV) ≥ 100  195.2   166.8  144.1  338.8
=================== ====== ======= ====== ====== ======

4. PFD and charge pump
----------------------

The table below gives the pfdcp bench's rows, with the up current at vmid and the reset overlap for reference. The pump current follows its rppd reference and the supply, so it reads lowest at ss_cold.

================================== ====== ======= ====== ====== ======
Row                                Limit  ss_cold ff_hot ss_bcs ff_wcs
================================== ====== ======= ====== ====== ======
spur (dBc)                         ≤ -42  -95.4   -89.7  -92.0  -90.8
phase_offset, no mismatch (ps)     ≤ 20   7.42    3.65   5.31   8.21
up current at vmid (µA)                   43.4    55.4   52.1   52.9
reset overlap (ns)                        0.284   0.189  0.249  0.192
================================== ====== ======= ====== ====== ======

The static phase error with mismatch was run at the two crossings with the largest unsampled error, with the ten fixed-seed samples of the row. Each crossing was run with the command below, the two side by side on one core each, and each run took 3.3 CPU minutes.

::

    signoff sim design/crossings.toml pfdcp --corner CROSSING -j 1 --out build/crossings/mismatch_CROSSING

The table below gives the spread of the samples.

============================ ====== =========== =======
Row                          Limit  ss_cold     ff_wcs
============================ ====== =========== =======
phase_offset, worst (ps)     ≤ 20   21.82 miss  18.39
phase_offset, least (ps)            8.60        3.58
samples over the limit              1 of 10     0 of 10
============================ ====== =========== =======

5. Miller divider
-----------------

The divider's mixer and cross-pair tails take a supply-ratio current made in the block (0.55 vdd across an rppd). Its cross pair is biased from a replica at its own density, the RF-pair replica xmrd runs at the RF pair's density, a 0.25 pF capacitor from gf to nx splits the bias loop's two poles, and a CML gain stage closes the loop. The bench measures the oscillator's top and bottom in its own run, and drives the divider at the smaller of the two amplitudes. The table below gives its rows, with the oscillator's top from the same run (divider_high less divider_margin).

======================== ====== ======= ====== ====== ======
Row                      Limit  ss_cold ff_hot ss_bcs ff_wcs
======================== ====== ======= ====== ====== ======
divider_low (GHz)        ≤ 6.5  4.246   6.270  5.941  4.848
divider_high (GHz)       ≥ 8.4  9.879   10.973 11.0   10.945
divider_margin (GHz)     ≥ 0    0.798   2.391  1.937  2.420
divider_headroom (mV)    ≥ 100  115.2   182.0  148.2  180.1
oscillator top (GHz)            9.081   8.582  9.063  8.525
drive (V peak)                  0.384   0.474  0.455  0.417
divider power (mW)              6.59    8.24   7.45   8.77
======================== ====== ======= ====== ====== ======

A figure of 11.0 GHz is the upper bound of the bench's edge search. The least margin is at ss_cold, where the divider's top falls with the cold slow devices. The stretch limit of divider_high (9.0 GHz) is met at every crossing. The stretch limit of divider_low (6.0 GHz) is met except at ff_hot, where the divider starts at 6.270 GHz.

These are schematic figures without wire. The same schematic with the wire and plate estimates that it carried before the block was drawn reached 9.469 GHz at ss_cold (divider bench, commit abe3ab2). The drawn block's extracted netlist divides only to 6.50 GHz at the locked ss corner (doc/failures.rst, section 20), so the margins above are not those of the drawn block.

6. Oscillator
-------------

The table below gives the vco bench's rows, with the gain at vmid in the band nearest 8.0 GHz and the least tank amplitude.

=================== ======== ============ ====== ====== ======
Row                 Limit    ss_cold      ff_hot ss_bcs ff_wcs
=================== ======== ============ ====== ====== ======
vco_low (GHz)       ≤ 7.8    7.568        7.425  7.756  7.220
vco_high (GHz)      ≥ 8.2    9.082        8.586  9.063  8.521
vco_overlap (band)  ≥ 0.3333 0.460        0.562  0.534  0.492
vco_gain_spread (%) ≤ 15     18.80 miss   1.85   8.63   13.54
outbuf_swing (V)    ≥ 0.5    0.675        1.031  0.861  0.855
gain (MHz/V)                 708          693    657    725
band of the gain             2            4      1      5
amplitude (V)                0.770        0.939  0.913  0.840
=================== ======== ============ ====== ====== ======

vco_gain_spread is the largest departure of a band's gain from its mean over vmid ±0.2 V. The table below gives it for each band.

==== ======== ======= ====== ======
Band ss_cold  ff_hot  ss_bcs ff_wcs
==== ======== ======= ====== ======
0    18.80    0.12    8.63   13.54
1    17.97    0.12    8.60   12.40
2    17.07    0.40    8.49   10.84
3    16.41    0.63    8.52   9.93
4    15.59    1.01    8.46   8.12
5    15.05    1.32    8.30   7.13
6    14.45    1.61    8.37   5.88
7    13.97    1.85    8.23   4.76
==== ======== ======= ====== ======

7. Start-up
-----------

The table below gives the startup bench's rows, with the later of the bias line and the pump reference to 90%, the final feedback period and the time at which the run stopped. startup_divides counts the tank's cycles in each of the last eight feedback periods, so a free-running CML divider cannot pass it.

========================= ============ ======= ====== ====== ======
Row                       Limit        ss_cold ff_hot ss_bcs ff_wcs
========================= ============ ======= ====== ====== ======
startup_time (ns)         ≤ 100        78.86   40.95  51.59  55.83
startup_divides           31.9 to 32.1 32.000  32.000 32.000 32.000
bias and reference (ns)                54.46   26.98  31.96  29.79
feedback period (ns)                   3.839   4.017  3.822  4.041
run stopped at (ns)                    120     85     95     100
========================= ============ ======= ====== ====== ======

The start-up is slowest at ss_cold, where the bias line and the pump reference reach 90% only 54.46 ns after enable.

8. Misses
---------

Two rows miss at the crossings, both at ss_cold. Neither is a row of CI, so each is listed on signoff/pending until it is mended. Every other row holds at every crossing.

1. **Static phase error at ss_cold.** Sample 1 of the ten mismatch samples reads 21.82 ps against 20 ps, and sample 10 reads 19.61 ps. The PFD's reset overlap is longest at ss_cold (0.284 ns), and the pump current least (43.4 µA), so a given up and down mismatch becomes the largest phase error there.

2. **Oscillator gain spread at ss_cold.** The gain of band 0 departs 18.80% from its mean over vmid ±0.2 V, against 15%, and bands 0 to 5 all exceed 15%. The band ends, overlap and output swing hold.

The divider's low end at ff_hot (6.270 GHz) misses only the 6.0 GHz stretch limit, and is not a miss of the row.
