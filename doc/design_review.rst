Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and worked from the specification and the plan alone. A second review of the plan worked five further cases. The table below keeps every finding with its failing case, its severity, the fix or the reason for none, and the test or run that covers it. A finding whose part is not built yet says so.

1. First review
---------------

==== ===================================================== ================ ============================================= ===========================================================
Case Failing case                                          Severity         Fix                                           Test or run
==== ===================================================== ================ ============================================= ===========================================================
R1   A PFD of kit flip-flops overlaps 0.41 ns at tt and    misses           Transistor PFD with the overlap held to        pfdcp bench prints pfdcp.overlap_ns and the up and down
     up to 0.75 ns at ss, so a 6% pump mismatch gives      phase_offset     0.15 to 0.3 ns, pump mismatch 2% systematic    currents at 5 control voltages; phase_offset runs 10
     25 to 42 ps of static phase error.                                     by a replica servo plus 1.5% random (3σ).      samples at every corner.
R2   loop.locked judged the absolute phase error against   blocks the       Settling is judged about the run's own mean    loop bench prints loop.settle_mean_ps, _deviation_ps and
     20 ps, so a locked loop with a legal offset failed.   lock rows        (10 ps over the last 1 µs, halves within       _drift_ps; tests/test_loop.py settles a 30 ps offset and
                                                                            2 ps, vctrl inside the window).                refuses a ringing and a drifting waveform.
R3   A 140 MHz step against a 250 MHz band leaves 23 to    misses           Step about 130 MHz, varactor span about        vco bench prints every band's ends, vco.overlap_min and
     32% overlap at ss and lock points outside the         vco_overlap,     300 MHz, gain within ±15% over vmid ±0.2 V,    vco.gain_spread_pct at every corner. The logic bench's
     window.                                               can block lock   ties keep the lower band.                      edge and overlap cases are not built yet (pending).
R4   The planned 2.0 MHz was the open-loop crossover; the  misses           Loop of 50 µA, 8.1 kΩ, 60 pF, 4.3 pF at        The model is not built yet (pending); its bandwidth_mhz
     closed-loop -3 dB bandwidth was 3.1 MHz.              bandwidth        670 MHz/V, -3 dB at 1.95 MHz, PM 61°.          and crossover_mhz and their unit test come with it.
R5   The transistor run could not see a broken divider,    a broken chain   Count oscillator cycles between feedback       loop bench prints loop.cycles_min and loop.cycles_max; the
     and three dividers had no bench.                      passes every     edges after the second, .ic on every divider   planted fault tests/faults/divider_tap_polarity.patch
                                                           row              state; a chain bench.                          (feedback divide-by-4 dividing by 2) must fail
                                                                                                                           lock_typical; chain bench rows chain_low, chain_high.
R6   A Miller divider that stops at 8.4 GHz lets the       blocks lock at   The Miller divider divides up to the           divider bench prints divider.margin_ghz against the
     search walk to the top band at the fast crossings.    a crossing       oscillator's top at the same corner.           oscillator's top band measured in the same run (row
                                                                                                                           divider_margin). The crossing runs are pending.
R7   The model agreement figure could not fail and shared  20% agreement    Largest relative difference of three terms,    The model is not built yet (pending).
     the model's oscillator.                               not enforced     the oscillator fitted in 10 mV steps.
R8   CML stacks on a constant-gm tail had about 20 mV      divider_high     At least 100 mV across every tail device at    divider and chain benches print the tail headroom
     spare at ss.                                          at risk          ss, with I·R_L at its ss value.                (rows divider_headroom, chain_headroom).
==== ===================================================== ================ ============================================= ===========================================================

2. Second review
----------------

The second review worked five cases by reading the plan and the specification. Each was then run where a part exists. The table below gives each case, what was run and what stands.

==== ===================================================== ================ ============================================= ===========================================================
Case Failing case                                          Severity         Fix or state                                  Test or run
==== ===================================================== ================ ============================================= ===========================================================
S1   The first band trial could start before the bias and  spoils the band  Fixed in part. The start-up bench enables      startup bench (row startup_time, at most 100 ns against the
     oscillator are up, and no run started the             choice, sets     bias, oscillator and dividers from off with    sequencer's 128 ns wait) gives 61 ns at tt, 73 ns at ss
     transistors from off.                                 cal_fail         seeded noise and times the divided clock to    and 49 ns at ff (schematic). Still open: at tt the period
                                                                            within 1% of its final period. The sequencer   still creeps by 1.1% between 57 ns and 160 ns, more than
                                                                            must wait past the worst measured start-up;    the 0.4% of one count, so a run of microseconds with a
                                                                            that rule stands with the logic, which is      tolerance of a tenth of a count is needed (pending item
                                                                            not built yet.                                 startup_settling). Crossings not run yet.
S2   The window leaves about 45 mV for drift after the     lock lost over   Still open. The case holds and is worse than   drift bench (rows drift_low and drift_high): 0.20 V to
     band is chosen, so a calibrated band can leave it as  temperature      read: the oscillator falls about 95 ppm/°C     1.07 V are needed against 0.35 V to 0.80 V, missed at
     the chip warms.                                                        and its varactor bias follows vdd. A fix       every corner (schematic). Listed in signoff/pending.
                                                                            changes the plan and needs its own review.
S3   Band 0 is never counted, so a chip whose right band   cal_fail on a    Not built yet. Rule for the logic: when all    The logic and its bench are not built yet; the rule and the
     is 0 is judged on a cleared store.                    good chip        three trials read high, count band 0 in a      case are on the pending list under logic.
                                                                            fourth trial (4.2 µs) before choosing.
S4   The model agreement figure misses a factor of two in  a wrong model    Not built yet. Rule for the model: the first   The model comparison is not built yet; the rule stands in
     C1, since the peak error after a step is the step     passes the       term is the undershoot after the step about    the pending row of model_agreement.
     itself.                                               20% row          the pre-step mean, not the peak.
S5   The divider range rows can pass on the schematic      divider_high     Not built yet. A configuration of kind         The layout is not built yet; its rule stands in the pending
     while the extracted divider misses.                   on the wrong     analog for the Miller divider holds DRC, LVS   item layout. Until then divider_low and divider_high are
                                                           netlist          and both range rows on the extracted           judged on the schematic, and every figure says so.
                                                                            netlist, which then goes into the loop.
==== ===================================================== ================ ============================================= ===========================================================
