Design failures
===============

Each failure met while designing is kept here with its cause and its fix, in the order in which it was met.

1. Loop and model
-----------------

**Behavioural oscillator ignored its start phase.** The settling run's first feedback edge came 2 ns after the reference edge instead of the preset 1 ns. OpenVAF does not apply the initial condition of ``idt``, so the phase started at zero. The start phase is now added outside the integral in model/vcodiv.va.

**The first settling run ran away.** With the feedback clock high at the operating point, the PFD's down flip-flop came up set, the first reference edge only reset it, and every later feedback edge was compared with the following reference edge. The loop saw a 3 ns lead instead of a 1 ns lag and drove vctrl from 0.62 V to 0.39 V. The PFD is a tri-state detector and behaved correctly. The loop bench now presets up and dn low by ``.ic``, as a chip leaves reset.

**The first correction read the wrong sign at ss and ff.** With the feedback lagging by 190 ps, vctrl fell by 3 mV to 6.5 mV across the first comparison. The operating point had left the PFD's down flip-flop set behind outputs held low by ``.ic``, so dn rose at once and stayed high for 3 ns. The loop bench now presets the flip-flops' slave nodes as well as up and dn. The start of the oscillator also moves vctrl through the varactors by about 2 mV in the first nanoseconds, so the pump's step is taken as the closed run's step less the open run's over the same interval.

**A cycle slip at the start of the settling run.** The datasheet plot of the settling run showed the phase error growing from 1 ns to 2 ns and slipping a cycle, with vctrl falling to 0.35 V before the loop settled. The fitted oscillator's clock started high, so the PFD's down flip-flop came up set through its master although its slave was preset low. The reference now starts at 0.8 ns and the feedback at 1.8 ns, so both clocks start low.

2. Divider chain
----------------

**CML latches never tipped in simulation.** A symmetric deck holds the CML latches balanced for ever. The benches set ``.ic`` on the first latch's outputs.

**The first CML latch lost its state.** With 4 µm pairs and 300 µA tails, gm·R was about 1.1 and the latch did not toggle even at 1 GHz at tt. The pairs became 10 µm with 400 µA tails.

**cmldiv2 collapsed at ss with a small input.** At 0.12 V peak per side and 3.25 GHz, slow sine edges left the clock pair partly steered and the latches settled to balance. The hold pair was made 18 µm against a 10 µm track pair, with a 24 µm clock pair, 216 fF coupling and a clock common mode of 0.72·vdd.

**The CML-to-CMOS converter failed at ss, -40 °C and 1.14 V.** A self-biased AC-coupled inverter sat near its threshold with a gain of about 1, clk2 swung only from 0.46 V to 1.18 V and the TSPC stage failed. The converter is now an NMOS pair with a PMOS mirror load (150 µA tail) ahead of two inverters.

3. Tables
---------

**FO4 delays read as missing.** A ``.meas`` line prints ``name = value targ= … trig= …``, which the project's reader does not take as a figure. The delays are measured inside ``.control`` and printed alone.

**PMOS operating-point names not found.** The kit's PMOS instance is ``Nsg13_lv_pmos``, so its quantities are read with the ``@n.`` prefix like the NMOS.

4. Oscillator
-------------

**Varactor Q near 2.** One wide rfmode=1 device had a Q of about 2 at 8 GHz, because the RF model adds a fixed 40 Ω gate resistance to every instance. The varactor is now eight repeated devices a side, with a small-signal Q of 11 to 30.

**Gain step below the window.** With the varactor gates tied straight to the tank (common mode near 0.7 V), the gain fell from 391 to 276 MHz/V across the window. The gates are now capacitor-coupled and biased at 0.875·vdd.

**Tail in triode.** Pairs of 12 µm and 24 µm left 45 to 70 mV across the tail and only about 1 mA. Pairs of 48 µm and 96 µm put the tail node near 0.21 V at 1.9 mA.

**Kick offset on the coupling capacitors.** A ±0.15 V ``.ic`` kick left an offset on the varactor coupling that decayed over about 22 ns, so frequencies read 30 to 70 MHz low. The kick is now ±0.05 V about 0.6·vdd, with 10 kΩ gate feeds (about 11 ns).

**Follower level shift.** An NMOS follower tried in place of the coupling capacitors dropped 0.47 to 0.52 V where about 0.3 V was needed, and compressed at 0.35 V. It was not kept.

**No start with uic.** With ``uic`` the bias and tail gate started at 0 V and nothing oscillated within 12 ns. The benches start from the operating point with ``.ic``.

**Figures not taken.** The bench printed names with a ``vco.`` prefix, which signoff adds itself. Benches print bare names.

5. Miller divider
-----------------

**Too little loop gain in the first cut.** The loop gain was about 0.5 and the start-up kick died at every frequency, because headroom caps the quad's gm·R_L and a DC-coupled, resistor-loaded follower only reached about 0.65. The mixer now runs 1.6 mA with a cross-coupled negative-conductance pair, and the follower is AC-coupled with its gate held near vdd and fed from current sources, with 0.7 pF to 1.5 pF coupling.

**Open-loop gain near 1, yet the loop decayed at 8.7 GHz.** The 3fIN/2 product came back through the follower and quad and mixed onto fIN/2 in opposition, because the mixer's pole near 5 GHz only halves it. An rppd of 1.5 kΩ in series with each follower gate adds a second pole.

**Follower current sources without headroom at ss.** With the follower at the mixer common mode, its output sat near 0.2 V. The AC coupling above fixed it.

**No division at ss (first attempt).** The loop gain was 0.64 at 7.5 GHz, and 1.5 times the mixer current did not help, as the quad's gm/C limits at 125 °C. A wider follower, a stronger negative-conductance pair (0.8 mA), 370 Ω loads and a 1.5 kΩ gate resistor brought the bench's ss figure to 7.50 GHz.

**A decaying kick was counted as division.** That 7.50 GHz was a kick response falling from 127 mV to 40 mV over 10 ns, still above the 50 mV threshold in the measuring window. The real ss top of the first attempt was about 7.2 GHz. The bench now also requires the later half of the window to swing at least 0.95 times the earlier half.

**Small-signal loop model misled the second attempt.** Holding the RF pair on one side ignores how it switches at fIN, and the model ranked changes in the opposite order to the transient. Changes were judged by the transient growth rate of the fIN/2 signal at the mixer output after the kick instead.

**Mixer tail in triode at ss.** It had 0.17 V across it against about 0.41 V of overdrive (1.41 mA at ss against 1.52 mA at tt). A wider tail (96 µm) and about 240 Ω loads helped.

**A resistor-coupled cross pair cost headroom.** Its tail followed the mixer common mode down to 57 mV at ss at 2.4 mA. The cross pair's gates are now capacitor-coupled (0.86 pF) and biased from a tap of the replica divider.

**The follower gate resistor has an optimum.** Removing it, or raising it from 0.8 kΩ to 6 kΩ, cut the ss range sharply, because the 3fIN/2 return path makes the loop sensitive to phase. It is 0.8 kΩ.

**Capacitance at the mixer output.** A 24 µm cross pair in place of 16 µm collapsed the ss range, so the pair is kept at 13 µm. The second attempt, with 5.4 pF into the quad, divides at ss up to 9.03 GHz, 0.06 GHz above the oscillator's top there, so the ss margin is thin. It draws 7.8 mW at tt against the 3.6 mW plan, and with no input it runs as a slow free oscillation near 0.35 GHz at tt and ff, which locks to fIN/2 whenever the tank drives it.

**Negative-conductance tail at 84 mV at ss.** 16 µm devices and 370 Ω loads raised it to 111 mV.

**Bench sign and names.** The first bench printed prefixed names and a negative power. Both were fixed.

**Stopped when hot, and at the lowest load resistance.** At ff devices, 125 °C and 1.14 V the first cut divided at no frequency, and at ss devices with bcs passives only to 8.07 GHz (section 13). Bias changes alone did not revive the hot case: a quad gate bias 40 mV to 100 mV lower, tails 12% or 25% weaker, 200 Ω loads, a 16 µm cross pair, 25% more cross-pair current and ideal bleed currents with 360 Ω loads reached an open-loop gain of 1.04 at best, from 0.63. Runs with the temperature set device by device showed the cause: the quad's and the cross pair's gm fall at 125 °C, and a quad at -40 °C alone lifted the gain to 1.21. The mixer and cross-pair tails now take a supply-ratio current made in the block (0.55 vdd across a 13.2 kΩ rppd), the RF pair and the cross pair are biased from replicas standing on 0.2 V of rppd, the quad's gate bias is lower, and a CML gain stage (16 µm pair, 1 mA, 600 Ω loads) takes the place of the source follower in the loop. A first gain stage with 300 Ω loads at 1.6 mA reached an open-loop gain of 1.43 at 8 GHz, but at ss devices with bcs passives the loop stalled at 9 GHz with the 3fin/2 product at 27% of fin/2 at the quad. With 600 Ω loads at 1 mA that share falls to about 14%, and the divider divides to the 11 GHz search bound.

**The supply-ratio reference took three cuts.** An NMOS follower over a grounded resistor needed about 1.25 V on its gate and regulated at 40 µA. A PMOS pass device from a resistor to vdd left the node 0.2 V high, because the NMOS-input amplifier's output cannot fall below its tail node (0.37 V). A PMOS pass device into a grounded resistor, with a copy into the tail line, regulates within 6 mV.

**Tail headroom at ss devices and -40 °C.** On the reworked divider the mixer tail at inputs near 4.4 GHz is the worst case. The replicas' headroom resistor went from 11 µm to 13 µm and 15 µm, which gave 96.8 mV, 102.8 mV and 108.7 mV. The tails stay in triode (0.13 V to 0.2 V across 96 µm by 0.5 µm), so the load drop still moves between corners. Saturating them would take tails of roughly 500 µm.

**One source follower, as the specification describes, misses at ss.** Two attempts kept the supply-ratio tails and the replicas with one source follower in the loop (on a local branch, not merged). The first took a 36 µm quad, a quad gate bias of 0.31 of vdd less the RF replica, a 1.26 kΩ follower gate resistor and a 6 µm limiter tap. It divided to 11.0 GHz at ff and to 8.81 GHz at ff, 125 °C and 1.14 V (top 8.59 GHz), but only to 8.32 GHz at ss devices with bcs passives against a 9.07 GHz top. The second fed the limiter through a 3 µm capacitor into a lighter first stage and read 8.98 GHz and 8.38 GHz. Single runs of the bench's deck at ss also stopped below the 8.98 GHz top there, which would break the met row divider_margin. An AC check at ss devices with bcs passives shows the mixer node loaded by 90 fF to 100 fF, about 40 fF of it the cross pair, and the follower passing only about 0.65 of the signal at 4.5 GHz to the quad's gates, through body effect and its output pole. A wider quad, the whole core 1.5 times larger at the same I·R, a smaller cross pair, higher loads and a PMOS follower with its body tied to its source did not raise the top, and loads 6% higher lifted ss by 0.1 GHz but took the hot case below its oscillator's top. The gain stage stays, and the departure from the specification's topology stands on signoff/pending (miller_follower).

**Mends after review.** The RF-pair replica ran at 23.8 µA/µm against the RF pair's 50 µA/µm at balance, so the mixer tail sat well below the replica's 0.2 V and kept only 108.7 mV at ss devices and -40 °C. At the pair's density (1 µm at 50 µA) the tail keeps 115.1 mV there, and the quad keeps 0.216 V at ff, 125 °C and 1.14 V. The supply-ratio reference's loop rang at about 200 MHz after a 10 mV supply step (15.3 mV of overshoot on nx at ss devices and -40 °C, damping about 0.3), because nx is a second pole near its unity gain. A 1.1 pF capacitor from gf to vdd stopped the ringing, but the error amplifier then slewed it on its tail current and the start-up bench saw only seven feedback periods in 150 ns at ss devices and -40 °C. A 0.25 pF capacitor from gf to nx splits the poles instead (one overshoot of 4.4 mV, no ringing) and starts at 88.9 ns there. A reference at 0.7 vdd gave the error amplifier's tail 0.378 V in place of 0.238 V, but with enable low the start-up bench's operating point at ss devices and -40 °C did not converge, as gf floats, so the 0.55 vdd reference stays. The bottom plates of the 5.4 pF coupling capacitors (33 fF each, from the kit's extraction rules) and wire estimates on the quad's gates, the mixer's sources and the cross pair's gates took the divider's top at ss devices and -40 °C from 9.80 GHz to 9.47 GHz (0.39 GHz above the oscillator's top), and at ss from 10.45 GHz to 9.28 GHz. With them the start-up at ss reads 99.06 ns against 64.7 ns before, 0.94 ns inside the 100 ns row. Whether the replica or the loads slowed it was not separated.

6. Bias and output buffer
-------------------------

**Constant-gm core at 3 µA.** With ``ng`` set, ``w`` is the total width, so the mirror device at w=2u ng=4 matched its partner and the 4:1 ratio was lost. It is now w=8u ng=4.

**iref_cp 6% low at ss.** The error amplifier's loads (w=2u l=4u) needed 0.78 V, which put the input pair in triode with a 32 mV offset. Loads of w=8u l=2u bring the offset within 9 mV.

**Core started 12 ns late.** The start-up node was held low while off and then charged through a weak pull-up. It is now held high while off, behind an enable switch.

**vmid gated by en.** Gating vmid would make the 64 pF filter recharge through 18.5 kΩ (1.2 µs) at every enable, so vctrl would be wrong for the first band trial. The vmid divider stays on while en is low and draws 14 µA to 19 µA.

**Output buffer first cut.** The first stage's tail had 108 mV at ss and the tails sagged to 4.1 mA. The input bias became 0.75·vdd with 280 Ω first-stage loads and wider pairs.

**Start-up bench without noise.** The oscillator and the Miller divider only started from rounding error, as ngspice devices are silent. The bench injects seeded PWL noise (2.1 µA rms across the tank and the mixer loads) for the first 60 ns after enable.

7. Oscillator drift
-------------------

**The control window does not hold a calibrated band over temperature and supply.** The drift bench (schematic, all three corners) needs 0.20 V to 1.07 V of control voltage to hold 8.0 GHz in the calibrated band from -40 °C to 125 °C and 1.14 V to 1.26 V, against the 0.35 V to 0.80 V window. The oscillator falls about 95 ppm/°C at a fixed control voltage. Heating one group of devices at a time (tt, band 2) gave -76 MHz from the bias and tail (the constant-gm tail current rises from 1.69 mA to 2.10 mA and the swing grows), -41 MHz from the cross-coupled pairs and -34 MHz from the varactor, of -125 MHz in all. The varactor's gate bias of 0.875·vdd does not track vmid (0.479·vdd), so the supply moves the needed control voltage by 1.5 V/V to 2.3 V/V. This is not fixed. A fix needs a varactor bias that tracks vmid and a tail current that does not rise with temperature, or a relock as temperature moves, and so a change of the plan with its own review.

8. PFD and charge pump
----------------------

**PFD reset loop too slow.** The reset took 312 ps at tt before any delay was added, because minimum-size gates drove a heavy fan-out. "Both set" now comes from a NOR of the inverted slave nodes, in two stacks of swapped order so that up and dn stay alike, with a 6 µm reset PMOS. A small rppd and cap_cmim delay sets the rest of the overlap and spreads less over the corners than gates would.

**Replica servo oscillated.** The replica node swung from 0.3 V to 0.88 V with a 0.6 pF dominant-pole capacitor on the up source's gate. A 1.5 pF Miller capacitor from that gate to the replica node settles it in two cycles.

**30 ps to 35 ps of static phase error at tt.** up and upb (and dn and dnb) crossed at mid-rail, so both switches of a pair were off for a moment and the source nodes jumped by 70 mV to 90 mV. The output inverters are now asymmetric, so that up and upb cross low and dn and dnb cross high.

**Net charge misread.** A 50 ps maximum step misread the net charge by up to 15 ps of phase. The bench uses a 20 ps step, which agrees with a 5 ps step within about 0.5 ps.

**Error at the low end of the window.** The ota's finite gain held the dummy node 11 mV to 13 mV above vctrl at 0.35 V, giving -16.6 ps at ss. A 5% stronger output NMOS centres the error in the window.

**Mismatch samples started with a flip-flop set.** 57 fC went into the first cycle and the ota took several cycles to recover. The bench clears both flip-flops by ``.ic`` and allows one more settling cycle.

**Random phase error near 10 ps (1σ).** About half came from minimum-size PFD devices, so every PFD width is three times larger. About 8 ps (1σ) remains from a source in the pump that was not identified. An ideal buffer in place of the ota gave the same spread, and the static current mismatch explains at most 1 ps.

**ota GBW of 28 MHz at ss.** Wider PMOS loads, 25 µA tails and a 0.34 pF output capacitor bring it to at least 54 MHz at every corner.

9. Logic
--------

**Gray counter unknown after power-on reset.** The count domain's reset synchroniser was cleared by rst_n and released on fb_count edges. With rst_n low from time 0 there was no edge to act on, and fb_count stands still while the dividers are held, so the reset test found 10 unknown output bits (band and reg_rdata). The count domain is now reset from rstb, which falls at the first cfg_clk edge in reset and is released only after en.

**A loop two counts off held lock.** Lock was declared within ±1 count and cleared only beyond ±2, so a loop whose count settled at 254 kept lock for ever, and the bench's tolerance case asserted that as correct. Two consecutive windows outside the tolerance, or one more than a count beyond it, now clear lock. A loop steadily 1.4 counts off still read 255, 255, 254 and passed both rules, so the count error summed over the windows since lock was declared also clears lock beyond two counts, which a loop in phase lock never reaches.

**Manual band switched the band under lock.** Clearing manual band switched the oscillator to the search block's resting band with no search and lock held, and setting it during a search counted the manual band in every trial. The sequencer now applies every change of manual band, and the band output comes from it.

**Checks that could not fail.** A plain binary count in place of the Gray count passed every case, because Icarus has no skew. The bench now checks that the synchronised count changes one bit on each fb_count edge, and a binary count fails 59479 of 118990 edges. The first form of that check took ``$countones`` of an expression, which Icarus 13 evaluates wrongly (12 for a one-bit change), so the difference is stored in a variable first. The count-read case at first slid its reads one cycle a window and saw only one direction of crossing, so it now waits for a window of 255 and then of 256 before each read.

10. Model and block measurements
--------------------------------

**ngspice ran two threads outside signoff.** Without a start-up file that sets one thread, the step deck took 18 s of CPU instead of 6 s, and ``set num_threads=1`` inside ``.control`` comes too late. The tests set ``SPICE_USERINIT_DIR`` to a one-line start-up file, as signoff does for its own runs.

**Repeated time points.** XSPICE event backups write the same time point twice in wrdata, and the edge finder refused the waveform. The model's reader drops the repeats.

**PFD bridge timing.** The model's undershoot moved from 37.2 ps to 40.8 ps between 50 ps and 20 ps maximum steps, because adc_bridge sees a crossing up to one step late. The model holds 2 ps steps within 20 ps of each rising feedback edge and about the reference edge.

**d_cosim output delay.** Its default 1 ns held the logic's outputs 1 ns late. The delay is 10 ps.

**Cold start slower without a maximum step.** d_cosim costs system time at every time step, and the run took 105 s of CPU instead of 45 s. The cold start runs with a 200 ps maximum step.

**The loop could not run away by itself.** At tt the oscillator tops out at 8.79 GHz against a Miller divider that divides up to the 11 GHz search bound, so no preset reaches the divider's limit. The runaway case pushes the model oscillator to 1.05 times the divider's measured top from the first lock until lock is lost.

**Start-up measurement stopped at ff.** At 10 ps steps ngspice stopped with a time step too small on vmid as the oscillator started. The measurement uses 5 ps steps, and its noise sources became behavioural ``pwl(time, ...)`` currents, since PWL points every 25 ps set a breakpoint each and added 60% to the run.

**Filter fit degenerate.** The first least-squares form had rank 3 of 4, because its constant column equalled the right-hand side. The fit is normalised by 1 + C2/C1 and solves for three unknowns.

**4 GHz read as dividing.** With the divider bench's windows shortened, the Miller divider's kick response at 4 GHz passed as division at tt. The measurement keeps the bench's own windows and runs fewer trials.

11. Loop bench
--------------

**Static offset from a slow fb edge.** The settling run settled to -27.1 ps at ss, while the pfdcp bench, with 30 ps edges on both inputs, read less. The PFD's input chain reads a slow edge late. With vctrl held at 0.47 V at ss, the zero-charge skew was -19.8 ps with the first cmosdiv4 output buffer (100 ps edge), +2.5 ps with a 30 ps edge, -8.1 ps with two stages, and -7.0 ps with the kept four-stage taper (51 ps edge). cmosdiv4's output buffer is now that taper.

**Transistor feedback divider in the settling run.** With the fitted oscillator clocking a transistor cmosdiv4 at 1 GHz, the settling run took 36 CPU minutes at tt, the phase error jumped by up to 50 ps between cycles where a time step crossed a clock edge, and ngspice stopped with a time step too small at fb at ff. The settling run now drives a copy of cmosdiv4's own output stage, taken from the corner's netlist, at 250 MHz, which keeps the fb edge of the divider at a third of the cost.

**Single fb edges out of place.** With that output stage, the settled phase error sat at -6.4 ps with single cycles at +3.2 ps and -26 ps, where a time step crossed the oscillator's edge in one go, and the settling judgement read 19 ps of deviation. The step is held at 5 ps within 1.5% of a period about every rising edge, which brought the largest cycle-to-cycle jump from 9.4 ps to 1.8 ps over the same 0.8 µs (tt).

**Step window too short.** Ending the settling judgement at 2.8 µs read 11.7 ps of deviation at ss, because the loop was still settling early in the window. The step was then applied at 3.5 µs, and later at 3.0 µs.

**Step too early for the centred loop.** With the filter scaled for the pump's gain at lock the loop settles more slowly. With the step at 3.0 µs the error at ss came within 10 ps of its mean only at about 1.95 µs, just before the judged microsecond, and read 4.96 ps of deviation, and at tt the undershoot peaked 465 ns after the step, 32 ns before the run ended. The step is now at 3.3 µs and the run ends at 4.0 µs, which reads 0.52 ps of deviation at ss and costs 1 to 1.6 CPU minutes a corner.

12. Oscillator drift at the source
----------------------------------

The drift was attacked at its source on a separate line of the design, which is not part of this release, because the loop, pump, chain and model benches have not been run on it. Each attempt was screened with the same 21 oscillator runs (one band a corner, vctrl at 0.575 V, -40 °C and 125 °C, 1.14 V and 1.26 V, schematic). The table below gives the frequency change from -40 °C to 125 °C and from 1.14 V to 1.26 V, at the two supplies and the two temperatures.

== ====================================================================== ============================== ==============================
#  Change                                                                  Temperature tt, ss, ff (MHz)   Supply per 0.12 V (MHz)
== ====================================================================== ============================== ==============================
0  Constant-gm tail, varactor gate at 0.875·vdd (this release, tt)         -128                           -127
1  Tail from the supply-ratio reference, varactor gate at vmid plus a      -42/-38, -31/-29, -45/-37      -111/-107, -107/-105, -119/-111
   PMOS follower fed from constant-gm
2  Constant-gm tail three times wider                                      -100/-116, -88/-104, -98/-111  -96/-111, -89/-106, -106/-119
3  As 1, follower fed from the supply-ratio reference                      -17/-12, -11/-7, -17/-8        -110/-105, -107/-102, -120/-111
4  As 3, follower fed from a resistor                                      -34/-28, -25/-21, -35/-24      -116/-109, -112/-107, -125/-114
5  Varactor gate referred to ground (NMOS diode and PMOS follower)         -14/-12, -13/-5, -17/-10       -85/-82, -88/-80, -96/-89
6  As 5 with a constant-gm tail                                            -72/-90, -68/-79, -72/-83      -67/-85, -71/-83, -80/-92
7  As 5, tail 160u/1u at 6.25 times the pump reference, follower 4×        0/+7, -3/+10, +6/+14           -92/-85, -93/-80, -104/-96
8  As 7, varactor gate currents from constant-gm                           -66/-62, -51/-48, -74/-65      -90/-86, -87/-84, -101/-93
== ====================================================================== ============================== ==============================

Attempt 7 cuts the temperature term to at most 0.15 MHz/°C, but every extreme case of its drift bench is then a supply excursion. At vctrl = vmid the oscillator slows as the supply rises, mainly because the tail, with 0.13 V across it, stays in triode and its current grows about 18% from 1.14 V to 1.26 V. A varactor gate that follows vmid, as first planned, doubles that term (attempts 1 and 3, about 1.3 V/V), and a gate referred to ground halves it. With the search residual of half a band step plus one count (96 MHz to 116 MHz) the window leaves room for about 0.5 V/V, and attempt 7 sits near 1 V/V. Its drift bench with the residual added gives 0.309 V to 0.944 V at tt, 0.296 V to 0.944 V at ss and 0.295 V to 1.058 V at ff, and 0.546 V to 0.716 V, 0.493 V to 0.645 V and 0.447 V to 0.888 V without it. Other rows held on that line: vco_low 7.461/7.479/7.399 GHz, vco_high 8.761/8.965/8.502 GHz, overlap at least 0.467, gain spread at most 7.6%, startup_time 89.6/75.6/71.4 ns and a divider margin of +0.068 GHz at ss.

Further failures on that line: a follower fed from the constant-gm current barely cancelled temperature, because its rising current lifted its gate-source drop; a wider or longer tail did not cut the supply term, because the tail stays in triode; a tail at five times the reference left the ss divider margin at -0.063 GHz, because the hot ss swing fell; the varactor gate line collapsed to 0.07 V while en was low, and a switched divider now holds it; a drain switch gated by en pulled the line down before the reference came up, so that the Miller divider slipped for 155 ns, and the switch is now gated by the reference's own level.

13. Corner crossings
--------------------

The crossings of doc/crossings.rst found the misses below. Each stands on signoff/pending until it is mended.

**Miller divider at ss devices with bcs passives.** The first cut divided only from 7.06 GHz to 8.07 GHz, while the oscillator's top is 9.07 GHz and the first band trial runs at 8.44 GHz. The deck divided at 8.4 GHz with wcs resistors and bcs capacitors and failed with bcs resistors whatever the capacitors, so the loop gain, which followed the 240 Ω rppd loads and was near one at ss and 125 °C, fell below one with the 10% lower loads. Mended by the reworked divider of section 5, which divides there from 5.56 GHz to 10.97 GHz.

**Miller divider at ff devices, 125 °C and 1.14 V.** The first cut divided at no frequency from 6 GHz to 9 GHz, and the CML divider after it free-ran at 2.33 GHz. The constant-gm current rose with heat (7.9 mA against 6.9 mA) and pulled the mixer common mode to 0.59 V, which left the switching quad 0.16 V and put it in triode. Mended by the reworked divider, which divides there from 5.67 GHz to the 11 GHz search bound. The case is kept as the project rows divider_margin_hot and divider_headroom_hot.

**Miller cross-pair tail at ss devices and -40 °C.** Its tail kept 85 mV against 100 mV, because the gates were biased from a resistor string and the source fell as the cold gate-source voltage grew. Mended by the cross-pair replica, which gives 108.7 mV.

**Oscillator gain spread at ss devices and -40 °C.** Bands 0 to 5 depart more than 15% from their mean gain over vmid ±0.2 V, 18.80% in band 0 (crossings run of bf56bd3).

**Start-up at ss devices and -40 °C.** The bias line takes 31 ns and the pump reference 57 ns to reach 90%, and with the first Miller divider the divided clock was steady only at 112.6 ns against 100 ns. With the reworked divider it is steady at 82.4 ns, and at 78.86 ns in the crossings run of bf56bd3.

**Static phase error at ss devices and -40 °C.** One of ten mismatch samples reads 21.82 ps against 20 ps (crossings run of 134e04e), where the reset overlap is longest (0.284 ns) and the pump current lowest (43.4 µA).

**The start-up bench could pass on a divider that does not divide.** At ss devices with bcs passives its feedback clock came from the free-running CML divider (3.37 ns to 3.43 ns against 3.79 ns from the oscillator), and it still reported 97.85 ns. The bench now saves the tank and prints the final feedback period over the tank's mean period, and the project row startup_divides holds it within 31.9 to 32.1. Rerun at that crossing it reads 28.10 and fails.

14. Model agreement and the PFD's charge near zero
--------------------------------------------------

The loop bench compares the model's response to a 200 ps reference step with the settling run's. At ff the model's undershoot is 39.8 ps against 29.8 ps on transistors (33.5%, ``make loop CORNER=ff`` on commit 9ed7cf4), while tt and ss agree within 11%. The early fall agrees within a few ps at every corner, and the two part once the error has crossed zero, where the transistors come back faster.

**The PFD adds charge near zero skew.** The transistor PFD and pump were run with vctrl held and the feedback edge held at a fixed skew for three cycles at each of fifteen skews from -250 ps to 250 ps (the deck of the pfdcp bench). At ff the net charge rises by 80 to 84 fC/ns within ±40 ps of zero but by 62 fC/ns between 150 ps and 250 ps, which is the static current. An extra charge of about 1 fC, of the sign of the skew, saturates beyond about 40 ps, so the pump's gain at small phase errors is 1.3 times its static current at ff and 1.2 times at tt. The reset gate took its inputs straight from the flip-flops' outputs through stacked devices, and the charge on its inner nodes depended on which flip-flop was set first. That charge slowed the later flip-flop's set by up to 4 ps and advanced its release by up to 6.7 ps at ff, which the output drivers doubled. The same charge is found at a given skew whichever side it is approached from, so the pump has no hysteresis.

The loop equations take the pump's static current, so the model's bandwidth (2.15 MHz at tt, 2.36 MHz at ff) leaves the extra gain out. Through the same equations the gain near zero gives about 2.6 MHz at tt and 3.1 MHz at ff, which are estimates. This stands on signoff/pending as pfd_linearity.

**Attempt 1, the model pump's current scaled to the gain near zero.** The model's step at ff, run by hand with the loop bench's ff block values and both pump currents scaled by 1.15 and by 1.28, gave undershoots of 38.7 ps and 37.3 ps and falls of 127 ns and 117 ns, against 29.6 ps and 139.5 ns on transistors. The gain near zero does not shorten the undershoot much, and it makes the fall too quick.

**Attempt 2, a switching charge term in the model pump.** The model pump was given a charge of a lone pulse that saturates as the pulse lengthens, qx (1 - exp(-w/sx)), fitted with a linear gain to the transistor pump's net charge at six skews at the corner's lock voltage. At ff the loop bench then read 13.8% (undershoot 34.4 ps against 29.8 ps), which meets the row. The fit at six skews took its span to the edge of its range, and a fit at eight skews gave 2.42 fC over 91 ps, with a slope of 84.7 µA at zero. Through the loop equations that slope puts the model's bandwidth at 3.11 MHz at ff, above the 2.6 MHz row, so the term was not taken into the model.

**Attempt 3, a PFD whose charge follows the skew.** The reset gate was given its own inverters and a NAND with two stacks in swapped order, and the pump's output gate a wider PMOS. The net charge then follows the skew within -3.7% to 0% at tt, -5.4% to -2.3% at ss and -2.6% to 4.5% at ff of the static current, from 5 ps to 250 ps. At ff the loop bench then read 37.8% (undershoot 29.3 ps against 40.4 ps), so the remaining difference is not the pump's gain near zero and is not found yet. The same change shows the pump's offset charge, which the old curve had pulled toward zero skew. The pfdcp bench's static phase error with its ten mismatch samples rose from 18.5 ps to 24.4 ps at ss, three samples over the 20 ps row, and the ota at four times its area still gave 23.0 ps. The change is not in this release, because it breaks a met row, and the pump's offset charge must be cut first.

**Attempt 4, the cause.** Hand decks at ff made from the loop bench's settling deck, with the step at 1.2 µs, were run on branch agree. The ota replaced by an ideal buffer moved the undershoot by 0.3 ps, so the dummy node is not the cause. The XSPICE PFD and the model pump inside the transistor deck (rppd and cap_cmim filter, fitted oscillator, the divider's output stage) followed the model's own deck within about 1 ps, so the filter, the oscillator gain and the edges are not the cause either. The transistor pump driven by the XSPICE PFD added no charge. In the loop the transistor PFD and pump deliver 0.6 fC to 0.75 fC a cycle more than the static current times the error, of the error's sign, and fed into a sampled linear loop that residue moves the undershoot from 36.6 ps to 29.4 ps. The whole difference is therefore the PFD's extra charge near zero skew. A model pump term q(1 - exp(-w/sx)) for each lone pulse, fitted from a run at 16 skews with vctrl held at the lock point and the loop's own edges (1.03 fC and 1.00 fC over 39.9 ps at ff), brought the loop bench to 12.8% at ff, 3.8% at tt and 4.1% at ss. Its slope at zero skew (89.1 µA at ff, 67.2 µA at tt, 56.5 µA at ss) puts the loop's bandwidth at 3.27 MHz, 2.75 MHz and 2.80 MHz, over the 2.6 MHz row at every corner, so a model that agrees with the transistors shows that the loop is too fast at small errors. The term is not in this release, because the bandwidth row must then take the same slope. The PFD's charge must be mended first (pending item pfd_linearity). The charge run also cost about 115 CPU seconds in each model and loop bench run. Pulse widths read at vdd/2 misread the charge, because the PFD's output inverters cross unevenly (162 ps up against 206 ps down at zero net charge), so the charge was integrated from the pump's output current, and 20 ps steps read the switching charge up to 19% low, so the run took 10 ps. A first trial with the new parameters ran on an OSDI compiled before them and gave the old figure, because ngspice only warns of an unknown .model parameter. The model's own undershoot also moved by about ±1.2 ps with its time steps without the term, and by 0.3 ps with it, which is small against the 10 ps difference.

The loop bench's mean after the step (settle_after_mean_ps, 22.8 ps at tt against -6.9 ps before it) is taken 0.25 µs to 0.5 µs after the step, while the loop is still in its slow tail, so it is not a second static offset. A settling run at tt with the step at 2.0 µs and more nodes saved, run by hand, shows the filter's C1 node still 1.3 mV below vctrl 0.7 µs after the step. The same run shows the dummy node that the ota holds at vctrl 2.5 mV above it 1 µs after the start, 1.1 mV above it just before the step, 7.9 mV above it in the 100 ns after the step and 0.8 mV below it 300 ns later, while vmid, the pump reference and the servo's gate line stay within 1 mV. The charge that the steering switches share between dummy and the output at each edge follows that difference, and is the next lead for the rest of the model's disagreement.

**Mended by the model.** The model pump now carries the charge, and the loop is centred on the gain that the transistors show. The model bench runs the transistor PFD, pump and ota with vctrl held at the lock point, one cycle at each of twelve skews from -350 ps to 350 ps after two settling cycles, in one ngspice process, and fits Q0 + I s + qx tanh(s/sx) to the charge integrated from the pump's output current. The loop equations take the slope at zero skew, I + qx/sx, and the model pump takes I, qx and sx. The filter impedance is scaled by 1/1.4 to 5.77 kΩ, 84 pF and 6.0 pF. The loop bench then read model_agreement 8.0% at tt, 2.2% at ss and 7.4% at ff (branch commit 23324b4), and the model bench's bandwidth 1.88 MHz, 1.96 MHz and 2.19 MHz. The fit met these failures on the way:

- The feedback path (the rppd and the divider's output stage) delays the edge by 168 ps at tt, so the programmed skews all fell on one side of zero. A short first run in the same process measures the delay and shifts the feedback clock.
- The form ``q (1 - exp(-abs(s)/sx))`` is steepest at zero, while the measured extra charge grows almost linearly within 40 ps to 80 ps and then saturates. It read the slope 2% to 6% above the near-zero chords, and at ss its sx ran to 298 ps of a 350 ps span. The tanh form stays inside its range and reads the chords.
- The fitted far current (49.2 µA at tt) is below the DC static current (52.2 µA), so the static current plus the term made the model steeper than the fit. The model pump takes the fitted current, split in the ratio of the static up and down currents.
- After a 100 ps jump in skew the next cycle's charge moved by 0.14 fC, so the skews are swept in order with small steps near zero.

15. Start-up settling run
-------------------------

The settling run to a tenth of a count first took an 8 ps step, twice the start-up bench's, to halve its hour of CPU. At ff it stopped 57 ns after en with a time step too small on vmid, as a 10 ps step had at ss on an earlier circuit. The run now takes the start-up bench's own 4 ps step, and settled within 1 µs at every corner (doc/startup.rst).


16. Drift bench time-out
------------------------

With the search residual and the calibration at four ends, the drift bench made 77 oscillator runs at tt, and under CI's full load it took 18.5 minutes in one clean-clone run and was stopped at its 20 minutes in the next, so its rows had no figure at tt. The bench now has 45 minutes.

17. Start-up divide ratio
-------------------------

The start-up bench took the final feedback period from the last quarter of its periods and the oscillator's period from the last 10 ns of the run. With the run cut from 160 ns to 140 ns at ss, the ratio read 31.945 against 32.034, although the divider counted exactly 32, because the oscillator was still moving and the two means covered different spans. The ratio is now the count of oscillator cycles in each of the last eight feedback periods, which reads 32.000 at every corner on the runs of ddca0d5 and on the 140 ns run at ss.

18. Sign-off run time
---------------------

The whole clean-clone run took 42.5 minutes for ddca0d5, against 30 minutes. The loop bench's settling run costs 290 CPU seconds for each microsecond simulated, 91% of it in the evaluation of the 165 PSP transistors of the PFD, pump, ota, bias and feedback stage. On 0.3 µs of the run at tt, a larger maximum step, KLU, Gear integration and looser tolerances (reltol, vntol, abstol, trtol, chgtol) saved at most 26%, and Gear and KLU were slower. Every setting that saved more than 6% moved the phase error by 2 ps to 13 ps, so none was taken. The loop bench runs 21 minutes of wall time a corner under full load, and signoff queues it 5 to 7 minutes into the spec check, after the oscillator, divider and pump benches with their 30 mismatch samples and the model bench, in the order of the locked rows. The shorter settling runs of doc/design_review.rst section 5 each lose a case that the judged microsecond holds, so the time was cut elsewhere: the oscillator bench runs every point of a band in one ngspice run of 2.5 ns, the drift bench's runs are 2.5 ns long, the PFD and pump bench measures one cycle at each skew, the start-up bench ends at 150 ns, a chain that gives too many feedback edges in the open run skips the closed run, and the tests run beside the sign-off run. The clean-clone runs of 9c2eace and bdb2a03 then took 37.5 and 38.2 minutes, with the spec check at 29.4 and 29.2 minutes and the fault run at 7.7 and 8.6 minutes, so the run time stays over 30 minutes. The loop bench started 6.6 to 7.3 minutes in and took 22 to 23 minutes of wall time, and the loop filter fault's model bench ran in two waves on its two cores.

The drift and start-up benches were then cut. The drift bench's process starts cost only about 0.45 s of each 3.5 s run, and KLU saves about 7%, so one ngspice process for each temperature and supply, with the band pins and vctrl set by alter, saves about 21% (5.42 to 4.28 CPU minutes at tt, the same 77 runs within 10 Hz). The rest is the 1000 trapezoidal steps of each run, and a larger step moves the tank's frequency by MHz. In the start-up bench the count divider bears on no figure and cost a sixth of the run, so a 3 fF capacitor for its clock input stands in. A stop on ten settled feedback periods alone would end the ss run at 125 ns, before the Miller divider regenerates, so the run stops only once the Miller divider's output also swings 0.3 V in each of the last eight periods, and at 150 ns otherwise. settle_ns moves by at most 10 ps, and the bench costs 22% less at ss and 45% to 50% less at tt and ff.

The clean-clone run of dfe18c4 then took 18.6 minutes in all (spec check 14.1, faults 4.3) on an otherwise idle machine, with 106 CPU minutes. The loop bench's settling run cost about 125 CPU seconds for each simulated microsecond there, against 290 s in the loaded runs above, so the run time depends as much on the machine's load as on the benches.

19. Start-up bench stopped on a slipping divider
------------------------------------------------

With the mended Miller divider the start-up bench at tt stopped at 90 ns, once ten feedback periods had settled and the Miller divider's output swung 0.3 V, but one of the last eight periods held 31 tank cycles, so startup_divides read 31.875 and the clean-clone run of bf12ce8 failed that row. The same deck run to 150 ns divides by exactly 32 (settle_ns 56.5 ns). The early stop now also waits until each of the last eight periods holds exactly 32 tank cycles, and at tt it stops at 100 ns with 32.000. Its settle_ns reads 48.66 ns there against 56.5 ns on the full run, because the settling tolerance is taken about the last periods of the run. At ss and ff the stop and the figures are unchanged (145 ns and 95 ns).

20. Drawn Miller divider
------------------------

The divider was drawn with layout/miller.py (doc/layout.rst) and its extracted netlist run on the divider bench of signoff/miller.toml. Each step below was made at ss, where the divider is slowest and the oscillator fastest, with the band search of the bench (extracted netlist, Magic, capacitance only).

**Wire of a single channel.** The first drawing placed every device in one row with one Metal3 track a net above it, and kept the schematic's capacitors (5.4 pF into the quad, 0.86 pF into the cross gates, 0.6 pF into the gain stage). The tracks of the loop's nodes ran 60 µm to 175 µm, and extraction put 43 fF to 79 fF (ground and coupling together) on mixp, mixn, glop and glon against the schematic's 3 fF to 37 fF estimates. No trial from 6.0 GHz to 9.0 GHz divided at ss. With every extracted capacitor removed the same netlist divided at 7.5 GHz, and with the capacitors of any one group of nets removed (mixer output, quad gates, gain stage, sources, gates, tails) it still did not, so the wire of every node of the loop counts.

**Smaller couplings and two channels.** The coupling capacitors were cut to ten to fifteen times the gates that they drive (1.35 pF, 0.22 pF, 0.22 pF, and 0.38 pF from the tank), so that the drawing shrank. Fast nets got a channel above the row with their capacitors above it, and the bias nets, tails and supplies a channel below with theirs. The band at ss was 4.0 GHz (the search's bound) to 6.08 GHz.

**Devices hung from the row's edge.** With every device hung from the row's upper edge, drains and gates lie next to the fast channel, and folded resistors take an odd number of segments with the fast end up. The top at ss rose to 6.57 GHz. Capacitors placed by least squares over their devices, and the large ones split between the two rows, gave 6.39 GHz, and all coupling capacitors above gave a top between 6.5 GHz and 7.0 GHz (single runs).

**Tails in six fingers.** To shorten the row, the mixer and cross-pair tails were drawn as six 16 µm fingers in place of twelve 8 µm ones, at the same 96 µm. The schematic then divided at no frequency from 6.0 GHz to 9.0 GHz at ff, and at tt its low end rose from 4.1 GHz to 5.8 GHz, while the old schematic with the six-finger tails failed at ff in the same way and with twelve fingers divided. The cause inside the device model was not isolated. The tails are twelve fingers again.

**Mirrored core.** The core was redrawn as two mirrored halves about the quad, with the tails at its ends, which took the longest fast tracks from 95 µm to about 40 µm. With the twelve-finger tails the extracted band was 4.08 GHz to 9.03 GHz at tt, 4.85 GHz to 9.25 GHz at ff, and 4.0 GHz to 6.68 GHz at ss.

**Sizing for the wire.** On the extracted netlist, edited device by device, the loop's gain at fin/2 was too low at ss, and the mixer output through the 0.22 pF coupling into the gain stage (a divider of about 0.86) and the weak gain stage (about 1.1 from gap to fbp) were the limits. Smaller or larger capacitance on the quad's gates alone changed little. The sizing that did best on those edits (quad 36 µm, mixer tail 3.2 mA into 170 Ω, gain stage 2.4 mA into 390 Ω with a 40 µm pair, 1.5 pF into the gain stage, 0.43 pF into the cross gates, 2.0 pF into the quad) was drawn. Its extracted band is 5.15 GHz to 10.84 GHz at tt, 4.63 GHz to 11.0 GHz (the search's bound) at ff, and 4.49 GHz to 7.66 GHz at ss, below the 8.4 GHz row and the oscillator's top there. The larger devices and capacitors added wire, so the drawn top at ss is lower than the 8.43 GHz of the edited netlist.

**Bias for ss.** On that drawn sizing's extracted netlist, edited device by device (added fingers carry no new wire, so the figures are optimistic), the mixer and cross-pair tails on the constant-gm line, the quad's gates biased at 0.61 of vdd less the RF replica in place of 0.38, a 45 µm quad and a 3 mA gain stage lifted the top at ss to 8.29 GHz and kept 11.0 GHz at tt and ff. A stronger cross pair on top of that reached 8.40 GHz at ss, but the top at ff fell to 8.38 GHz, as the divider then free-runs near 4.3 GHz there and does not lock. Halving the wire capacitance of the mixer output or of the gain stage's input did more than any one of these changes.

**Gain stage at ff, 125 °C and 1.14 V.** With the gain stage's 2.4 mA taken from the constant-gm line, its loads pulled fbp to 0.51 V at ff devices, 125 °C and 1.14 V, which left the pair in triode, and the schematic divided at no trial. With its tail on the supply-ratio line, whose loads drop a fixed share of vdd, the same case divides from 7.53 GHz to 11.0 GHz.

**Schematic low end at ff.** Every sizing from the smaller couplings on raised the schematic's low end at ff devices and -40 °C above the 6.5 GHz row, which signoff/paprika.toml holds on the schematic: 6.57 GHz with the smaller couplings alone, and 6.71 GHz with the sizing for the wire. Old capacitors with the new devices, a longer mixer load, or any one of the old couplings did not bring it under 6.5 GHz (single runs at 6.2 GHz and 6.3 GHz). The first sizing without its wire loads divides from 5.86 GHz to 11.0 GHz at ff, from 6.27 GHz to 10.97 GHz at ff with 125 °C and 1.14 V, and from 4.90 GHz to 10.67 GHz at ss, and its drawing divides from 4.0 GHz to 6.50 GHz at ss. The drawn block therefore keeps the first sizing, the loop keeps simulating its schematic (pending item miller_in_loop), and divider_high of signoff/miller.toml stands on signoff/pending with its extracted figure. A divider that holds its top against the drawn wire at ss needs more than resizing, for example a faster gain stage than resistor loads allow or a core laid out without channels. The core was then redrawn without channels across it (section 22).

21. Oscillator noise from the bias line
---------------------------------------

**Bias flicker in the tail.** The first phase-noise estimate of the oscillator (paprika/phasenoise.py, schematic, commit 6f1b5c1) gave -92.65 dBc/Hz at 1 MHz at tt and -88.77 dBc/Hz at ff, against about -112 dBc/Hz in the plan. The white part alone was -110.2 dBc/Hz. About 95% of the rest was flicker of the bias block's core (xm1, xm3, xm4, xm2) and of the line's diode xmv2, which the tail mirrors 40 times over. The 1 pF on ibias_vco filters nothing at these offsets. The noise budget then put the oscillator's share of the jitter at 847 fs at tt and 1129 fs at ff against 300 fs planned, and the total at 1.15 ps at ff (model bench and `make budget`, commit c7aa503).

**Larger core devices.** The core devices were made three times wider and longer, with xmv1, xmc1 and xmt alike and a 100 µA diode, which cut the flicker part at 1 MHz by 6.8 dB at tt. The ninefold gate load slowed the core's start, and the start-up bench at ss saw only 6 feedback periods. The change was dropped.

**Filter on the tail line.** The diode xmv2 now drives ibias_vco through a rppd of 780 kΩ into the line's 1 pF and the tail's gates, and a transmission gate shorts the resistor for about 110 ns to 170 ns after enable, so the start-up does not wait on the filter. The start-up bench read 57.73 ns at ss and 50.40 ns at ff, and the vco, pfdcp and divider rows were unchanged. The estimate did not move, because it read each device's flicker at 10 kHz, below the filter's corner, and took it as 1/f from there. It also left out the bias line's thermal noise, which reaches the tail at the offset and was about as large as the flicker at 1 MHz in a test deck of the bias block and tail.

**Larger resistor and an estimate that sees it.** The resistor was doubled to 1.56 MΩ, which lowers its own noise current, and the start-up bench read 58.19 ns at ss and 49.85 ns at ff. The estimate now sweeps each device's whole noise into the held tank over the offsets, 10 kHz to 100 MHz, so flicker, the bias line's thermal noise and the filter all show. At tt the free-running oscillator reads -105.41 dBc/Hz at 1 MHz (white part -110.27 dBc/Hz, baseband part -107.12 dBc/Hz, `make phasenoise`), and the filter resistor itself is now the largest baseband source (54% at 1 MHz). The budget at ff gives 298 fs for the oscillator and 0.378 ps in all (`make budget CORNER=ff`). Leakage of the off devices into the 1.56 MΩ resistor lowers the line by about 8 mV at ff devices, 125 °C and 1.26 V, which cuts the tail current by about 2.4% there, and the vco bench there still held its gain spread within 15% (9.43%).

22. Miller divider redrawn around its wire
------------------------------------------

The one-row drawings lost the divider's top to their wire (section 20). The block was redrawn as a compact core mirrored about the quad (doc/layout.rst, section 1), and the schematic was sized against the wire of that drawing. Each step below was judged by the divider bench at ss, ss with -40 °C (ss_cold), ss with bcs passives (ss_bcs) and ff with 125 °C and 1.14 V (ff_hot), on the schematic carrying the calibrated wire (``make divider-wire``) unless stated.

**Wire apart from the devices.** The extracted one-row netlist of commit c271d56 with every capacitor removed divided from 4.957 GHz to 10.727 GHz at ss, and the schematic from 4.902 GHz to 10.672 GHz. The drawn devices therefore cost nothing, and the sizing only had to answer the wire.

**First sizing on the compact drawing's wire.** The first compact drawing (d37f173) was extracted and its wire written into design/miller_wire.csv. With those loads the first sizing divided up to 7.773 GHz at ss, 9.059 GHz at ss_cold, 7.582 GHz at ss_bcs and 7.500 GHz at ff_hot, against oscillator tops near 8.9 GHz (``make divider-wire SCALE=1.0`` on commit af88127). At ss and 125 °C the loop gain of the mixer, gain stage and quad fell below one.

**Gain stage.** The gain stage's 1 mA into a 16 µm pair became 1.8 mA into a 24 µm pair, and the mixer's 2.4 mA became 2.8 mA into a 32 µm quad with 220 Ω loads. The gain stage keeps 600 Ω loads. With 360 Ω the divider divided at no trial from 8.6 GHz to 9.8 GHz at ss, and 420 Ω and 490 Ω reached 8.6 GHz with less output swing (0.125 V and 0.206 V against 0.241 V, single runs on scratch netlists of this sizing). On the supply-ratio tail of the plan the gain stage's top read 8.84 GHz at ss, 8.14 GHz at ss_cold (the divider ran free there) and 8.77 GHz at ss_bcs, against 9.125 GHz, 10.25 GHz and 9.125 GHz on the constant-gm line (single edge searches of an earlier sizing, whose netlists were not kept), so the gain stage stays on the constant-gm line.

**Gain pair near triode at ff_hot.** With its gates on the cross pair's replica the gain pair kept only 0.30 V from source to drain at ff_hot, and the top fell 0.052 GHz below the oscillator's there. The gain pair now has its own replica (vbgain), which holds its tail's drain at 0.2 V.

**Cross-pair beat and free running.** With a 2.4 mA cross-pair tail the pair's slow astable came through at ss_cold, a beat at -12.8 dBc beside the output at 8.56 GHz, so the tail is 1.6 mA. Couplings of 28 µm or a 32 µm gain pair gave enough loop gain that the divider ran free at ss_cold, and were dropped.

**Limiter.** With one limiter stage the CML divider lost its clock at ss_cold near the top, and at ff_hot near the low end, where the Miller divider's swing is smallest. A second, dc-coupled stage with twice the drive now feeds it.

**One source follower.** One NMOS follower a side with a 1.4 mA sink, in place of the gain stage, divided at no trial from 4.0 GHz to 8.5 GHz at ss, and at none from 7.0 GHz to 8.5 GHz at ss_cold and ss_bcs, with the compact drawing's wire. The gain stage stays, and miller_follower stays on signoff/pending.

**Drawing and result.** The sizing was drawn (commit d8dc586, 190.0 µm × 104.6 µm) and extracted. Its extracted top reads 9.141 GHz at ss, 10.152 GHz at ss_cold, 9.250 GHz at ss_bcs and 9.523 GHz at ff_hot, and its low end at ff_hot 5.340 GHz (doc/layout.rst, section 3). The oscillator's bank was trimmed by 44 fF, which lowered its tops by about 2.5% (to 8.748 GHz at ss) and left vco_high at 8.335 GHz at ff with wcs passives (vco bench on the schematic with the new divider).

**Model start-up at ff.** The clean-clone run of af88127, with the first sizing of the compact core (0.6 pF couplings into the quad), failed at ff because the model bench's start-up run saw only 4 settled periods at its end. The divider ran free for about 10 ns after enable (the CML divider's clock at 2.29 GHz) before the tank took it over, and the run, which stops 14 ns after the clock first rises, ended early. The present divider settles there in 49.0 ns on the schematic and 51.1 ns extracted.

**Kick in the wrong quadrature.** In the edge-noise slew run at ff the present divider stayed balanced, so the slews of its stages were those of noise and the jitter estimate came out at 50.6 ps. The run's one fin/2 kick fell in the quadrature that a regenerative divider does not amplify: with a sine source of the same frequency the divider divided at once when the source started at phase 0, and only after about 3 ns at phase 90°, and with the oscillator it stayed balanced for 15 ns. A second kick 0.5 ns later, in the other quadrature, now follows in the slew run and in the loop's transistor run, and the slew run fails if a stage of the divider swings less than 0.2 V.

**Model bench time-out with the drawn divider.** In the clean-clone run of 2358d2d the model bench at tt passed its 20-minute allowance and gave no value, so bandwidth, phase_margin, lock_time and jitter failed there. Its phase-noise runs, 24 charge kicks and .noise at 32 held points, simulated the extracted divider as the tank's load, and the bench took 1219 CPU seconds at ff (20.3 minutes), against 6.6 to 6.9 CPU minutes a corner in the clean-clone run of bf56bd3. Those runs now take the divider's schematic with the extracted wire, as the held decks of the edge noise already did, and the bench at tt took 637 CPU seconds (7.7 minutes of wall time on a lightly loaded machine, commit 09afa11).

23. Oscillator cut from the supply
----------------------------------

The supply term of the drift was screened on the schematic with the 21 runs of section 12 (one band a corner, vctrl at 0.575 V, -40 °C and 125 °C, 1.14 V and 1.26 V, 2.5 ns runs read from 1.0 ns as in the drift bench). The pushing below is the frequency change from 1.14 V to 1.26 V per volt at -40 °C and 125 °C, at tt, ss and ff in turn. Each case is a scratch netlist of this design with the change named, and the netlists were not kept. The design on main is unchanged by this section.

**A kick that set the tank's common mode.** The oscillator deck starts the tank with ``.ic`` at 0.6 of the deck's supply. With the core on a fixed supply and the rest on avdd, that put the tank's common mode 72 mV apart between the two supplies, and the varactor's coupling capacitors held the offset through the run, which read +227 to +334 MHz/V of pushing that was not there. Started by a 2 mA, 40 ps current kick from the operating point, the same case read -15 to -21 MHz/V. For the core on avdd, as on main, the ``.ic`` kick starts near the true common mode: at tt the 2.5 ns reading lies within 4.4 MHz of a reading from 27 ns to 30 ns, and gives 1028 MHz/V against 985 MHz/V there. The pushing bench keeps the oscillator deck's kick, and a core on a node of its own needs a kick from its operating point.

**Split of the supply term.** With the current kick, fixing one path at a time gives the table below.

== ============================================================ =====================================
#  Case                                                         Pushing tt, ss, ff (MHz/V)
== ============================================================ =====================================
9  Design on main                                               -879/-898, -1064/-885, -961/-972
10 Varactor gate held at 1.05 V by an ideal source              -315/-382, -447/-372, -384/-422
11 As 10, tail an ideal 1.9 mA source                           +9/+21, -16/+5, +33/+45
12 As 11, core on an ideal 1.2 V, loads on avdd                 -19/-21, -16/-15, -20/-16
== ============================================================ =====================================

The varactor's gate at 0.875 of avdd gives about -560 MHz/V and the tail about -300 to -450 MHz/V. The tank's common mode following avdd costs little, and so do the Miller divider's and the output buffer's loads on the tank. With the tail ideal and the gate fixed the temperature term is -25 MHz over the range, as with attempt 7 of section 12. The tail carries 1.66 mA at 1.14 V and 1.85 mA at 1.26 V at -40 °C (tt), as it has 20 mV to 100 mV across it at the operating point and sits in triode, where its drain sets its current and its gate barely does. The constant-gm reference itself moves 7.3% from 1.14 V to 1.26 V (operating point at tt), because M4's drain follows the supply. An amplifier that holds the drains of M3 and M4 equal cut that to 0.02% in a scratch bias block.

**Varactor gate on a shunt regulator.** The gate line was taken from a node fed from avdd through 10 kΩ and held by an NMOS shunt and an amplifier at 1.89 times the constant-gm line's voltage (0.56 V at tt), with the bias block's amplifier on its drains. The pushing read -304/-763, -297/-810 and -373/-795 MHz/V, and the temperature term rose to -135 MHz to -204 MHz. The line's voltage rises with temperature (0.537 V at -40 °C to 0.638 V at 125 °C, tt), so at 125 °C the node's target passed what 1.14 V can feed and the node followed avdd. A diode at a quarter of that current density falls 43 mV to 51 mV over the range, about what the oscillator's temperature term needs, but it reads 0.304 V, 0.338 V and 0.376 V at ff, tt and ss (27 °C), so a gate line three times its voltage would move the bands by about ±100 MHz between the process corners and would pass 1.14 V at ss and -40 °C. A reference that holds near 1.05 V over process, temperature and supply would be needed, and none was built.

**Regulated node, candidate (a).** The core was put on an ideal 0.99 V node, the dropout of a pass device at ss, 1.14 V and 125 °C, with the rest of the design unchanged. It did not oscillate at ss at -40 °C and 27 °C, its swing at ss and 125 °C was 0.32 V against 0.88 V on avdd, and the temperature term rose to -157 MHz at tt. Its pushing was -88/-52 MHz/V at tt and -56/-44 MHz/V at ff. The complementary core needs about 1.1 V across its two pairs at ss and -40 °C, so a regulated node below 1.0 V leaves it no tail, as the design review foresaw.

**Tail servo, candidate (b).** A replica of the tail, one fortieth of it, carried one fortieth of the reference current with its drain held by an amplifier at the tail's mean drain voltage, and the tail took the replica's gate. With the varactor gate held at 1.05 V the pushing read -425/-571, -413/-574 and -501/-605 MHz/V, and -417/-580 MHz/V at tt with the line filter bypassed. The replica's drain sat within 15 mV of the tail's mean, yet the core's current still rose from 2.00 mA to 2.32 mA (tt, 27 °C), because the tail swings at twice the oscillator's frequency deep in triode and its mean current is not its current at the mean drain voltage. A servo on the measured current instead, through a sense resistor in the core's supply, settles in microseconds, so a 2.5 ns oscillator run would read its operating point and not its steady state, and every oscillator bench would need runs about a hundred times longer. Its amplifier's noise reaches the tail as the noise voltage over the sense resistor, which gives about -87 dBc/Hz at 1 MHz for 50 nV/√Hz over 20 Ω by hand, far above the oscillator's budget.

**Wider tail.** A tail five and ten times wider at the same current, so that its overdrive falls, read -339/-392, -417/-351, -366/-456 MHz/V and -338/-316, -647/-304, -346/-350 MHz/V, and its current at -40 °C fell to 0.3 mA to 1.3 mA. It still has too little voltage across it to leave triode.

**Changed topology, an NMOS-only core on a centre tap.** The PMOS pair was removed and the coil split into two 0.5 nH halves whose tap takes the tank's common mode, so the tail keeps about 0.25 V and is a current source. On an ideal 0.7 V tap with a 3 mA tail and the varactor gate at 1.05 V the pushing fell to -13/-56, -13/-56 and +7/-36 MHz/V, within the 100 MHz/V of the pushing row. The PMOS pair's 130 fF had gone, so the band sat at 9.48 GHz at tt, the swing fell to 0.52 V to 0.92 V, and the temperature term with the constant-gm tail was -108 MHz to -181 MHz. The tap then came from an NMOS follower on a shunt-regulated 1.05 V node, which held that node at 1.042 V, but the follower's gate-source drop left the tap at 0.547 V and the tail 24 mV, and the core barely oscillated. Fed from the top by a PMOS current source with no tail, the core oscillated weakly at -40 °C (0.07 V to 0.2 V of swing at ss) and its current still rose 7% to 10% with the supply. The topology cuts the supply term, but its tap supply, its swing at ss and -40 °C, its temperature term and the Miller divider's input common mode are not yet designed.

**Result.** No cut landed. The pushing bench reads 1152.9 MHz/V to 1169.8 MHz/V on main (band 7, tt, ss and ff), and drift_low and drift_high keep failing. The varactor gate needs a line near 1.05 V that does not follow avdd, which a shunt regulator gives, and the core's current needs a current source with room to leave triode, which only a change of the core's topology gives on a 1.14 V supply. A calibrated band on main moves by about -225 MHz at a fixed control voltage between -40 °C at 1.14 V and 125 °C at 1.26 V (-225.0, -224.0 and -226.8 MHz at tt, ss and ff), so the tracking path of the plan would need ±281 MHz to ±284 MHz with its 25% margin, against the ±50 MHz that the plan's 10 fF buys.

**Attempt 7 not rebuilt.** The temperature fix of section 12 lived on a line whose netlists were not kept. Its drift bench still failed the window at every corner (0.296 V to 0.944 V at ss), and the supply term above dominates, so it was not rebuilt on main.

24. Oscillator top at fast devices and heat
-------------------------------------------

**Top under 8.2 GHz at ff, 125 °C and 1.26 V.** With ff devices, bcs passives, 125 °C and 1.26 V the top of band 7 at vctrl 0.80 V settled at 8.143 GHz, against 8.2 GHz (vco bench with the top level's tank wire, read 80 ns after the kick, commit bfd4cce). No bench had run that case. The crossings ran fast devices hot only at 1.14 V, where the top is about 0.14 GHz higher because the oscillator pushes about -1.15 GHz/V, and the vco bench's deck left out the top level's tank wire (cw_tankp and cw_tankn, 8 fF a side), which costs about 44 MHz at ff. The deck now takes that wire from spice/paprika.sp, and the row vco_high_hot pins the vco bench to ff at 125 °C and 1.26 V.

**Short readings off the settled top.** The vco bench read every point 1.0 ns to 2.5 ns after its ``.ic`` kick. Once the tank swings, the varactor's gate line takes up the change of the tank's common mode and of the varactor's mean gate charge through its 10 kΩ feeds and the gate divider, with a time constant near 30 ns. At ff, 125 °C and 1.26 V the divider node vgb sat 14 mV under its operating point 2 ns after the kick and the top fell 9.9 MHz by 80 ns. The short reading of the top lies 26.6 MHz above to 16.4 MHz below the settled one over the corners and crossings (top_settling_mhz, section 6 of doc/crossings.rst). A current kick from the operating point, and a ``.ic`` at the tank's oscillating common mode, both left the gate line 10 mV to 26 mV low (scratch runs). The bench now reads the top from a run of its own, 80 ns after the kick, and keeps the short runs for the other points.

**The tail line's climb is numerical.** In long runs the tail line ibias_vco climbed about 17 mV/µs, as if the tail's gate gave out about 24 nA (scratch runs of the top level's wiring with the line held at vdiode, ff, 125 °C, 1.26 V). The tail device alone, its drain swung ±0.15 V at 16 GHz and its gate fed through 1.4 MΩ, climbed 1.6 mV, 5.2 mV and 24 mV in 18 ns at steps of 1 ps, 0.25 ps and 0.1 ps with ngspice's reltol of 1e-3, and 0.01 mV with reltol 1e-6, and its dc gate current is 1.6 nA to 6.7 nA into the gate over the drain's swing. The climb is therefore the solver's tolerance on the tail's large capacitive current, not a drift of the circuit, and the line and its 1.56 MΩ filter are unchanged.

**Step bias.** At 2.5 ps (50 steps a cycle) the trapezoidal rule reads the frequency about 0.13% low. In 10 ns runs of the vco bench's deck at ff, 125 °C and 1.26 V with the 44 fF trim, the top read 8.1525 GHz at the bench's step and tolerance, 8.1617 GHz at a 1 ps step with reltol 1e-4 and 8.1620 GHz at 1 ps with 1e-5 (scratch runs). The bench's figures therefore sit about 10 MHz under a converged run, on the safe side for vco_high.

**Trim.** The trim across the tank was screened on scratch copies of the vco bench's deck (top of band 7 at 0.80 V read at 80 ns, bottom of band 0 at 0.35 V and ss tops read at 1.0 ns to 2.5 ns), as below in GHz. ss_bcs is ss devices with bcs passives at 125 °C and 1.14 V.

============================================ ====== ====== ====== ======
Case                                         44 fF  26 fF  22 fF  11 fF
============================================ ====== ====== ====== ======
top, ff, bcs, 125 °C, 1.26 V                 8.144  8.323  8.367  8.483
top, ff, wcs, 125 °C, 1.26 V                 8.068  8.280  8.332  8.471
top, ss, short reading                       8.603  8.860  8.924  9.094
top, ss_bcs, short reading                   8.721  8.940  8.993  9.136
bottom, ss_bcs                               7.536  7.679  7.713  7.804
============================================ ====== ====== ====== ======

11 fF took the bottom at ss_bcs over 7.8 GHz and the top at ss within 0.05 GHz of the Miller divider's 9.141 GHz. 26 fF (cap_cmim of 4.15 µm square) was taken. The top clears 8.2 GHz by 0.080 GHz at ff with wcs passives, 125 °C and 1.26 V, the bottom at ss_bcs stays 0.121 GHz under 7.8 GHz, and the extracted Miller divider clears the oscillator's top by 0.296 GHz at ss and 0.325 GHz at ss_bcs (divider bench, commit 2ec3712). The smaller trim leaves the varactor more of the tank, and band 0's gain spread fell from 15.92% to 14.70% at ff with wcs passives and from 20.72% to 19.97% there at 125 °C and 1.26 V.

**Long run.** ``make vco-settling CORNER=ff AT="temp=125 vdd=1.26"`` on commit 2ec3712 carried the vco bench's top run on to 300 ns, at the bench's step and at a 1 ps step with reltol 1e-4. The table below gives the top in GHz.

====================================== ============ ======= ======= =======
Run                                    1.0-2.5 ns   80 ns   150 ns  300 ns
====================================== ============ ======= ======= =======
bench's step and tolerance             8.3346       8.3229  8.3211  8.3190
1 ps step, reltol 1e-4                 8.3443       8.3336  8.3327  8.3324
====================================== ============ ======= ======= =======

The bench's 8.3229 GHz lies 3.9 MHz above its own run at 300 ns, where the tail line has crept 6 mV by the solver's tolerance, and 9.5 MHz under the converged run at 300 ns, which moved 0.25 MHz from 150 ns to 300 ns. The 80 ns reading therefore holds the settled top to within about 1 MHz, and the rest is the step bias above, on the safe side. The run took 14 CPU minutes at the bench's step and 36 at 1 ps. A scratch deck of the top level's own wiring (spice/paprika.sp without the PFD, pump and ota, the extracted divider with the CML, TSPC and CMOS dividers as its load, vctrl held at 0.80 V, a 10 fC kick into tankp, 2 ps step) read 8.3522 GHz from 2 ns to 4 ns and 8.3242 GHz from 144 ns to 146 ns with the 26 fF trim, 1.3 MHz above the bench.
