Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and worked from the specification and the plan alone. A second review of the plan worked five further cases, and a third reviewed the change made for the oscillator's drift. The tables below keep every finding with its failing case, its severity, the fix or the reason for none, and the test or run that covers it. A finding whose part is not built yet says so.

1. First review
---------------

==== ===================================================== ================ ============================================= ===========================================================
Case Failing case                                          Severity         Fix                                           Test or run
==== ===================================================== ================ ============================================= ===========================================================
R1   A PFD of kit flip-flops overlaps 0.41 ns at tt and up misses           Transistor PFD with the overlap held to 0.15  pfdcp bench prints pfdcp.overlap_ns and the up and down
     to 0.75 ns at ss, so a 6% pump mismatch gives 25 to   phase_offset     to 0.3 ns, pump mismatch 2% systematic by a   currents at 5 control voltages; phase_offset runs 10
     42 ps of static phase error.                                           replica servo plus 1.5% random (3σ).          samples at every corner.
R2   loop.locked judged the absolute phase error against   blocks the lock  Settling is judged about the run's own mean   loop bench prints loop.settle_mean_ps, _deviation_ps and
     20 ps, so a locked loop with a legal offset failed.   rows             (10 ps over the last 1 µs, halves within 2    _drift_ps; tests/test_loop.py settles a 30 ps offset and
                                                                            ps, vctrl inside the window).                 refuses a ringing and a drifting waveform.
R3   A 140 MHz step against a 250 MHz band leaves 23 to    misses           Step about 130 MHz, varactor span about 300   vco bench prints every band's ends, vco.overlap_min and
     32% overlap at ss and lock points outside the window. vco_overlap, can MHz, gain within ±15% over vmid ±0.2 V, ties  vco.gain_spread_pct at every corner; the logic bench's
                                                           block lock       keep the lower band.                          cases band_edge_high, band_edge_low and overlap_tie check
                                                                                                                          the choice and the lock point.
R4   The planned 2.0 MHz was the open-loop crossover; the  misses bandwidth Loop of 50 µA, 8.1 kΩ, 60 pF, 4.3 pF at 670   model bench prints model.bandwidth_mhz (-3 dB) and
     closed-loop -3 dB bandwidth was 3.1 MHz.                               MHz/V, -3 dB at 1.95 MHz, PM 61°.             model.crossover_mhz at every corner (rows bandwidth,
                                                                                                                          phase_margin); tests/test_loopeq.py checks the plan's case
                                                                                                                          against a hand calculation.
R5   The transistor run could not see a broken divider,    a broken chain   Count oscillator cycles between feedback      loop bench prints loop.cycles_min and loop.cycles_max; the
     and three dividers had no bench.                      passes every row edges after the second, .ic on every divider  planted fault tests/faults/divider_tap_polarity.patch
                                                                            state; a chain bench.                         (feedback divide-by-4 dividing by 2) must fail
                                                                                                                          lock_typical; chain bench rows chain_low, chain_high.
R6   A Miller divider that stops at 8.4 GHz lets the       blocks lock at a The Miller divider divides up to the          divider bench prints divider.margin_ghz against the
     search walk to the top band at the fast crossings.    crossing         oscillator's top at the same corner.          oscillator's top band measured in the same run (row
                                                                                                                          divider_margin); the divider bench at ss devices with bcs
                                                                                                                          passives (doc/crossings.rst) divides only to 8.07 GHz,
                                                                                                                          below the oscillator's 9.07 GHz top, so the case holds
                                                                                                                          there and stands on signoff/pending
                                                                                                                          (crossing_divider_ss_bcs).
R7   The model agreement figure could not fail and shared  20% agreement    Largest relative difference of three terms,   loop bench prints the three terms and loop.model_error_pct
     the model's oscillator.                               not enforced     the oscillator fitted in 10 mV steps.         (row model_agreement); tests/test_loop.py reads at least
                                                                                                                          20% for a model of 0.8 times the gain and 54% for half C1.
R8   CML stacks on a constant-gm tail had about 20 mV      divider_high at  At least 100 mV across every tail device at   divider and chain benches print the tail headroom (rows
     spare at ss.                                          risk             ss, with I·R_L at its ss value.               divider_headroom, chain_headroom).
==== ===================================================== ================ ============================================= ===========================================================

2. Second review
----------------

The second review worked five cases by reading the plan and the specification. Each was then run where a part exists.

==== ===================================================== ================ ============================================= ===========================================================
Case Failing case                                          Severity         Fix                                           Test or run
==== ===================================================== ================ ============================================= ===========================================================
S1   The first band trial could start before the bias and  spoils the band  Fixed. The sequencer waits 500 cycles of      startup bench (rows startup_time and startup_divides); make
     oscillator are up, and no run started the transistors choice, sets     cfg_clk (4 µs) after en before the first      startup-settling at tt, ss and ff (doc/startup.rst); the
     from off.                                             cal_fail         trial, past the start-up bench's worst 80 ns  logic bench's locking cases run through the wait.
                                                                            to 1% of the period and the settling run's
                                                                            worst 0.205 µs to a tenth of a count (ss).
S2   The window leaves about 45 mV for drift after the     lock lost over   Still open. See T1.                           drift bench (rows drift_low and drift_high), listed in
     band is chosen, so a calibrated band can leave it as  temperature                                                    signoff/pending with their figures.
     the chip warms.
S3   Band 0 is never counted, so a chip whose right band   cal_fail on a    Fixed. When all three trials read high, band  logic bench case band_zero (trials on bands 4, 2, 1 and 0,
     is 0 is judged on a cleared store.                    good chip        0 is counted in a fourth trial before the     band 0 chosen and locked).
                                                                            choice.
S4   The model agreement figure misses a factor of two in  a wrong model    Fixed. The first term is the undershoot after tests/test_loop.py (half C1 reads 54%); loop bench prints
     C1, since the peak error after a step is the step     passes the 20%   the step about the pre-step mean.             loop.model_error_undershoot_pct.
     itself.                                               row
S5   The divider range rows can pass on the schematic      divider_high on  Not built yet. A configuration of kind analog The layout is not drawn yet (pending items layout and
     while the extracted divider misses.                   the wrong        for the Miller divider holds DRC, LVS and     miller). Until then divider_low and divider_high are judged
                                                           netlist          both range rows on the extracted netlist,     on the schematic, and every figure says so.
                                                                            which then goes into the loop.
==== ===================================================== ================ ============================================= ===========================================================

3. Review of the drift change
-----------------------------

The first transistor loop showed that a calibrated band needs 0.20 V to 1.07 V of vctrl over temperature and supply. The plan's first answer, an analog tracking integrator, was reviewed with the measured figures, and the plan was changed to cut the drift at its source first and to build a digital tracking path only if the drift rows still fail.

==== ===================================================== ================ ============================================= ===========================================================
Case Failing case                                          Severity         Fix                                           Test or run
==== ===================================================== ================ ============================================= ===========================================================
T1   A band calibrated at -40 °C and 1.14 V and run at 125 lock lost over   Cut the drift at its source first. Eight      drift bench at every corner (rows drift_low and drift_high,
     °C and 1.26 V needs 175 to 240 MHz at tt, about 520   temperature at   recorded attempts (doc/failures.rst, section  pending with their figures).
     MHz at ss with the residual and 25%, against a ±300   ss               12) cut the temperature term to at most 0.15
     MHz tracker.                                                           MHz/°C, but the supply term stays near 1 V/V
                                                                            against the 0.5 V/V that the window leaves
                                                                            beside the search residual, so the rows still
                                                                            fail. Those attempts are not in this release.
T2   A tracking varactor pulls the top band below 8.2 GHz. vco_high fails   No tracking path is built in this release.    None yet. With a tracking path, the vco bench would run the
                                                           at ff and tt                                                   end bands at both DAC ends.
T3   A 10 kHz tracking loop leaves about 50 ps of phase    static phase     The tracking path, if built, steps one DAC    None yet; the model figures of one DAC step come with the
     offset after every lock.                              error above 20   code per 4.1 µs window with RC smoothing.     tracking path.
                                                           ps for 40 µs
T4   A thin-oxide MOS integrating capacitor leaks far more lock not held    The tracking path, if built, is digital, so   None yet; the DAC bench at ss comes with the tracking path.
     than gm can hold at 125 °C.                           when hot         leakage does not move its balance point.
T5   No run closes the tracking loop on transistors, so a  the change is    Comparator and DAC benches, logic bench       None yet; they come with the tracking path.
     reversed tracker passes every row.                    never verified   cases, a model drift ramp with the logic
                                                                            acting and a planted fault with swapped
                                                                            comparator outputs, where the tracking path
                                                                            is built.
==== ===================================================== ================ ============================================= ===========================================================

4. Later findings
-----------------

Three findings came from runs of the built design rather than from a review of the plan.

==== ===================================================== ================ ============================================= ===========================================================
Case Failing case                                          Severity         Fix                                           Test or run
==== ===================================================== ================ ============================================= ===========================================================
L1   The settling run settled to -27.1 ps at ss and -12.9  hides a static   fb now reaches the PFD through a copy of      project row settle_offset (loop.settle_mean_ps within ±20
     ps at tt with no mismatch, against 18.5 ps and 13.7   offset the PFD   cmosdiv4's own output stage, and that stage   ps at every corner).
     ps worst with mismatch in the pfdcp bench, because    reads on a slow  became a four-stage taper (51 ps edge), which
     its fb edge came from a Verilog-A source behind 200   edge             cut the zero-charge skew at ss from -19.8 ps
     Ω, slower than the divider's own edge.                                 to -7.0 ps.
L2   The first landing took 27.5 minutes on an idle        CI over 30       The loop bench runs its ten transistor cycles README table of CPU minutes per bench and corner, with the
     machine and about 46 minutes on a loaded one, and the minutes          beside the settling run, which ends 0.5 µs    time of the whole clean-clone run.
     fault aimed at the loop bench ran its whole length                     after a step at 3.0 µs, and stops both when
     after the spec check. The model, logic and step                        the cycles fail. The model's start-up run
     comparison add more, and a later run took 48.7                         goes beside its other block runs, and its
     minutes.                                                               cold start is the first lock of the runaway
                                                                            run. The start-up bench's noise sources are
                                                                            behavioural, with KLU.
L3   At ff the model's undershoot after the 200 ps step is model bandwidth  Not mended in this release. A buffered reset  loop bench (row model_agreement, pending); pending item
     39.8 ps against 29.8 ps on transistors. The PFD's     low by about 30% gate makes the charge follow the skew but     pfd_linearity; doc/failures.rst section 14.
     reset gate adds about 1 fC near zero skew, so the     at ff            shows the pump's offset charge (24.4 ps
     pump's gain at small errors is 1.2 to 1.3 times the                    static phase error at ss), and it leaves the
     static current that the loop equations take.                           model's undershoot unchanged.
==== ===================================================== ================ ============================================= ===========================================================
