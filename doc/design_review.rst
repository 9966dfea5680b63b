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
     and three dividers had no bench.                      passes every     edges after the second, .ic on every divider   planted fault tests/faults/tspc_divides_by_three.patch
                                                           row              state; a chain bench.                          must fail lock_typical; chain bench rows chain_low,
                                                                                                                           chain_high.
R6   A Miller divider that stops at 8.4 GHz lets the       blocks lock at   The Miller divider divides up to the           divider bench prints divider.margin_ghz against the
     search walk to the top band at the fast crossings.    a crossing       oscillator's top at the same corner.           oscillator's top band measured in the same run (row
                                                                                                                           divider_margin). The crossing runs are pending.
R7   The model agreement figure could not fail and shared  20% agreement    Largest relative difference of three terms,    The model is not built yet (pending).
     the model's oscillator.                               not enforced     the oscillator fitted in 10 mV steps.
R8   CML stacks on a constant-gm tail had about 20 mV      divider_high     At least 100 mV across every tail device at    divider and chain benches print the tail headroom
     spare at ss.                                          at risk          ss, with I·R_L at its ss value.                (rows divider_headroom, chain_headroom).
==== ===================================================== ================ ============================================= ===========================================================
