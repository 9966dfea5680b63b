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
