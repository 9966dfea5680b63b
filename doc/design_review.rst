Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and worked from the specification and the plan alone. A second review of the plan worked five further cases, a third reviewed the change made for the oscillator's drift, and two more reviewed shorter settling runs for the loop bench. A review of the landed logic and model found the faults of section 6, and the loop change and the Miller divider's rework that mend two of them were reviewed in turn (sections 7 and 8). The redrawn divider and the oscillator's cut from the supply were reviewed last (sections 9 and 10), and a case found later in a bench is kept in section 11. The tables below keep every finding with its failing case, its severity, the fix or the reason for none, and the test or run that covers it. A finding whose part is not built yet says so.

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
S5   The divider range rows can pass on the schematic      divider_high on  Covered. signoff/miller.toml holds DRC, LVS   signoff/miller.toml: drc, lvs and the divider bench on the
     while the extracted divider misses.                   the wrong        and both range rows on the extracted netlist. extracted netlist at every corner (rows divider_low and
                                                           netlist          The extracted divider misses divider_high at  divider_high); divider_high and miller_in_loop stand on
                                                                            ss (6.50 GHz against 8.4 GHz), so the loop    signoff/pending.
                                                                            still runs the schematic.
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
L2   The first landing took 27.5 minutes on an idle        CI over 30       Not met. The loop bench runs its ten          README table of CPU minutes per bench and corner, with the
     machine and about 46 minutes on a loaded one, and the minutes          transistor cycles beside the settling run,    time of the whole clean-clone run; doc/failures.rst section
     fault aimed at the loop bench ran its whole length                     and a chain that gives too many feedback      18; the shorter settling runs of section 5.
     after the spec check. The model, logic and step                        edges in its open run skips the closed run.
     comparison add more, and a later run took 48.7                         The model's start-up run goes beside its
     minutes.                                                               other block runs. The vco bench runs each
                                                                            band's points in one ngspice run of 2.5 ns,
                                                                            the drift runs are 2.5 ns long, the pfdcp
                                                                            bench reads one cycle at each skew, the
                                                                            start-up bench ends at 150 ns, and the tests
                                                                            run beside the sign-off run. The run of
                                                                            bdb2a03 took 38.2 minutes, because the
                                                                            settling run takes 17 to 18 CPU minutes a
                                                                            corner and starts about 7 minutes in.
L3   At ff the model's undershoot after the 200 ps step is model bandwidth  Mended in the model. The model pump adds the  loop bench row model_agreement (3.9%, 1.5% and 6.5% at tt,
     39.8 ps against 29.8 ps on transistors. The PFD's     low by about 30% fitted charge qx tanh(w/sx) to each lone      ss and ff in the clean-clone run of bf56bd3); model bench
     reset gate adds about 1 fC near zero skew, so the     at ff            pulse, and the loop filter is sized for the   rows bandwidth and phase_margin; doc/failures.rst section
     pump's gain at small errors is 1.2 to 1.4 times the                    pump gain at zero skew, so the bandwidth is   14.
     static current that the loop equations take.                           1.85 MHz to 2.14 MHz. A buffered reset gate
                                                                            that makes the charge follow the skew raised
                                                                            the static phase error at ss to 24.4 ps and
                                                                            is not used.
==== ===================================================== ================ ============================================= ===========================================================

5. Reviews of a shorter settling run
------------------------------------

The settling run of the loop bench costs about 290 CPU seconds for each microsecond at every corner and sets the length of the spec check. Two shorter runs were reviewed against the specification, each by a reviewer who read only the specification and the change. The first (P) started from a 200 ps preset, judged the last 0.5 µs before a step at 2.0 µs and ended at 2.5 µs. The second (Q) kept the 1 ns preset, judged the last 0.5 µs before a step at 2.5 µs with the halves within 1 ps, and ended at 3.0 µs. Neither was adopted, because each loses a case that the judged microsecond holds and neither brings the whole run within 30 minutes.

==== ===================================================== ================ ============================================= ===========================================================
Case Failing case                                          Severity         Fix                                           Test or run
==== ===================================================== ================ ============================================= ===========================================================
P1   With the 200 ps preset the halves of a 0.5 µs window  lock rows fail   Not adopted. The settling run keeps its 1 ns  Settling runs at tt, ss and ff with the 200 ps preset and
     read 0.78 ps at ss against a 1 ps bound, and a linear on ordinary      preset, its judged microsecond and its step   the step at 2.0 µs, run by hand from the decks of the run
     model with C1 10% larger reads about 1.01 ps, where   design spread    at 3.0 µs.                                    of ddca0d5.
     the old judgement reads 0.52 ps against 2 ps.
P2   The mean over the shorter window carries part of the  settle_offset    Not adopted, as P1.                           The same runs; loop bench at ss with the changed code,
     settling tail. At ss it read -17.39 ps against -16.01 margin falls                                                   settle_offset -17.39 ps and model_agreement 10.4%.
     ps.                                                   from 4.0 ps to
                                                           2.6 ps
P3   At ss the error moved about 1 ps away from its mean   a wander or a    Not adopted, as P1. No stepped edge falls     benches/loop.py refuses a step time that falls while the
     in the last 0.2 µs before the step, which the new     step leaking     before the step in either timeline, since the reference is high.
     judgement passed.                                     into the window  step falls while both sources are low.
                                                           passes
P4   A 200 ps preset drives the pump at 8% to 10% duty in  a slip that only Not adopted. The 1 ns preset stays, so the    loop bench settling run (rows lock and lock_typical).
     its first cycles against 27% to 30% with 1 ns, and no long pulses show settling run keeps the only large-signal case
     other run on transistors shows long pump pulses.      is missed        on the transistor pump.
P5   Ringing: a 40° phase margin loop fails the new        none for the     None.                                         None. The model's phase margin row judges the loop's
     judgement and passes the old, and a sustained ring    change; the old                                                damping.
     under 10 ps passes both.                              blind spot stays
P6   The change gave no model_agreement figure.            the margin of    Not adopted.                                  Loop bench at ss with the changed code read 10.4% against
                                                           the 20% row is                                                 8.9%.
                                                           unknown
P7   The CPU saving follows from 290 CPU s a microsecond:  none             Not adopted, since it leaves the spec check   README table of CPU minutes.
     1015 s a corner now, 725 s after the change.                           at 22 to 25 minutes, over the time with the
                                                                            fault run.
==== ===================================================== ================ ============================================= ===========================================================

==== ===================================================== ================ ============================================= ===========================================================
Case Failing case                                          Severity         Fix                                           Test or run
==== ===================================================== ================ ============================================= ===========================================================
Q1   With the 1 ns preset kept, a 0.5 µs window with       lock rows fail   Not adopted. The judged microsecond and its 2 tests/test_loop.py (a straight drift of 5 ps/µs fails the
     halves within 1 ps admits at most 2.7 ps of the       on a loop that   ps bound stay.                                judged microsecond).
     loop's own tail (τ = 0.34 µs) at 2.0 µs, against 5.0  meets the
     ps for the judged microsecond. A loop with C1 10%     bandwidth row
     larger reads 1.24 to 1.39 ps and fails at every
     corner, where the old judgement passes it.
Q2   A loop at 40% of the planned pump and oscillator gain a low loop gain  Not adopted. The remaining blind spot of the  None on transistors. The model's bandwidth row (1.4 MHz to
     rings with a 2.9 µs period. On the 0.5 µs window it   passes the lock  judged microsecond is left open.              2.6 MHz at every corner) judges the loop gain that the
     passes (halves 0.3 to 0.5 ps) while 15 ps from its    rows                                                           blocks measure.
     final value. The judged microsecond fails it, but
     with C1 also 10% larger it passes with 5.6 ps left at
     the step.
Q3   At 2.5 µs the tail still biases the pre-step mean by  model_agreement  Not adopted, as Q1.                           loop bench (row model_agreement).
     about -1.1 ps and the undershoot by ±2.7% to ±3.0%,   margin spent
     against ±0.6% at 3.0 µs.                              unseen
Q4   settle_offset moves 0.15 ps at ss on the shorter      none             None needed.                                  loop bench (row settle_offset).
     window.
Q5   Straight-line drift and ringing: both judgements      none             None needed.                                  tests/test_loop.py.
     accept 4 ps/µs, and loops of 1.5 to 4 times the gain
     read at most 0.82 ps deviation.
Q6   The saving is 145 CPU s a corner, about 2.8 minutes   none             Not adopted. The loop bench starts 5 to 7     README table of CPU minutes.
     of the loop bench's wall time, and leaves the spec                     minutes into the spec check, because signoff
     check at 24 to 27 minutes.                                             queues benches in the order of the locked
                                                                            rows.
Q7   A 0.5 µs window holds 62.5 reference cycles, so its   none for the     Not adopted. paprika/loop.py splits a         tests/test_loop.py reads the halves of a straight drift.
     halves are unequal.                                   change           window's samples at its middle time.
==== ===================================================== ================ ============================================= ===========================================================

6. Review of the logic and model
--------------------------------

A review of the landed logic and model found four faults behind met rows and three weaker points. Each was mended as below or is listed with its figure.

==== ===================================================== ================ ============================================= ===========================================================
Case Failing case                                          Severity         Fix                                           Test or run
==== ===================================================== ================ ============================================= ===========================================================
V1   At lock the transistor PFD and pump deliver about 1   bandwidth met on Fixed. The model bench fits the net charge of model bench rows bandwidth and phase_margin at every corner
     fC more than the static current, of the sign of the   a model that the the transistor PFD and pump at the lock point with the fitted slope; loop bench row model_agreement;
     skew, so the pump's gain at small errors is 1.2 to    transistors      (I s + qx tanh(s/sx), twelve skews) and the   tests/test_pfdcp.py reads a synthetic curve's slope within
     1.4 times its static current and the loop runs at an  contradict       model pump carries it, so the loop equations  1% and a doubled charge as 100 µA against 75 µA;
     estimated 2.75 MHz to 3.27 MHz, while the model took                   take the slope at zero skew (63.4 µA at tt,   phase_offset and spur in the pfdcp bench.
     the static current and read 2.15 MHz to 2.36 MHz. The                  54.4 µA at ss, 82.2 µA at ff in the clean-
     same charge was the model's 33.5% disagreement at ff.                  clone run of dfe18c4). The filter impedance
                                                                            is scaled by 1/1.4 (5.77 kΩ, 84 pF, 6.0 pF),
                                                                            which keeps the zero, the pole and the static
                                                                            phase error.
V2   At ff devices, 125 °C and 1.14 V the Miller divider   a legal chip     Fixed. The mixer and cross-pair tails take a  project rows divider_margin_hot and divider_headroom_hot
     divided at no frequency, because its constant-gm tail never locks      supply-ratio current made in the block, the   (divider bench at ff, 125 °C and 1.14 V); rows divider_low,
     rose with heat and put the quad in triode, and at ss                   RF pair and the cross pair are biased from    divider_high, divider_margin and divider_headroom at every
     devices with bcs passives it divided only from 7.06                    replicas on 0.2 V of rppd, and a CML gain     corner; the divider bench at the four crossings
     GHz to 8.07 GHz.                                                       stage takes the place of the source follower, (doc/crossings.rst, section 5).
                                                                            because two attempts with one follower
                                                                            stopped below the oscillator's top at ss
                                                                            devices with bcs passives (signoff/pending,
                                                                            miller_follower).
V3   Lock was declared within ±1 count and cleared only    a wrong          Fixed. Two consecutive windows outside the    logic bench cases two_counts_relock, two_counts_no_relock
     beyond ±2, so a loop held at 254 counts kept lock for frequency        tolerance, or one more than a count beyond    and lock_tolerance.
     ever, and the bench asserted that.                    reported as      it, clear lock and set the sticky flag, and
                                                           locked           auto_relock starts the search.
V4   Clearing manual band under a locked loop switched to  a register write Fixed. The sequencer applies every change of  logic bench cases manual_set_tracking,
     the search block's resting band with no search and    breaks a locked  manual band: setting it tracks on the         manual_clear_tracking, manual_set_searching,
     lock held, and setting it during a search counted the link             register's band with lock judged again, and   manual_set_clear_searching and manual_after_cal_fail, and
     manual band in every trial.                                            clearing it starts a search.                  bench-wide checks that the band never changes under lock
                                                                                                                          and a search counts only its own trials.
V5   At lock the count moves across 255 and 256, where     the loop's count Fixed. The whole count is copied when         logic bench case count_read (reads across windows of 255
     bits 9:8 change, so reading the low and high bytes    read wrong about reg_addr moves to 0x5, and both bytes are     and 256 in both orders).
     across a window's end returned 511 or 0.              half the time    read from the copy.
V6   A binary count in place of the Gray count passed      weak checks      Fixed. The bench checks one bit of change per logic bench case count_crossing (a binary count, tried on a
     every case, a status write of 0 was checked without                    fb_count edge, writes the 0, resets in trial  scratch copy, fails 59479 of 118990 edges); registers,
     being made, a reset labelled as mid-search fell in                     2 of the search, and times band_zero (25.31   reset_mid_search and band_zero; the planted fault
     the calibration-failed state, and band_zero did not                    µs).                                          logic_direct_sample fails 20 of 30 cases.
     check the 30 µs lock time.
V7   The spec check used about 220 CPU minutes, so no      the run time     The drift bench runs each temperature and     README table of CPU minutes per bench and corner, with the
     order of benches brought the whole run within 30      misses the aim   supply in one ngspice process (21% less CPU)  whole clean-clone run's time.
     minutes on 8 cores.                                                    and the start-up bench drops the count
                                                                            divider and stops once the Miller divider has
                                                                            regenerated and the last eight periods each
                                                                            hold 32 tank cycles (22% to 50% less). The
                                                                            loop bench's settling run grew by 0.5 µs. The
                                                                            clean-clone run of dfe18c4 took 18.6 minutes
                                                                            on an otherwise idle machine, so no ci_time
                                                                            row stands on signoff/pending. Runs on a
                                                                            loaded machine took up to 42.5 minutes.
==== ===================================================== ================ ============================================= ===========================================================

7. Review of the loop centred on its gain at lock
-------------------------------------------------

The plan with the filter scaled for the pump's gain at lock and the cp_gain register removed was reviewed against the specification alone. The review worked the loop in a cycle-by-cycle model with the fitted charge and in the loop equations, and found no fault in the phase margin (58.1° or more over the spread), the spur (3 dB better than before), the static phase error or the area. Removing cp_gain breaks no row, since no row may rely on a register away from its reset value.

==== ===================================================== ================ ============================================= ===========================================================
Case Failing case                                          Severity         Fix                                           Test or run
==== ===================================================== ================ ============================================= ===========================================================
D1   The extra charge does not follow the pump reference,  a row met with   Partly. The scale of 1/1.4 puts the corners   model bench row bandwidth at every corner, from the fitted
     so the gain at lock is 1.29 times the static current  thin margin over at 1.85 MHz to 2.14 MHz (clean-clone run of   slope and the oscillator gain at the corner's lock point.
     at ss and 1.44 times at ff. With the plan's spreads   a stacked spread dfe18c4), 0.46 MHz below the limit at ff. The
     stacked on the ff lock point (Kvco +15%, Icp·R +8%, R                  corners already carry the passives' spread,
     +10% and C -10%) the bandwidth reaches 2.84 MHz, and                   so R and C are not stacked again. A PFD whose
     no single filter scale brings the whole box inside                     charge follows the skew would narrow the
     1.4 MHz to 2.6 MHz.                                                    spread, but the one tried raised the static
                                                                            phase error at ss to 24.4 ps
                                                                            (doc/failures.rst section 14), so it is not
                                                                            in this release.
D2   With the slower loop the settling run's step at 3.0   lock rows fail   Fixed. The step is at 3.3 µs and the run ends loop bench rows lock and lock_typical (deviation over the
     µs leaves no margin at ss with wcs passives: a linear without margin   at 4.0 µs, 1 to 1.6 CPU minutes more a        judged microsecond 0.54 ps at ss in the clean-clone run of
     loop with a 10 mV preset error first meets the                         corner.                                       dfe18c4, against 4.96 ps with the step at 3.0 µs on a
     judgement at 3.11 µs, and 3.16 µs over the spread.                                                                   branch run).
D3   The 200 ps step spends most of its time beyond the    weak check       Not adopted. A 30 ps step's undershoot is     tests/test_pfdcp.py (fit of a synthetic charge curve); the
     ±40 ps where the extra charge acts, so a model                         about 6 ps, against the model step's own      charge fit's rms residual printed by the model and loop
     without the charge still agrees within 13% while its                   numerics of about ±1.2 ps. The charge term is benches (0.08 fC to 0.18 fC).
     small-signal bandwidth is 1.46 MHz against 1.93 MHz.                   held to the transistors by its own fit at the
                                                                            corner instead.
D4   At ff the top band reaches about 9.1 GHz, so the      the budget is    Budget corrected: four trials and two lock    logic bench case band_zero (25.31 µs against 30 µs).
     fourth trial can be needed, and the lock time is then optimistic       windows take about 25.3 µs.
     about 25.4 µs, not the 21 µs to 24 µs of the budget.
D5   A loop steadily off by up to 1.4 counts (0.55%) reads a wrong          Fixed. The count error summed over the        logic bench cases steady_offset_relock,
     255, 255, 254, and neither loss rule fires, so it is  frequency        windows since lock was declared clears lock   steady_offset_no_relock and phase_lock_wander (a loop in
     declared and held locked.                             reported as      beyond two counts. In phase lock the sum      phase lock that reads 255 to 257 holds lock over 24
                                                           locked           stays within one count.                       windows).
D6   Without a read strobe, a high byte latched on a later weak point       Both bytes come from one copy of the count,   logic bench case count_read.
     edge than the low byte can give a torn pair.                           taken when reg_addr moves to 0x5, and
                                                                            reg_rdata is registered.
D7   A manual band that cannot reach 8.0 GHz inside the    weak point       With manual band set, a loss never starts a   No bench case yet holds a manual band that cannot lock. The
     window never locks, and the plan did not say whether                   search. The sequencer restarts tracking on    manual cases cover bands that lock.
     a loss under manual band starts a search.                              the manual band with lock judged again, and
                                                                            the sticky flag shows the loss. vctrl is not
                                                                            held at vmid while the manual band is
                                                                            applied.
==== ===================================================== ================ ============================================= ===========================================================

8. Review of the Miller divider's rework
----------------------------------------

The reworked Miller divider was reviewed against the specification and its netlist, by hand calculation. The review found no fault in the low end of the range, the mixer's common mode (about 0.52 vdd at every corner), the cross-pair, gain-stage and limiter tails, the bias loop's start-up (one negative loop that cannot latch) or the input coupling.

==== ===================================================== ================ ============================================= ===========================================================
Case Failing case                                          Severity         Fix                                           Test or run
==== ===================================================== ================ ============================================= ===========================================================
M1   The divider's top at ss devices and -40 °C is 9.797   met without      Partly. Wire estimates on the quad's gates,   rows divider_high and divider_margin at every corner on the
     GHz against a 9.085 GHz oscillator top (7.8%), and    margin, a risk   the mixer's sources and the cross pair's      schematic; the divider bench at the four crossings
     about 6.7% with rppd high and cap_cmim low. The gain  to the extracted gates, and the 33 fF bottom plates of the     (doc/crossings.rst section 5); the divider bench of
     stage's node (600 Ω, 86 fF) sets the top, and the     divider          coupling capacitors, were put in the          signoff/miller.toml on the extracted netlist, whose top at
     schematic carries no wire or bottom-plate estimate on                  schematic, and the top at ss reached 9.277    ss stands on signoff/pending, as does the loop with the
     the quad gates, the mixer sources, the cross-pair                      GHz (clean-clone run of dfe18c4). The drawn   drawn divider (miller_in_loop).
     gates or the 5.4 pF coupling capacitors, so about 30                   block then replaced the estimates with its
     fF more could take the top to 8.44 GHz or below.                       own wire, and its extracted netlist divides
                                                                            only to 6.50 GHz at ss (doc/layout.rst), so
                                                                            the risk came true. Six layout attempts and
                                                                            two resizings are recorded in
                                                                            doc/failures.rst section 20.
M2   The RF-pair replica ran at 23.8 µA/µm against the RF  met without      Fixed. The replica runs at the pair's density row divider_headroom at every corner and
     pair's 50 µA/µm, so the mixer tail sat 79 mV below    margin           (1 µm at 50 µA). The mixer tail keeps 115.1   divider_headroom_hot; the divider bench at ss_cold. No
     the replica's 0.2 V at ss devices and -40 °C and kept                  mV at ss devices and -40 °C, and the quad     mismatch run of the divider is made.
     108.7 mV, about 0.8 σ of mismatch above the 100 mV                     0.216 V at ff, 125 °C and 1.14 V (divider
     row.                                                                   bench and operating point at commit 86f9fa3).
M3   The supply-ratio reference's loop has a second pole   weak point       Fixed. A 0.25 pF capacitor from gf to nx      a scratch deck with a 10 mV step on vdd at ss devices -40
     at nx (320 MHz to 525 MHz) near its unity gain (370                    splits the poles: after a 10 mV supply step   °C and ff 125 °C, run once outside CI; the startup bench
     MHz to 960 MHz), an estimated phase margin of 23° to                   nx overshoots once by 4.4 mV in place of      (row startup_time).
     42°, so the tail line may ring.                                        ringing at 200 MHz with 15.3 mV. A 1.1 pF
                                                                            capacitor to vdd slowed the start-up too much
                                                                            (doc/failures.rst section 5).
M4   The error amplifier's tail keeps about 0 V to 50 mV   weak point       Not changed. The simulated operating point    the divider bench's tail headroom figure covers the mixer's
     at ss devices and -40 °C, with its input at 0.55 vdd.                  gives the tail 0.238 V at ss devices, -40 °C  stacks, not the error amplifier's; the 0.238 V comes from
                                                                            and 1.14 V, not the 0 V to 50 mV of the       one operating point outside CI.
                                                                            estimate. A 0.7 vdd reference was tried and
                                                                            stopped the start-up bench's operating point
                                                                            from converging with enable low.
M5   The divider departs from the specification's          weak point,      Recorded. Two attempts with one follower      signoff/pending (miller_follower); logic bench case
     topology: a CML gain stage in place of the one source undocumented     missed the oscillator's top at ss devices     cal_fail; no bench runs the divider with no input at every
     follower, the limiter on the gain stage, and a        departure        with bcs passives (doc/failures.rst section   corner.
     capacitor-coupled cross pair that makes the block an                   5), so the gain stage stays, and the
     injection-locked loop (a 0.2 GHz astable with no                       departure stands on signoff/pending as
     input).                                                                miller_follower. With no input the chain
                                                                            counts the astable's slow rate, which reads
                                                                            low, so cal_fail still works.
M6   Comments disagree with the circuit: the gain stage's  weak point       Partly. An AC run at tt puts the node's pole  None; comments only.
     node pole is near 3.1 GHz, not 5 GHz, and 3fin/2 at                    at 2.6 GHz with about 100 fF, and the comment
     the quad is about a quarter to a fifth of fin/2, not                   now says so. The 3fin/2 share at the quad's
     a seventh.                                                             gates measured 0.14 at ss devices with bcs
                                                                            passives (34 mV against 244 mV at 9 GHz), so
                                                                            the comment's seventh stands.
M7   The plan's budget gives the divider 3.6 mW and the IP weak point       The README gives the measured power. The 35   loop bench row power.
     16 mW, while the divider draws 8.2 mW and the IP 19.0                  mW row holds with 16 mW to spare.
     mW at tt.
==== ===================================================== ================ ============================================= ===========================================================

9. Review of the redrawn Miller divider
---------------------------------------

The plan to redraw the Miller divider around its wire and put the drawn cell into the loop was reviewed against the specification and the one-row drawing's figures, by hand calculation and the recorded runs. The findings and what became of each are below. The figures are from the extracted cell of commit d8dc586 unless stated.

==== ===================================================== ================ ============================================= ===========================================================
Case Failing case                                          Severity         Fix                                           Test or run
==== ===================================================== ================ ============================================= ===========================================================
W1   One source follower cannot give the loop gain at ss   binding          Kept the gain stage, on the constant-gm line, signoff/pending (miller_follower); the divider bench of
     that the gain stage gave: the two recorded follower   (divider_high    where its top read 9.125 GHz at ss against    signoff/miller.toml on the extracted cell at tt, ss and ff,
     attempts reached 8.32 GHz and 8.38 GHz at ss devices  and the margin   8.84 GHz on the supply-ratio tail. One NMOS   and at the crossings (doc/layout.rst section 3,
     with bcs passives against a 9.07 GHz oscillator top,  at ss)           follower a side, screened on the schematic    doc/crossings.rst).
     with no wire.                                                          with the compact drawing's wire, divided at
                                                                            no trial from 4.0 GHz to 8.5 GHz at ss and
                                                                            from 7.0 GHz to 8.5 GHz at ss_cold and ss_bcs
                                                                            (doc/failures.rst, section 22).
W2   A capacitance budget per node misses the delay, and   binding          Fixed. The wire of each loop node stays near  Table of estimated against extracted capacitance
     an estimate from route length missed most of the      (divider_high at 5 ps (mixer nodes 220 Ω with about 19 fF, 4.2 (doc/layout.rst section 1); ``make divider-wire`` with
     wire: the first estimates gave 4 fF to 15 fF where    ss)              ps, gain-stage nodes 600 Ω with about 9 fF,   SCALE 1.0 and 1.5 at ss and ss_cold beside the extracted
     the first compact drawing extracted 7.4 fF to 21.2                     5.4 ps). design/wireload.py calibrates the    divider (doc/layout.rst section 3).
     fF.                                                                    wire net by net from an extraction, the
                                                                            schematic was sized with it, and the estimate
                                                                            reads about 0.08 GHz below the extracted top
                                                                            at ss and ss_cold. The Metal5 plates sit on
                                                                            the gate side, and their parasitic is in the
                                                                            calibrated wire.
W3   Both levers raise the low end at ff, where no row     binding          Fixed. Every sizing step was judged at both   Project row divider_low_hot beside divider_margin_hot in
     watched the hot case: earlier sizings read 6.57 GHz   (divider_low at  ends at ff and at ff with 125 °C and 1.14 V.  signoff/paprika.toml, on the extracted cell; divider bench
     and 6.71 GHz at ff and 6.27 GHz at ff with 125 °C and ff), unseen      The gain stage's 600 Ω node, with its pole    at ff_hot in ``make crossings``.
     1.14 V.                                                                near 2 GHz by estimate, is the filter for the
                                                                            3fin/2 product, and the second limiter stage
                                                                            keeps the CML divider clocked at the small
                                                                            swing of the low end. The extracted low end
                                                                            there reads 5.340 GHz.
W4   Trimming the oscillator gains about 0.34 GHz at most, binding          Fixed. The bank carries 44 fF more, which     vco bench at ff_wcs and ss_cold in ``make crossings``; the
     and the binding top is at ss_cold (9.08 GHz), which   (vco_high at ff, lowers the tops by about 2.5% (ss 8.748 GHz)  extracted divider at ss_cold and ss_bcs
     was not a target.                                     or the margin at and leaves vco_high 8.335 GHz at ff with wcs  (doc/crossings.rst).
                                                           ss_cold)         passives. The extracted divider clears the
                                                                            top at ss, ss_cold and ss_bcs by 0.477 GHz,
                                                                            1.378 GHz and 0.466 GHz. The tracking
                                                                            varactor is not built, so no capacitance is
                                                                            yet spent on it.
W5   The extracted cell in every loop bench breaks CI's    the 30-minute    Fixed in part. The extracted cell runs where  A timed clean-clone .ci/run, with the CPU minutes of each
     time: the extracted divider bench costs 4.6 to 5.3    aim              the divider's dynamics set a figure (divider, bench in the README; ci_time on signoff/pending while it is
     CPU minutes a corner against 2.0 on the schematic,                     the loop's transistor run, start-up, the      over 30 minutes.
     and eight of the ten benches list the divider.                         model's divider range and start-up). The vco,
                                                                            drift, chain and pfdcp benches and the
                                                                            model's oscillator runs take the schematic
                                                                            with the extracted wire
                                                                            (paprika/tankload.py), which the benches do
                                                                            themselves: signoff hands them the extracted
                                                                            netlist and does not check the swap.
==== ===================================================== ================ ============================================= ===========================================================

10. Review of the supply cut
----------------------------

One reviewer read the specification, the plan's section on drift and tracking, the oscillator, bias and drift bench, and the failure notes on the eight attempts at the source. The plan was corrected as below before the candidates were screened (doc/failures.rst, section 23). No cut has landed, so the findings that concern a built regulator or servo stay open.

==== ===================================================== ================ ============================================= ===========================================================
Case Failing case                                          Severity         Fix                                           Test or run
==== ===================================================== ================ ============================================= ===========================================================
U1   vmid is 0.479 of avdd and the search calibrates       drift_low and    Pushing at most 100 MHz/V at a fixed vctrl,   Project row pushing (benches/pushing.py, bands 0 and 7 at
     there, so the calibration point moves ±29 mV with the drift_high at ss or vmid taken from a regulated node. Open: no 1.14 V and 1.26 V, every corner), on signoff/pending with
     supply; with the ss residual a zero-pushing           whatever the     cut has landed.                               its figure; the drift bench's unit case of a zero-pushing
     oscillator with 25 MHz of temperature drift needs     regulator does                                                 oscillator with vmid following avdd (tests/test_drift.py).
     0.339 V and 0.811 V.                                                                                                 The drift bench at ss with a cut in place has not run.
U2   The tail's reference, the varactor gate line, vmid    the pushing row  Every path from avdd into the tank cut or     The pushing row runs the whole oscillator deck with the
     and the Miller divider's and output buffer's loads    and both drift   counted. Counted: the gate line gives about   bias, Miller divider and output buffer on avdd. The split
     all follow avdd round a regulated node.               rows             -560 MHz/V, the triode tail -300 to -450      of the terms ran with ideal sources in scratch netlists
                                                                            MHz/V, the constant-gm reference 7.3% of      (doc/failures.rst, section 23, cases 9 to 12).
                                                                            current over the supply range, the loads -15
                                                                            to -21 MHz/V. Open: none is cut on main.
U3   The pass device's dropout at ss, 1.14 V and 125 °C    divider_margin   Confirmed by the screen: on an ideal 0.99 V   Screen of candidate (a), doc/failures.rst, section 23. The
     leaves the node near 0.99 V, where the core's tail    at ss, vco rows, node the core did not oscillate at ss at -40  vco, divider and start-up benches with a regulated node
     has nothing left.                                     startup_time     °C and 27 °C. The complementary core stays on have not run, as no node is built.
                                                                            avdd, and a regulated node waits for a core
                                                                            that works below 1.0 V.
U4   A filtered reference and the 2 mA step at enable      band choice,     Open: no regulator or servo is built. A servo Not run. The start-up bench (startup_time, startup_divides)
     outlast the sequencer's wait.                         startup_time     on the measured current settles in            would carry the node or servo once built.
                                                                            microseconds, which also rules it out of the
                                                                            2.5 ns oscillator benches (doc/failures.rst,
                                                                            section 23).
U5   The regulated node's temperature drift and its        the drift rows   Open: no node is built. The constant-gm       Not run: a bench of the node at both temperatures and
     amplifier's offset had no budget.                     hot and with     reference that a node would follow moves 7.3% supplies with fixed-seed mismatch samples comes with the
                                                           mismatch         over the supply range, and an amplifier on    node.
                                                                            its drains cut that to 0.02% in a scratch
                                                                            block.
==== ===================================================== ================ ============================================= ===========================================================

11. Oscillator top at fast devices
----------------------------------

The case below was found in the vco bench after the reviews.

==== ===================================================== ================ ============================================= ===========================================================
Case Failing case                                          Severity         Fix                                           Test or run
==== ===================================================== ================ ============================================= ===========================================================
V1   ff, 125 °C, 1.26 V: settled top 8.143 GHz; the vco    misses vco_high  Trim 26 fF, tank wire in the deck, top read   Row vco_high_hot; ``make vco-settling``.
     bench lacked the tank wire and read 1 ns after its                     at 80 ns.
     kick.
==== ===================================================== ================ ============================================= ===========================================================
