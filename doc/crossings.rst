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

The Miller divider is the extracted netlist of the drawing of commit d8dc586 in the divider and startup benches. In the chain, pfdcp and vco benches, which use it only as a load on the tank, it is its schematic carrying the extracted capacitance of each of its nets (paprika/tankload.py). Every other block is its schematic with its estimated wire loads.

The tables hold runs of commits 311e7fb and 2358d2d, but for the oscillator's tables of section 6 and the ss_bcs column of section 5, which are runs of commit 2ec3712 (a trailing + marks a working tree with uncommitted document edits). The circuits and benches are the same in both, and 2358d2d changed only documents, the loop bench and the edge-noise measurement. The runs were made as two processes side by side, ``python3 design/crossings.py run --crossing ss_cold,ff_hot`` and ``python3 design/crossings.py run --crossing ss_bcs,ff_wcs``, while other simulations shared the machine, so their CPU minutes, given below and counting signoff and every process it started, run high.

======= ======= ====== ====== ======
Bench   ss_cold ff_hot ss_bcs ff_wcs
======= ======= ====== ====== ======
chain   1.3     1.1    1.1    1.1
pfdcp   1.4     1.3    1.3    1.3
divider 17.4    21.3   16.9   21.8
vco     3.8     4.0    3.8    4.0
startup 4.9     3.7    4.4    4.5
======= ======= ====== ====== ======

Every run completed. signoff exits with 1 on the vco runs at ss_cold and ff_wcs because vco_gain_spread misses there. The divider runs cost the most, because the extracted cell takes about 1.5 times the schematic's time and the project rows at 125 °C and 1.14 V pin the divider bench to that point as well, which signoff runs with the crossing's devices and passives. design/crossings.py leaves those rows out of its tables, as they do not read the crossing itself.

3. Divider chain
----------------

The CML, TSPC and CMOS dividers divide by 16 at every crossing. The table below gives the chain bench's rows.

=================== ====== ======= ====== ====== ======
Row                 Limit  ss_cold ff_hot ss_bcs ff_wcs
=================== ====== ======= ====== ====== ======
chain_low           ≥ 1    1       1      1      1
chain_high          ≥ 1    1       1      1      1
chain_headroom (mV) ≥ 100  195.5   166.8  144.1  338.8
=================== ====== ======= ====== ====== ======

4. PFD and charge pump
----------------------

The table below gives the pfdcp bench's rows, with the up current at vmid and the reset overlap for reference. The pump current follows its rppd reference and the supply, so it reads lowest at ss_cold.

================================== ====== ======= ====== ====== ======
Row                                Limit  ss_cold ff_hot ss_bcs ff_wcs
================================== ====== ======= ====== ====== ======
spur (dBc)                         ≤ -42  -96.0   -90.3  -92.6  -91.4
phase_offset, no mismatch (ps)     ≤ 20   7.42    3.65   5.31   8.21
up current at vmid (µA)                   43.4    55.4   52.1   52.9
reset overlap (ns)                        0.284   0.189  0.249  0.192
================================== ====== ======= ====== ====== ======

The static phase error with mismatch was run at the two crossings with the largest unsampled error, with the ten fixed-seed samples of the row, on commit 134e04e. The PFD and pump have not changed since, and the unsampled figures above read the same as then, so the samples were not run again. Each crossing was run with the command below, the two side by side on one core each, and each run took 3.3 CPU minutes.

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

The divider is the drawn cell, laid out as a compact core mirrored about its quad (doc/layout.rst). Its mixer and cross-pair tails take a supply-ratio current made in the block, its gain stage and two-stage limiter the constant-gm line, and the gain pair's gates a replica of their own. The bench measures the oscillator's top and bottom in its own run, and drives the divider at the smaller of the two amplitudes. The table below gives its rows on the extracted netlist, with the oscillator's top from the same run (divider_high less divider_margin). The ss_bcs column is a run of commit 2ec3712, with the 26 fF trim and the top level's tank wire in the oscillator's deck (``signoff sim design/crossings.toml divider --corner ss_bcs``), and the other columns are runs of the 44 fF trim without that wire, whose oscillator tops sat lower (8.784 GHz at ss_bcs against 8.952 GHz now).

======================== ====== ======= ====== ====== ======
Row                      Limit  ss_cold ff_hot ss_bcs ff_wcs
======================== ====== ======= ====== ====== ======
divider_low (GHz)        ≤ 6.5  4.0     5.340  5.012  4.082
divider_high (GHz)       ≥ 8.4  10.152  9.523  9.277  11.0
divider_margin (GHz)     ≥ 0    1.378   1.171  0.325  2.720
divider_headroom (mV)    ≥ 100  142.0   151.6  135.9  190.0
oscillator top (GHz)            8.774   8.352  8.952  8.280
drive (V peak)                  0.372   0.465  0.454  0.412
divider power (mW)              8.01    10.14  9.14   10.51
======================== ====== ======= ====== ====== ======

4.0 GHz and 11.0 GHz are the bounds of the bench's edge search. The least margin of the crossings is at ss_bcs, where the bcs capacitors shrink the tank against a slow divider, and at the locked ss corner the margin is 0.296 GHz (commit 2ec3712). The stretch limit of divider_high (9.0 GHz) is met at every crossing, and the stretch limit of divider_low (6.0 GHz) as well. The one-row drawing's extracted netlist divided only to 6.50 GHz at the locked ss corner (doc/failures.rst, section 20), and the schematic without wire loads, run here on commit 134e04e, reached 9.879 GHz at ss_cold.

6. Oscillator
-------------

The table below gives the vco bench's rows, with the gain at vmid in the band nearest 8.0 GHz and the least tank amplitude, on commit 2ec3712 with the 26 fF trim (``signoff sim design/crossings.toml vco --corner ss_cold,ff_wcs,ss_bcs,ff_hot``). The deck carries the top level's tank wire, and vco_high is the top of band 7 read 80 ns after the kick, where the varactor's gate line has settled. The row vco_high_hot pins the bench to 125 °C and 1.26 V, so each crossing also ran there. Only ff_wcs at 125 °C and 1.26 V reaches a case that the locked corners and the crossings above do not, fast devices with wcs passives, heat and a high supply, and it has a column of its own.

=================== ======== ============ ====== ====== ====== ===================
Row                 Limit    ss_cold      ff_hot ss_bcs ff_wcs ff_wcs, 125 °C, 1.26 V
=================== ======== ============ ====== ====== ====== ===================
vco_low (GHz)       ≤ 7.8    7.502        7.357  7.679  7.169  7.082
vco_high (GHz)      ≥ 8.2    8.956        8.469  8.913  8.452  8.280
vco_overlap (band)  ≥ 0.3333 0.462        0.562  0.536  0.493  0.405
vco_gain_spread (%) ≤ 15     19.11 miss   1.51   8.44   14.70  19.97 miss
outbuf_swing (V)    ≥ 0.5    0.677        1.033  0.865  0.857  1.181
top settling (MHz)           13.4         13.3   26.6   -16.4  -2.3
gain (MHz/V)                 691          699    640    706    626
band of the gain             2            5      1      5      6
amplitude (V)                0.763        0.936  0.908  0.833  0.926
=================== ======== ============ ====== ====== ====== ===================

The top settling is the short reading of band 7 at 0.80 V less the settled one. vco_gain_spread is the largest departure of a band's gain from its mean over vmid ±0.2 V. The table below gives it for each band.

==== ======== ======= ====== ====== ===================
Band ss_cold  ff_hot  ss_bcs ff_wcs ff_wcs, 125 °C, 1.26 V
==== ======== ======= ====== ====== ===================
0    19.11    0.54    8.39   14.70  19.97
1    18.21    0.31    8.39   13.57  18.88
2    17.28    0.08    8.44   11.86  17.68
3    16.58    0.28    8.35   10.88  16.35
4    15.70    0.70    8.37   9.19   14.93
5    15.13    0.87    8.32   7.95   13.89
6    14.51    1.20    8.24   6.69   12.48
7    14.06    1.51    8.22   5.56   11.49
==== ======== ======= ====== ====== ===================

Against the 44 fF trim on the same deck (commit bfd4cce, ``signoff sim design/crossings.toml vco --corner ff_wcs``), band 0's spread read 15.92% at ff_wcs and 20.72% at ff_wcs with 125 °C and 1.26 V, and vco_high 8.235 GHz and 8.068 GHz. The smaller trim leaves the varactor a larger share of the tank, so the spread falls in every band. The top clears 8.2 GHz by 0.080 GHz at ff_wcs with 125 °C and 1.26 V, and the bottom at ss_bcs stays 0.121 GHz under 7.8 GHz.

7. Start-up
-----------

The table below gives the startup bench's rows, with the later of the bias line and the pump reference to 90%, the final feedback period and the time at which the run stopped. startup_divides counts the tank's cycles in each of the last eight feedback periods, so a free-running CML divider cannot pass it. The Miller divider starts from enable with no kick.

========================= ============ ======= ====== ====== ======
Row                       Limit        ss_cold ff_hot ss_bcs ff_wcs
========================= ============ ======= ====== ====== ======
startup_time (ns)         ≤ 100        76.59   40.02  56.93  61.33
startup_divides           31.9 to 32.1 32.000  32.000 32.000 32.000
bias and reference (ns)                54.47   26.95  31.99  29.78
feedback period (ns)                   3.951   4.114  3.928  4.146
run stopped at (ns)                    120     85     100    105
========================= ============ ======= ====== ====== ======

The start-up is slowest at ss_cold, where the bias line and the pump reference reach 90% only 54.47 ns after enable.

8. Misses
---------

Three figures miss at the crossings. None is a row of CI, so each is listed on signoff/pending until it is mended. Every other row holds at every crossing.

1. **Static phase error at ss_cold.** Sample 1 of the ten mismatch samples reads 21.82 ps against 20 ps, and sample 10 reads 19.61 ps (commit 134e04e). The PFD's reset overlap is longest at ss_cold (0.284 ns), and the pump current least (43.4 µA), so a given up and down mismatch becomes the largest phase error there.

2. **Oscillator gain spread at ss_cold.** The gain of band 0 departs 19.11% from its mean over vmid ±0.2 V, against 15%, and bands 0 to 5 all exceed 15%. The band ends, overlap and output swing hold.

3. **Oscillator gain spread at ff_wcs with 125 °C and 1.26 V.** The gain of band 0 departs 19.97% from its mean, against 15%, and bands 0 to 3 exceed 15%. At ff_wcs and -40 °C band 0 reads 14.70%, within the limit since the 26 fF trim.
