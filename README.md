# paprika-lc

paprika-lc is an 8.0 GHz integer-N charge-pump PLL for the half-rate transmitter of a 16 Gb/s serial link, on IHP SG13G2 at 1.2 V. It multiplies a 250 MHz reference by 32 with a 2 MHz loop. An LC oscillator with a 3-bit switched capacitor bank and a MOS varactor sets the frequency, and its first divider is a regenerative (Miller) divider, whose wide range lets one fixed divider follow the whole oscillator band at every corner. A CML static divider, a TSPC divider and a static CMOS divide-by-4 complete the feedback path.

```
 ref_clk 250M ─┬─► PFD ─► CP+ota ─► filter ─► vctrl ─► VCO ─┬─► outbuf ─► clk_out_p/n 8G
               │    ▲                              band[2:0]─┤(coil, pi model)
               │    └── 250M ◄ CMOS/4 ◄ TSPC/2 ◄ CML/2 ◄ Miller/2 ◄┘
               │                 1G        2G      4G
               │    250M ─► CMOS/4 ─► fb_count 62.5M ─┐
               └─► /2 ─► clk_logic 125M ─► logic (sequencer, registers, band search, lock)
```

The analog blocks are hand-written SPICE subcircuits in spice/, one block a file, with the reason for each size beside the device. spice/paprika.sp connects them. The logic in rtl/ brings the loop up, searches the band and watches lock, and the behavioural loop model in model/ runs it through d_cosim. The Miller divider is drawn by layout/miller.py and checked in a configuration of its own, signoff/miller.toml (doc/layout.rst). The logic goes through the kit's stock OpenROAD flow (doc/flow.rst), the noise budget in model/budget.py estimates the jitter by source (doc/phasenoise.rst, doc/circuitnoise.rst), and doc/datasheet.rst is written from the last signoff run. The transistor benches tie the band and enable pins to preset levels.

## Use

The project needs ngspice, OpenVAF, Icarus Verilog, KLayout, Yosys, OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`, the Python packages of requirements.txt and the sign-off command `signoff`, which is installed on the design machines, with the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff` is signed off; SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending.

```
make setup     # apt and pip packages
make check     # tests of the measurement code, build, and signoff run on every configuration
```

One bench at one corner while designing:

| Command | Runs |
|---|---|
| `make loop CORNER=tt` | block values for the loop, the model's response to a 200 ps reference step, ten reference cycles on transistors started in lock, the settling run (fitted behavioural oscillator through a copy of cmosdiv4's output stage) with the same step once settled, and the model's agreement with the transistors |
| `make model CORNER=ff` | every block value, the loop equations, the model's cold start with the logic and its runaway case, and the noise budget's jitter |
| `make budget CORNER=ss` | the noise budget by source at one corner, an estimate (model/budget.py) |
| `make phasenoise`, `make circuitnoise` | the oscillator's phase noise alone (doc/phasenoise.rst), or the pump, filter and edge noise alone (doc/circuitnoise.rst), at `CORNER` |
| `make divider CORNER=ss FIN=6.5e9` | the Miller divider bench at one input frequency |
| `make vco`, `make chain`, `make pfdcp`, `make startup`, `make drift` | the oscillator, divider chain, PFD and pump, start-up and drift benches at `CORNER` |
| `make startup-settling CORNER=ss` | the start-up bench's deck run on for 1 µs, to a tenth of a count, outside CI (doc/startup.rst) |
| `make crossings` | the block benches at the corner crossings, outside CI, one run at a time, with a summary in build/crossings (doc/crossings.rst) |
| `make flow` | the logic of rtl/ through the stock OpenROAD flow, with its slack at the slow and fast corners and its violations (doc/flow.rst) |
| `make datasheet` | doc/datasheet.rst and its plots from the last `make signoff` or `make check` in build/signoff |
| `make layout` | the Miller divider's GDS into build/layout, its DRC and LVS, its extracted netlist (capacitance only) and doc/miller_layout.png |
| `make tables` | gm/ID and delay tables of sg13_lv MOS into build/tables |
| `make test` | the tests of the measurement code |

`signoff` is the project's sign-off and is not part of this repository. It runs every bench of signoff/paprika.toml at the three locked corners (tt; ss at 1.14 V and 125 °C with wcs passives; ff at 1.26 V and -40 °C with bcs passives), with ten fixed-seed mismatch samples at each corner for the static phase error, and holds each figure to the locked limits in signoff/paprika.limits.toml. It also runs signoff/miller.toml, which holds the drawn Miller divider to the kit's DRC deck and to LVS, and runs the divider bench on its extracted netlist at the same corners against signoff/miller.limits.toml.

## Blocks

Each block below is one flat subcircuit of kit devices. The coil is the only model of the project's own, because the kit has no inductor model.

| Block | Ports | Built |
|---|---|---|
| bias | en iref_cp ibias_cml ibias_vco vmid vdd vss | constant-gm core with start-up, 10 µA pump reference from vdd across rppd, vmid divider, oscillator tail line low-passed by 1.56 MΩ of rppd with a bypass for about 0.1 µs after enable |
| pfd | ref fb up upb dn dnb vdd vss | tri-state, transistor flip-flops, reset overlap 0.17 ns to 0.27 ns |
| chargepump | up upb dn dnb hold vmid iref dummy vctrl vdd vss | 50 µA current steering, up source servoed through a replica, hold to vmid |
| ota | inp inn out iref vdd vss | unity-gain buffer holding the dummy node at vctrl |
| loopfilter | vctrl vss | 5.77 kΩ rppd, 84 pF and 6.0 pF cap_cmim |
| vco | vctrl band0 band1 band2 en ibias tankp tankn vdd vss | NMOS and PMOS cross-coupled, 3-bit bank, capacitor-coupled sg13_lv_nmos varactor |
| coil | tankp tankn | pi model, 1.0 nH, Q of 11 at 8 GHz |
| miller | inp inn ibias outp outn vdd vss | Gilbert mixer with a capacitor-coupled cross pair on a supply-ratio tail made in the block, replica bias, CML gain stage into the quad, limiter |
| cmldiv2 | inp inn ibias clk2 vdd vss | two CML latches and a CML-to-CMOS stage |
| tspcdiv2 | clk q vdd vss | TSPC divide-by-2 |
| cmosdiv4 | clk rstb q vdd vss | static CMOS divide-by-4, used for the feedback and the count clock |
| outbuf | inp inn ibias outp outn vdd vss | two CML stages into 50 fF a side |

The gate-voltage lines ibias_cml and ibias_vco come from a diode-connected sg13_lv_nmos (w=2u l=0.5u) at 50 µA, and a tail of N µA is l=0.5u with a width of N/25 µm. The Miller divider's mixer and cross-pair tails take a supply-ratio current that the block makes itself (0.55 vdd across a 13.2 kΩ rppd, held by an error amplifier), because a constant-gm tail rises with heat and put the quad in triode at ff devices and 125 °C. Its feedback returns through a CML gain stage, not through the one source follower that the specification describes, because one follower left the divider below the oscillator's top at ss (signoff/pending, miller_follower). The ota's bias is taken from ibias_cml. The pump's unused current is steered into the node dummy, which the ota holds at vctrl, so the pump has that port beyond the plan's list, and the oscillator has an ibias port for its tail.

The Miller divider is the one drawn block. layout/miller.py places the kit's PCells in a core mirrored about the switching quad, two tiers of devices between the couplings that the mixer drives above and the couplings into the quad below, with the reference and its decoupling capacitors beside it (doc/layout.rst). The cell is 176.8 µm × 101.2 µm, passes the kit's DRC deck and LVS, and its extracted netlist (capacitance only) is judged in signoff/miller.toml. The loop's configuration still simulates the divider's schematic, which carries no wire loads now that the drawing exists, because the extracted divider's top at ss lies below the oscillator's (signoff/pending, miller_in_loop).

![Layout of the Miller divider](doc/miller_layout.png)

## Logic

The logic in rtl/ runs on cfg_clk (125 MHz) with paprika_logic as its top. After reset it enables the bias, oscillator and dividers, releases the divider reset one cycle later and waits 500 cycles (4 µs) past the measured start-up. It then holds vctrl at vmid with the pump off and searches the band, counting fb_count over 512 cfg_clk cycles (1024 reference cycles, 256 counts at 8.0 GHz) after 16 cycles of settling in each trial. When the three trials all read high, band 0 is counted in a fourth trial. The pump is enabled on the chosen band, and lock is declared after two windows within the lock tolerance. Lock is cleared, and the sticky loss-of-lock flag set, by two consecutive windows outside the tolerance, by one window more than a count beyond it, or by a count error summed over the windows since lock was declared that exceeds two counts. The last rule catches a loop whose frequency is steadily off by less than the tolerance, because a loop in phase lock keeps that sum within one count. With auto_relock set the search then runs again. Setting manual band, or writing a new band while it is set, applies the register's band through the sequencer with lock judged again, and clearing it starts a band search, so the band never changes under a declared lock. The feedback count crosses into cfg_clk only as a Gray count through a two-flop synchroniser. Registers become writable on the third cfg_clk edge after rst_n rises, because the reset is released through a synchroniser.

The registers are listed below. Unlisted addresses, 0x2 among them, read 0 and ignore writes. The pump current is fixed, so there is no gain register.

| Address | Register | Bits | Field | Reset | Access |
|---|---|---|---|---|---|
| 0x0 | control | 0 | enable | 1 | read, write |
| | | 1 | auto_relock | 1 | read, write |
| | | 2 | manual band | 0 | read, write |
| 0x1 | band | 2:0 | band used while manual band is set | 4 | read, write |
| 0x3 | lock tolerance | 3:0 | lock within ±N counts; loss on two windows outside ±N or one beyond ±(N+1) | 1 | read, write |
| 0x4 | status | 0 | lock | 0 | read |
| | | 1 | loss of lock, sticky | 0 | read, write 1 to clear |
| | | 2 | cal_fail | 0 | read |
| | | 5:3 | state (0 off, 1 start-up wait, 2 search, 3 tracking, 4 calibration failed) | 0 | read |
| 0x5 | last count | 7:0 | count of the last window, search trials included | 0 | read |
| 0x6 | last count | 1:0 | bits 9:8 of the count that the last read of 0x5 returned | 0 | read |

`make logic` runs the closed-loop bench and the reset test in Icarus through signoff (benches/logic.py), and `make rtl-lint` runs Verilator's lint on rtl/. The closed-loop bench reads the oscillator's band ends at each corner from tests/cases/vco_bands.txt, written by tests/cases/vco_bands.py from vco bench logs. Its loop is a first-order model of the pump and filter written in the bench, not the Verilog-A model and not transistors. The count crossing is checked to change exactly one bit for each fb_count edge, so a binary count in place of the Gray count fails the bench.

The register port has no read strobe, so the count is copied when reg_addr moves to 0x5, and both bytes are read from that copy. A reader that stays on 0x5 sees one window until the address moves away.

The run of `signoff sim signoff/paprika.toml logic --corner tt` on the logic and benches of commit 2bbf657 passed all 30 cases, with no unknown output bit after reset. In its loop model the mid-band case at tt locks 21.07 µs after the band search starts (three trials and two lock windows), and the four-trial case band_zero locks in 25.31 µs. Yosys (`read_slang`, `synth -top paprika_logic`) maps the logic to 1464 generic cells, 253 of them flip-flops, with no latch.

## Logic flow

The logic of rtl/ goes through the kit's stock OpenROAD flow scripts for ihp-sg13g2 with no change to the installed flow (doc/flow.rst). flow/config.mk repairs the slow and fast Liberty corners together, and flow/constraint.sdc sets cfg_clk at 125 MHz and fb_count at 62.5 MHz as asynchronous clocks with a 5% derate early and late. flow/run.sh then times the routed result at each corner alone, in its own openroad session with the flow's parasitics, and reads the detailed router's and the antenna checker's violations. The flow bench (`make flow`, benches/flow.py) prints the worst setup and hold slack over both corners and the violations, for the rows flow_setup, flow_hold and flow_violations. The flow's own `make lvs` fails as installed and is not run.

## Model

The behavioural loop model runs in ngspice and takes every parameter from block runs at its own corner (paprika/blocks.py): each band's curve at three control voltages, a cubic fit of the lock band in 10 mV steps, the pump's up and down currents, the net charge of the transistor PFD and pump at twelve skews with vctrl held at the lock point, the filter's R, C1 and C2 from a small-signal run, the Miller divider's range and the start-up time. Its oscillator (model/bandvco.va) integrates phase and emits the feedback and count clocks as smooth functions of that phase, and stops dividing above the Miller divider's measured range. The pump and filter are Verilog-A, the PFD is XSPICE flip-flops with every delay set, and the logic of rtl/ runs through d_cosim in Icarus (model/paprika_logic_cosim.sv). Near zero skew the transistor PFD and pump deliver about 1.5 fC more than the static current, of the skew's sign, so the charge is fitted as Q0 + I s + qx tanh(s/sx), and the model pump (model/pump.va) adds qx tanh(w/sx) to each lone pulse of width w. paprika/loopeq.py gives the closed-loop -3 dB bandwidth, the crossover and the phase margin with the pump's gain taken as the fitted slope at zero skew, I + qx/sx, which is 1.2 to 1.3 times the static current. The loop filter is sized for that gain. Every run compiles the Verilog-A into its own folder, and an unknown model parameter in a log fails the run.

The model bench (`make model CORNER=ff`) runs one run from reset with the logic acting. Its first lock is the cold start, and the oscillator is then pushed to 1.05 times the divider's measured top, so that the feedback slows, lock is lost and the search brings the loop back (the runaway case). The loop bench compares the model with the transistors on the response to a 200 ps reference step.

## Noise budget

ngspice's devices are silent in transient, so every jitter and phase-noise figure of this project is an estimate from simulated sensitivities and device noise. model/budget.py takes the oscillator's free-running phase noise from its impulse sensitivity function (24 charge kicks in one transient at the lock point) and the device noise of .noise at 32 bias points of one cycle (paprika/phasenoise.py, doc/phasenoise.rst). The pump, the filter's resistors, the PFD, the dividers and the output buffer come from .noise at their held operating points (paprika/circuitnoise.py, doc/circuitnoise.rst). The reference is the stated input of -140 dBc/Hz at 10 kHz falling at 10 dB a decade to a floor of -155 dBc/Hz, not a result. Each source is shaped by the loop's transfer with the model's fitted oscillator gain, pump gain and filter at the corner, and the sum is integrated from 10 kHz to 100 MHz. The model bench prints that total as model.jitter_ps and writes the spectra by source into its folder as budget.json. `make budget CORNER=ff` prints the budget by source at one corner.

The budget by source from the clean-clone run of bf56bd3 is below, in fs rms from 10 kHz to 100 MHz. Every figure is an estimate from the schematic. The free-running oscillator reads -105.4 dBc/Hz at 1 MHz at tt (-106.7 dBc/Hz at ss, -103.1 dBc/Hz at ff) with its tail line filtered in the bias block. Without that filter the bias core's flicker put it at -92.7 dBc/Hz and the total at 1.15 ps at ff (doc/failures.rst, section 21). The divider and PFD figures count each stage's noise slower than an edge with the full gain of its held crossing, so they read high (doc/circuitnoise.rst).

| Source | tt | ss | ff | Plan |
|---|---|---|---|---|
| Oscillator | 266 | 178 | 298 | 300 |
| Pump | 191 | 234 | 148 | 300 with the filter |
| Loop filter resistors | 151 | 197 | 117 | |
| Dividers and PFD | 160 | 245 | 132 | 300 |
| Reference (stated input) | 34 | 34 | 36 | 200 |
| Output buffer | 4 | 6 | 4 | 150 |
| Total (row jitter, at most 1500) | 396 | 432 | 378 | 580 |

## Results

The figures below come from the signoff run of .ci/run on a clean clone of commit bf56bd3, and the run of d39d76c reads the same. signoff/paprika.toml simulates every block's schematic, the Miller divider's without wire loads, and signoff/miller.toml runs the drawn divider's extracted netlist; each row says which. Model figures come from the behavioural model fitted at each corner. Rows marked pending are on signoff/pending with their reason.

| Row | Limit | tt | ss | ff | Run | State |
|---|---|---|---|---|---|---|
| vco_low (GHz) | ≤ 7.8 | 7.468 | 7.493 | 7.408 | vco bench, schematic | met |
| vco_high (GHz) | ≥ 8.2 | 8.780 | 8.973 | 8.536 | vco bench, schematic | met |
| vco_overlap (band) | ≥ 0.3333 | 0.507 | 0.455 | 0.564 | vco bench, schematic | met |
| divider_low (GHz) | ≤ 6.5 | 5.148 | 4.902 | 5.887 | divider bench, schematic without wire loads | met |
| divider_high (GHz) | ≥ 8.4 | 11.0 (search bound) | 10.672 | 11.0 (search bound) | divider bench, schematic without wire loads | met |
| divider_low (GHz), miller | ≤ 6.5 | 4.0 (search bound) | 4.0 (search bound) | 4.027 | divider bench of signoff/miller.toml, extracted | met |
| divider_high (GHz), miller | ≥ 8.4 | 8.512 | 6.500 | 9.031 | divider bench of signoff/miller.toml, extracted | pending (ss) |
| DRC, LVS of the drawn divider | 0 errors, match | pass, 71 devices and 7 ports | | | signoff/miller.toml | met |
| spur (dBc) | ≤ -42 | -91.5 | -91.7 | -91.0 | pfdcp bench, schematic | met |
| phase_offset (ps), worst of 10 samples | ≤ 20 | 13.3 | 13.2 | 15.7 | pfdcp bench, schematic, mismatch | met |
| bandwidth (MHz) | 1.4 to 2.6 | 1.854 | 1.957 | 2.143 | model bench, model with the fitted pump charge | met |
| phase_margin (°) | ≥ 55 | 60.96 | 60.58 | 60.81 | model bench, model | met |
| lock_time (µs) | ≤ 30 | 21.08 | 21.08 | 21.08 | model bench, model cold start with the logic | met |
| jitter (ps), estimate | ≤ 1.5 | 0.396 | 0.432 | 0.378 | model bench, noise budget from schematic sensitivities and .noise | met |
| jitter_stretch (ps), estimate | ≤ 1.2 | 0.396 | 0.432 | 0.378 | as jitter | met (stretch) |
| lock_typical | 1 | 1 | | | loop bench, schematic | met |
| lock | 1 | 1 | 1 | 1 | loop bench, schematic | met |
| model_agreement (%) | ≤ 20 | 3.9 | 1.5 | 6.5 | loop bench, model against schematic | met |
| power (mW) | ≤ 35 | 19.17 | | | loop bench, transistor run, schematic | met |
| logic_bench (failures) | 0 | 0 | | | logic bench, Icarus | met |
| logic_cases | ≥ 2 | 30 | | | logic bench, Icarus | met |
| logic_reset (unknown outputs) | 0 | 0 | | | reset test, Icarus | met |
| flow_setup (ns) | ≥ 0 | 1.395 | | | flow bench, worst of the slow and fast corners with 5% derate | met |
| flow_hold (ns) | ≥ 0 | 0.065 | | | flow bench, as flow_setup | met |
| flow_violations | 0 | 0 | | | flow bench, detailed route and antenna check | met |

The project's own rows, from the same run, are below.

| Row | Limit | tt | ss | ff | State |
|---|---|---|---|---|---|
| divider_margin (GHz), schematic without wire loads | ≥ 0 | 2.221 | 1.699 | 2.464 | met |
| divider margin (GHz), extracted (printed by the divider bench of signoff/miller.toml, no row there) | | -0.060 | -2.245 | 0.675 | not held |
| divider_headroom (mV) | ≥ 100 | 157.0 | 151.3 | 174.6 | met |
| divider_margin_hot, divider_headroom_hot (ff devices, 125 °C, 1.14 V) | ≥ 0 GHz, ≥ 100 mV | | | 2.359, 182.1 | met |
| chain_low, chain_high | 1 | 1, 1 | 1, 1 | 1, 1 | met |
| chain_headroom (mV) | ≥ 100 | 215.3 | 154.0 | 300.4 | met |
| vco_gain_spread (%) | ≤ 15 | 4.7 | 7.8 | 1.5 | met |
| outbuf_swing (Vppd) | ≥ 0.5 | 0.941 | 0.890 | 0.923 | met |
| startup_time (ns) | ≤ 100 | 47.97 | 58.19 | 49.85 | met |
| startup_divides (oscillator cycles in each of the last eight feedback periods) | 31.9 to 32.1 | 32.000 | 32.000 | 32.000 | met |
| settle_offset (ps) | -20 to 20 | -5.15 | -14.97 | -2.47 | met |
| drift_low (V) | ≥ 0.35 | 0.1 (search bound) | 0.124 | 0.1 (search bound) | pending |
| drift_high (V) | ≤ 0.80 | 1.1 (search bound) | 1.1 (search bound) | 1.1 (search bound) | pending |

Stretch rows: the divider's 6.0 GHz to 9.0 GHz is met on the schematic without wire loads at every corner (10.672 GHz at ss). On the extracted netlist the low end is met (4.027 GHz at worst, ff) and the top is missed at tt and ss (8.512 GHz and 6.500 GHz). The jitter estimate meets the 1.2 ps stretch row at every corner (0.432 ps at worst, ss).

The model bench fits the model at each corner. The transistor PFD and pump's net charge, fitted at the lock point, gives a pump gain at zero skew of 63.4 µA at tt, 54.4 µA at ss and 82.2 µA at ff, against static currents of 52.2 µA, 43.1 µA and 63.6 µA. With that gain the open-loop crossover is 1.202 MHz at tt (1.239 MHz at ss, 1.398 MHz at ff) with 1.69 dB of peaking (1.44 dB, 1.78 dB). Its run from reset with the logic acting picks band 3 at tt and ss and band 4 at ff, and declares lock 21.08 µs after the band search starts (three trials and two lock windows). The oscillator is then pushed above the Miller divider's measured range, lock is lost, and the search brings the loop back to lock at every corner.

The loop bench's transistor run puts every block on transistors for ten reference cycles, started about 196 ps from lock with `.ic` on every divider and PFD state. It counts exactly 32 oscillator cycles in each feedback period after the second, and its first pump step raises vctrl (by 1.53 mV at tt, 1.24 mV at ss and 1.97 mV at ff, net of the same interval in the open run), opposing the lag. Its settling run (transistor PFD, pump, ota and filter, with the fitted Verilog-A oscillator driving a copy of cmosdiv4's own output stage) runs beside it. From a preset error of about 1.1 ns it settles to a mean of -5.2 ps at tt (-15.0 ps at ss, -2.5 ps at ff), with at most 0.51 ps of deviation about that mean over the microsecond before the step. After a 200 ps reference step at 3.3 µs the phase error undershoots by 38.4 ps at tt (34.5 ps at ss, 35.9 ps at ff) and falls to 10% of the step in 201 ns (201 ns, 184 ns). The model gives 36.9 ps, 34.4 ps and 38.2 ps, and 199 ns, 198 ns and 178 ns. The model's gain at its lock point is within 0.3% of the transistor oscillator's at every corner. The IP draws 19.17 mW at tt (15.95 mW at ss, 22.70 mW at ff), of which the Miller divider takes about 8.3 mW against 3.6 mW in the plan's budget.

The start-up run to a tenth of a count (`make startup-settling`, outside CI) settles in 0.190 µs at tt, 0.205 µs at ss and 0.144 µs at ff, well inside the sequencer's 4 µs wait (doc/startup.rst). It was made on the first Miller divider, before the oscillator's tail-line filter, and was not run again since.

The datasheet, doc/datasheet.rst, is written by `make datasheet` (doc/datasheet.py) from the last signoff run in build/signoff, with its plots: the oscillator's bands at each corner (doc/tuning.png, vco bench), the model's cold start and runaway at tt (doc/lock_cold.png), the phase noise by source at tt (doc/phase_noise.png, an estimate) and the Miller divider's layout (doc/miller_layout.png).

The CPU minutes of each bench at each corner in the clean-clone run of bf56bd3 are below, one core a run with up to eight runs at once. The loop and model figures are their own CPU time as they print it. The others are the time from the first to the last file written in the run's folder, for a run that holds one core, so they leave out the run's start. The loop bench runs its settling run beside its transistor run, the model bench its start-up run beside the other block runs and its noise budget beside its runaway run, and the flow runs on two threads, so those take one more core for part of their time.

| Bench | tt | ss | ff | Rows |
|---|---|---|---|---|
| vco | 2.3 | 2.3 | 2.2 | vco_low, vco_high, vco_overlap, vco_gain_spread, outbuf_swing |
| divider (schematic) | 2.1 | 2.0 | 2.1, and 1.9 at 125 °C and 1.14 V | divider_low, divider_high, divider_margin, divider_headroom, divider_margin_hot, divider_headroom_hot |
| divider of signoff/miller.toml (extracted) | 4.6 | 5.3 | 4.6 | divider_low, divider_high and their stretch rows |
| chain | 0.8 | 0.7 | 0.7 | chain_low, chain_high, chain_headroom |
| pfdcp, and its 10 mismatch samples | 0.9 + 3.0 | 0.9 + 3.0 | 0.9 + 3.3 | spur, phase_offset |
| startup | 1.8 | 1.7 | 2.1 | startup_time, startup_divides |
| drift | 6.5 | 2.6 | 3.0 | drift_low, drift_high |
| model, with the noise budget | 6.6 | 6.9 | 6.6 | bandwidth, phase_margin, lock_time, jitter, jitter_stretch |
| loop | 12.3 | 11.6 | 12.3 | lock_typical, lock, model_agreement, power, settle_offset |
| logic (no corner) | 0.2 | | | logic_bench, logic_cases, logic_reset |
| flow (no corner) | 7.3 (6.6 wall) | | | flow_setup, flow_hold, flow_violations |

The whole of .ci/run took 28.8 minutes on 8 cores, within the 30 minutes planned for CI with 1.2 minutes to spare. signoff/miller.toml runs first and took about 5.4 minutes (its spec check 5.3 minutes, its fault 4 s). The spec check of signoff/paprika.toml then took 14.7 minutes and its fault run 8.6 minutes, and the tests (58 s) ran beside the sign-off runs. The run of d39d76c took 29.2 minutes with the same figures. The fault run is long because the loop filter's fault reruns the model bench at three corners two at a time. The run of bd7cbf8, whose model bench ran the noise budget after the runaway run and read each noise file twice, took 32.8 minutes with the same figures. Every fault failed its check (faults: 1 of 1 and 3 of 3 passed). The last line of each configuration was SIGNOFF OPEN, with everything that failed on signoff/pending.

## Known limits

The oscillator drifts about -95 ppm/°C at a fixed control voltage, and its varactor bias follows vdd. A band calibrated at one end of the temperature and supply range needs 0.21 V to 1.09 V of control voltage to hold 8.0 GHz at the other ends, and with the search residual added some cases leave the 0.1 V to 1.1 V span at every corner (drift bench). Lock would be lost as the chip warms unless the band is searched again. Eight recorded attempts at the source cut the temperature term to at most 0.15 MHz/°C but leave about 1 V/V of supply term, and are not in this release (doc/failures.rst, section 12). A regulated oscillator supply or the plan's digital tracking path is the next step once every part of the specification is built, and neither is built yet.

The PFD's reset gate adds about 1.5 fC of charge near zero skew, so the pump's gain at small phase errors is 1.2 to 1.3 times its static current. The model carries that charge and the loop filter is sized for it, which puts the bandwidth at 1.88 MHz to 2.19 MHz. The spread between the corners is wider than the static current alone would give, and a PFD whose charge follows the skew was tried and raised the static phase error at ss to 24.4 ps (doc/failures.rst, section 14), so it is not in this release.

The drawn Miller divider divides on its extracted netlist from 4.0 GHz (the search's bound) to 8.512 GHz at tt, 6.500 GHz at ss and 9.004 GHz at ff, so its top lies below the oscillator's at tt (by 0.060 GHz) and at ss (by 2.245 GHz), and below the 8.4 GHz row at ss. The wire of its layout costs that much because the loop's nodes are driven through 240 Ω and 600 Ω loads and the top at ss already rests on the slowest devices. Six layout attempts and two resizings for the wire are recorded in doc/failures.rst, section 20, and the best reached 7.66 GHz at ss but raised the schematic's low end at ff above 6.5 GHz. The loop's configuration therefore still simulates the divider's schematic, which carries no wire loads and divides to 10.672 GHz at ss, so the loop's figures hold for the schematic divider only. A loop with the drawn divider would not lock at ss. divider_high of signoff/miller.toml and the loop with the drawn divider (miller_in_loop) stand on signoff/pending.

The Miller divider feeds its quad through a CML gain stage, not through the one source follower that the specification describes. Two recorded attempts with one follower stopped below the oscillator's top at ss devices with bcs passives, and the departure stands on signoff/pending (miller_follower). The crossings of doc/crossings.rst were run again on commit 134e04e with the divider's schematic without wire loads, and the vco and startup benches once more on bf56bd3 with the oscillator's tail-line filter. At ss devices and -40 °C the static phase error's worst sample reads 21.82 ps and the oscillator's gain spread 18.80%, both on signoff/pending. On the locked corners the static phase error's worst sample is 15.7 ps (ff) against 20 ps.

Every jitter and phase-noise figure is an estimate from the schematic, made from kicked transients, .noise at held operating points and the fitted loop, and no noiseless transient is read as random jitter. The estimate leaves out supply noise, noise that moves the oscillator's frequency other than by charge into the tank, and the slow common-mode paths after a kick (doc/phasenoise.rst, section 5). The oscillator's white part alone sits 1.4 dB to 2.7 dB above the plan's -112 dBc/Hz at 1 MHz, and the tail line's filter resistor is now the largest baseband source at tt and ff.

The whole signoff run took 28.8 to 29.2 minutes on an idle machine with the flow and the noise budget in it, against 19.7 to 21.6 minutes before them, so CI has about a minute of its 30 minutes to spare and its time depends on what else the machine runs. Design failures met so far are kept in doc/failures.rst, and the review findings with the test or run behind each are in doc/design_review.rst.
