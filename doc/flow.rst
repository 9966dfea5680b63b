Logic flow
==========

The logic of rtl/ (top paprika_logic, default parameters) is synthesised, placed and routed by the stock OpenROAD flow scripts (ORFS) for ihp-sg13g2, with no change to the installed flow. flow/config.mk is the design configuration, flow/constraint.sdc the constraints, and flow/run.sh runs the flow and then times the routed result. The flow bench (benches/flow.py) runs that script and prints the figures of the rows flow_setup, flow_hold and flow_violations.

1. Constraints
--------------

The two clocks are asynchronous to each other. Only the registered Gray count (into gray_sync) and the divider reset (rstb into fb_reset_sync) cross between them, and each lands on a two-flop synchroniser, so the SDC puts the clocks in asynchronous groups. rst_n only clears reset_sync, which releases the cfg_clk domain on its own edge, so paths from rst_n are false. The table below gives the constraints.

=================== ================================= ======================================
Item                Value                             Applies to
=================== ================================= ======================================
cfg_clk             8.0 ns (125 MHz)                  port cfg_clk
fb_count            16.0 ns (62.5 MHz)                port fb_count
Clock uncertainty   0.20 ns setup, 0.05 ns hold       both clocks
Derate              0.95 early, 1.05 late             cell and net delays
Input delay         0.2 ns min, 2.0 ns max            reg_addr, reg_wdata, reg_we
Output delay        0.0 ns min, 2.0 ns max            every output
Driving cell        sg13g2_buf_4                      every input, clocks included
Load                10 fF                             every output
=================== ================================= ======================================

Port delays are given against cfg_clk. Once the clock tree is built, signoff's helper (/opt/signoff/sdc.tcl, at_mean_arrival) references them to the register whose clock arrival is nearest the mean, so the budgets follow the tree rather than the clock port.

2. Flow settings
----------------

Synthesis reads the SystemVerilog through read_slang, built into Yosys (SYNTH_HDL_FRONTEND = slang). The design counts 1854 cells and 28,942 µm² after synthesis, of which 253 are flip-flops. The settings that matter are given below.

======================== ================================ ==================================================================
Setting                  Value                            Reason
======================== ================================ ==================================================================
CORNERS                  slow fast                        The flow repairs both Liberty corners at once, not one
SLOW_LIB_FILES           sg13g2_stdcell_slow_1p08V_125C   Slow corner of the platform
FAST_LIB_FILES           sg13g2_stdcell_fast_1p32V_m40C   Fast corner of the platform
CORE_UTILIZATION         35%                              Core of 81,376 µm², die 322.6 µm square
PLACE_DENSITY            0.60                             Spreads the cells over the small core
HOLD_SLACK_MARGIN        0.05 ns                          Hold margin ahead of the derate and the extracted parasitics
CTS_CLUSTER_SIZE         8                                Liberty's fanout limit of 8 holds on the clock tree too
CTS_BUF_DISTANCE         100 µm                           Buffers the long wires from the root, which the fanout limit binds too
SKIP_CTS_REPAIR_TIMING   1                                Repair waits for the SDC on the built tree
POST_CTS_TCL             flow/post_cts.tcl                Reads the SDC again, repair_timing, detailed_placement
PRE_GLOBAL_ROUTE_TCL     flow/constraints.tcl             Reads the SDC again, because write_sdc drops the derates
MAKE_TRACKS              flow/tracks.tcl                  Tracks of 0.48 µm by 0.42 µm on Metal1 to Metal5, on the cells' grid
FASTROUTE_TCL            flow/fastroute.tcl               Layer adjustment of 0.3 on Metal2 to Metal5
FILL_CELLS               sg13g2_fill_1 sg13g2_fill_2      No decap cells
======================== ================================ ==================================================================

The SDC path is passed to the hooks as PAPRIKA_SDC, because SDC_FILE is unset in the later stages. The flow's ``make lvs`` fails as installed and is not run.

3. Timing and violations
------------------------

Slack is not taken from the flow's own final report, which loads both corners in one session and times without the derate. flow/run.sh instead opens one openroad session for each corner on 6_final.odb, reads that corner's Liberty alone, the flow's SPEF (6_final.spef) and flow/constraint.sdc with the tree marked as built, and reports the worst setup and hold slack with clocks propagated (flow/timing.tcl). The platform's extraction rules hold one typical model, so both corners read the same parasitics. Recovery and removal checks are reported with setup and hold. A session that prints any warning or error, check_setup's included, fails the bench.

The violations figure is the sum of the detailed router's violations after its last iteration (5_2_route.log, held against the count of entries in 5_route_drc.rpt) and the nets that check_antennas reports after routing. A missing or unreadable report or log line fails the bench, and is never read as zero.

The bench is run with the command below (``make flow``), which runs flow/run.sh with two threads in the bench's own folder, from empty.

::

    signoff sim signoff/paprika.toml flow --corner tt

4. Results
----------

The table below gives the figures of the run of commit 2e132cd with the command of section 3, on two cores of a shared machine.

=========================== ========= =========
Figure                      Slow      Fast
=========================== ========= =========
Worst setup slack (ns)      1.395     5.030
Worst hold slack (ns)       0.222     0.065
=========================== ========= =========

Across both corners the worst setup slack is 1.395 ns (row flow_setup) and the worst hold slack 0.065 ns (row flow_hold). The detailed router ended with no violation after five iterations, and no antenna violation was found, so flow_violations reads 0. The routed logic holds 1886 cells other than fill, on 31,077 µm² (38% of the core). The bench took 3.5 wall minutes and 5.8 CPU minutes, of which the detailed router took 2.4 wall minutes.

The worst setup path at the slow corner runs from the band search's stored counts to its fail flag (search.below[2] to search.fail, 6.8 ns of arrival). The worst hold path at the fast corner is within a synchroniser (gray_sync.first to gray_sync.synced).
