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

## Results

The figures below come from the signoff run of .ci/run on a clean clone of commit ee3d86c. Both configurations simulate the drawn Miller divider's extracted netlist (layout of commit d8dc586) where its dynamics set a figure, and its schematic carrying the extracted wire of each net where it only loads the tank (doc/layout.rst, section 4). Every other block is its schematic. Model figures come from the behavioural model fitted at each corner. Rows marked pending are on signoff/pending with their reason.

| Row | Limit | tt | ss | ff | Run | State |
|---|---|---|---|---|---|---|
| vco_low (GHz) | ≤ 7.8 | 7.295 | 7.301 | 7.253 | vco bench, schematic, divider's extracted wire as a load | met |
| vco_high (GHz) | ≥ 8.2 | 8.503 | 8.653 | 8.304 | vco bench, as vco_low | met |
| vco_overlap (band) | ≥ 0.3333 | 0.513 | 0.461 | 0.568 | vco bench, as vco_low | met |
| divider_low (GHz) | ≤ 6.5 | 4.547 | 4.383 | 4.957 | divider bench, extracted divider | met |
| divider_high (GHz) | ≥ 8.4 | 11.000 | 9.141 | 11.000 | divider bench, extracted divider (11.0 is the search bound) | met |
| divider_low (GHz), miller | ≤ 6.5 | 4.547 | 4.383 | 4.957 | divider bench of signoff/miller.toml, extracted | met |
| divider_high (GHz), miller | ≥ 8.4 | 11.000 | 9.141 | 11.000 | divider bench of signoff/miller.toml, extracted | met |
| DRC, LVS of the drawn divider | 0 errors, match | pass, 80 devices and 7 ports | | | signoff/miller.toml | met |
| spur (dBc) | ≤ -42 | -91.8 | -92.0 | -91.5 | pfdcp bench, schematic | met |
| phase_offset (ps), worst of 10 samples | ≤ 20 | 13.3 | 13.2 | 15.7 | pfdcp bench, schematic, mismatch | met |
| bandwidth (MHz) | 1.4 to 2.6 | 1.987 | 1.707 | 2.200 | model bench, model with the fitted pump charge | met |
| phase_margin (°) | ≥ 55 | 61.00 | 60.95 | 60.88 | model bench, model | met |
| lock_time (µs) | ≤ 30 | 21.08 | 21.08 | 21.08 | model bench, model cold start with the logic | met |
| jitter (ps), estimate | ≤ 1.5 | 0.375 | 0.446 | 0.376 | model bench, noise budget from schematic sensitivities and .noise | met |
| jitter_stretch (ps), estimate | ≤ 1.2 | 0.375 | 0.446 | 0.376 | as jitter | met (stretch) |
| lock_typical | 1 | 1 |  |  | loop bench, transistors with the extracted divider | met |
| lock | 1 | 1 | 1 | 1 | loop bench, as lock_typical | met |
| model_agreement (%) | ≤ 20 | 9.4 | 3.3 | 13.9 | loop bench, model against transistors with the extracted divider | met |
| power (mW) | ≤ 35 | 21.23 |  |  | loop bench, transistor run with the extracted divider | met |
| logic_bench (failures) | 0 | 0 |  |  | logic bench, Icarus | met |
| logic_cases | ≥ 2 | 30 |  |  | logic bench, Icarus | met |
| logic_reset (unknown outputs) | 0 | 0 |  |  | reset test, Icarus | met |
| flow_setup (ns) | ≥ 0 | 1.395 |  |  | flow bench, worst of the slow and fast corners with 5% derate | met |
| flow_hold (ns) | ≥ 0 | 0.065 |  |  | flow bench, as flow_setup | met |
| flow_violations | 0 | 0 |  |  | flow bench, detailed route and antenna check | met |

The project's own rows, from the same run, are below.

| Row | Limit | tt | ss | ff | State |
|---|---|---|---|---|---|
| divider_margin (GHz), extracted | ≥ 0 | 2.484 | 0.477 | 2.679 | met |
| divider_margin (GHz), extracted, signoff/miller.toml | ≥ 0 | 2.484 | 0.477 | 2.679 | met |
| divider_headroom (mV), extracted | ≥ 100 | 149.7 | 135.4 | 179.0 | met |
| divider_margin_hot, divider_low_hot, divider_headroom_hot (ff devices, 125 °C, 1.14 V), extracted | ≥ 0 GHz, ≤ 6.5 GHz, ≥ 100 mV |  |  | 1.171, 5.340, 151.6 | met |
| chain_low, chain_high | 1 | 1, 1 | 1, 1 | 1, 1 | met |
| chain_headroom (mV) | ≥ 100 | 215.3 | 154.0 | 300.4 | met |
| vco_gain_spread (%) | ≤ 15 | 4.6 | 7.8 | 1.8 | met |
| outbuf_swing (Vppd) | ≥ 0.5 | 0.947 | 0.900 | 0.927 | met |
| startup_time (ns), extracted divider | ≤ 100 | 50.39 | 65.30 | 51.10 | met |
| startup_divides (oscillator cycles in each of the last eight feedback periods) | 31.9 to 32.1 | 32.000 | 32.000 | 32.000 | met |
| settle_offset (ps) | -20 to 20 | -6.91 | -3.41 | -1.45 | met |
| loop_margin (°), loop equations at the block values | ≥ 55 | 61.00 | 60.95 | 60.88 | met |
| drift_low (V) | ≥ 0.35 | 0.100 | 0.131 | 0.100 | pending |
| drift_high (V) | ≤ 0.80 | 1.100 | 1.100 | 1.100 | pending |
| pushing (MHz/V), schematic, divider's extracted wire as a load | ≤ 100 | 1169.8 | 1157.1 | 1152.9 | pending |

Stretch rows: the extracted divider meets 6.0 GHz to 9.0 GHz at every corner (4.957 GHz at worst at ff, 9.141 GHz at ss), and the jitter estimate meets 1.2 ps at every corner. At the corner crossings, outside CI, the extracted divider's top clears the oscillator's by 0.466 GHz at worst (ss devices with bcs passives, doc/crossings.rst).

The minutes of each bench at each corner in the clean-clone run of ee3d86c are below. The loop and model figures are their own CPU time as they print it. The others are the time from the first to the last file written in the run's folder, with up to eight runs sharing the eight cores, so they are wall time and read high against the CPU time of a run alone. The loop bench runs its settling run beside its transistor run, the model bench its start-up run beside the other block runs and its noise budget beside its runaway run, and the flow runs on two threads.

| Bench | tt | ss | ff | Rows |
|---|---|---|---|---|
| vco | 4.3 | 4.1 | 3.9 | vco_low, vco_high, vco_overlap, vco_gain_spread, outbuf_swing |
| divider (extracted) | 14.4 | 12.5 | 14.8, and 8.6 at 125 °C and 1.14 V | divider_low, divider_high, divider_margin, divider_headroom, divider_margin_hot, divider_low_hot, divider_headroom_hot |
| divider of signoff/miller.toml (extracted) | 8.8 | 7.9 | 9.0 | divider_low, divider_high, divider_margin and the stretch rows |
| chain | 1.2 | 1.2 | 1.2 | chain_low, chain_high, chain_headroom |
| pfdcp, and one of its 10 mismatch samples | 1.7 + 0.5 | 1.6 + 0.5 | 1.6 + 0.6 | spur, phase_offset |
| startup (extracted divider) | 4.8 | 5.0 | 5.0 | startup_time, startup_divides |
| drift | 7.8 | 6.8 | 4.9 | drift_low, drift_high |
| pushing | 0.5 | 0.5 | 0.5 | pushing |
| loopgain | 1.0 | 1.0 | 1.0 | loop_margin |
| model, with the noise budget | 15.1 | 15.6 | 14.8 | bandwidth, phase_margin, lock_time, jitter, jitter_stretch |
| loop (extracted divider in the transistor run) | 24.1 | 22.4 | 22.0 | lock_typical, lock, model_agreement, power, settle_offset |
| logic (no corner) | 0.4 | | | logic_bench, logic_cases, logic_reset |
| flow (no corner) | 9.7 | | | flow_setup, flow_hold, flow_violations |

The whole of .ci/run took 46.7 minutes on 8 cores, against the 30 minutes planned for CI, so ci_time stays on signoff/pending. signoff/miller.toml runs first and took about 9 minutes (its spec check 9.1 minutes, its fault 6 s). The spec check of signoff/paprika.toml then took 35.5 minutes and its fault run 1.8 minutes, and the tests (79 s) ran beside the sign-off runs. The loop bench is the longest path, at about 20 minutes of wall time a corner, and its transistor run simulates the extracted divider. The pushing bench adds about half a minute a corner. Every fault failed its check (faults: 1 of 1 and 3 of 3 passed). The last lines were SIGNOFF PASS for miller and SIGNOFF OPEN for paprika, with drift_low, drift_high and pushing, the three rows that failed, on signoff/pending.

## Use

The project needs ngspice, OpenVAF, Icarus Verilog, KLayout, Yosys, OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`, the Python packages of requirements.txt and the sign-off command `signoff`, which is installed on the design machines, with the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending.

```
make setup     # apt and pip packages
make check     # tests of the measurement code, build, and signoff run on every configuration
```

`signoff` is the project's sign-off and is not part of this repository. It runs every bench of signoff/paprika.toml at the three locked corners (tt; ss at 1.14 V and 125 °C with wcs passives; ff at 1.26 V and -40 °C with bcs passives), with ten fixed-seed mismatch samples at each corner for the static phase error, and holds each figure to the locked limits in signoff/paprika.limits.toml. It also runs signoff/miller.toml, which holds the drawn Miller divider to the kit's DRC deck and to LVS, and runs the divider bench on its extracted netlist at the same corners against signoff/miller.limits.toml.

One bench at one corner while designing:

| Command | Runs |
|---|---|
| `make loop CORNER=tt` | block values for the loop, the model's response to a 200 ps reference step, ten reference cycles on transistors started in lock, the settling run (fitted behavioural oscillator through a copy of cmosdiv4's output stage) with the same step once settled, and the model's agreement with the transistors |
| `make model CORNER=ff` | every block value, the loop equations, the model's cold start with the logic and its runaway case, and the noise budget's jitter (doc/model.rst) |
| `make budget CORNER=ss` | the noise budget by source at one corner, an estimate (model/budget.py) |
| `make phasenoise`, `make circuitnoise` | the oscillator's phase noise alone (doc/phasenoise.rst), or the pump, filter and edge noise alone (doc/circuitnoise.rst), at `CORNER` |
| `make divider CORNER=ss FIN=6.5e9` | the Miller divider bench at one input frequency |
| `make vco`, `make chain`, `make pfdcp`, `make startup`, `make drift`, `make pushing` | the oscillator, divider chain, PFD and pump, start-up, drift and pushing benches at `CORNER` |
| `make startup-settling CORNER=ss` | the start-up bench's deck run on for 1 µs, to a tenth of a count, outside CI (doc/startup.rst) |
| `make crossings` | the block benches at the corner crossings, outside CI, one run at a time, with a summary in build/crossings (doc/crossings.rst) |
| `make logic` | the logic's closed-loop bench and reset test in Icarus (doc/logic.rst) |
| `make rtl-lint` | Verilator's lint on rtl/ |
| `make flow` | the logic of rtl/ through the stock OpenROAD flow, with its slack at the slow and fast corners and its violations (doc/flow.rst) |
| `make datasheet` | doc/datasheet.rst and its plots from the last `make signoff` or `make check` in build/signoff |
| `make layout` | the Miller divider's GDS into build/layout, its DRC and LVS, its extracted netlist (capacitance only) and doc/miller_layout.png |
| `make tables` | gm/ID and delay tables of sg13_lv MOS into build/tables |
| `make test` | the tests of the measurement code |

## Blocks

The analog blocks are hand-written SPICE subcircuits in spice/, one block a file, with the reason for each size beside the device, and spice/paprika.sp connects them. Each block below is one flat subcircuit of kit devices. The coil is the only model of the project's own, because the kit has no inductor model.

| Block | Ports | Built |
|---|---|---|
| bias | en iref_cp ibias_cml ibias_vco vmid vdd vss | constant-gm core with start-up, 10 µA pump reference from vdd across rppd, vmid divider, oscillator tail line low-passed by 1.56 MΩ of rppd with a bypass for about 0.1 µs after enable |
| pfd | ref fb up upb dn dnb vdd vss | tri-state, transistor flip-flops, reset overlap 0.17 ns to 0.27 ns |
| chargepump | up upb dn dnb hold vmid iref dummy vctrl vdd vss | 50 µA current steering, up source servoed through a replica, hold to vmid |
| ota | inp inn out iref vdd vss | unity-gain buffer holding the dummy node at vctrl |
| loopfilter | vctrl vss | 5.77 kΩ rppd, 84 pF and 6.0 pF cap_cmim |
| vco | vctrl band0 band1 band2 en ibias tankp tankn vdd vss | NMOS and PMOS cross-coupled, 3-bit bank, capacitor-coupled sg13_lv_nmos varactor |
| coil | tankp tankn | pi model, 1.0 nH, Q of 11 at 8 GHz |
| miller | inp inn ibias outp outn vdd vss | Gilbert mixer with a capacitor-coupled cross pair on a supply-ratio tail made in the block, replica bias, CML gain stage with its own replica into the quad, two-stage limiter |
| cmldiv2 | inp inn ibias clk2 vdd vss | two CML latches and a CML-to-CMOS stage |
| tspcdiv2 | clk q vdd vss | TSPC divide-by-2 |
| cmosdiv4 | clk rstb q vdd vss | static CMOS divide-by-4, used for the feedback and the count clock |
| outbuf | inp inn ibias outp outn vdd vss | two CML stages into 50 fF a side |

The gate-voltage lines ibias_cml and ibias_vco come from a diode-connected sg13_lv_nmos (w=2u l=0.5u) at 50 µA, and a tail of N µA is l=0.5u with a width of N/25 µm. The ota's bias is taken from ibias_cml. The pump's unused current is steered into the node dummy, which the ota holds at vctrl, so the pump has that port beyond the plan's list, and the oscillator has an ibias port for its tail. The Miller divider's mixer and cross-pair tails take a supply-ratio current that the block makes itself (0.55 vdd across a 13.2 kΩ rppd, held by an error amplifier), because a constant-gm tail rises with heat and put the quad in triode at ff devices and 125 °C. The transistor benches tie the band and enable pins to preset levels.

The logic in rtl/ brings the loop up, searches the band and watches lock (doc/logic.rst), and the behavioural loop model in model/ runs it through d_cosim (doc/model.rst).

The Miller divider is the one drawn block (layout/miller.py, doc/layout.rst). Its core is a compact cluster mirrored about the switching quad, with no channel across the block: the couplings that the mixer drives lie above two tiers of devices and the couplings into the quad below them, and the reference stands beside the core. The cell measures 190.0 µm × 104.6 µm against the one-row drawing's 369.3 µm × 142.6 µm, and signoff's extraction figures for it are 19,866 µm² and 627 fF of wire in all, against 52,660 µm² and 837 fF. Its mixer nodes carry 23.4 fF and 24.1 fF against 30.4 fF and 31.3 fF, and the quad's gates 15.5 fF against 55.5 fF and 58.8 fF (doc/layout.rst, section 1). It passes the kit's DRC deck and LVS, and both configurations simulate its extracted netlist. Where a bench uses the divider only as a load on the tank (vco, drift, chain, pfdcp and the model's oscillator runs), the bench itself puts the extracted capacitance of each of the cell's nets on the schematic (paprika/tankload.py). signoff hands those benches the extracted netlist and does not check that swap.

## Known limits

The oscillator drifts about -95 ppm/°C at a fixed control voltage and pushes -866 MHz/V to -1170 MHz/V (pushing bench, bands 0 and 7). A band calibrated at one end of the temperature and supply range needs 0.21 V to 1.09 V of control voltage to hold 8.0 GHz at the other ends, and with the search residual added some cases leave the 0.1 V to 1.1 V span at every corner (drift bench). Lock would be lost as the chip warms or its supply moves unless the band is searched again. About -560 MHz/V of the pushing comes from the varactor's gate bias, a fixed share of avdd, and -300 MHz/V to -450 MHz/V from the tail, which sits in triode. A regulated oscillator node, a tail servo through a replica, a wider tail and a varactor gate line on a shunt regulator missed on the schematic, and an NMOS-only core on a centre-tapped coil cut the pushing below 100 MHz/V on an ideal tap but is not designed further (doc/failures.rst, section 23). No cut is in this release. By estimate from the pushing and the loop's error transfer, 1 mV of supply ripple would put sidebands near -6 dBc at 1 MHz and -24 dBc at 10 MHz beside the carrier (datasheet, section 6). The plan's digital tracking path would need about ±284 MHz of range, which is not built.

The PFD's reset gate adds about 1.5 fC of charge near zero skew, so the pump's gain at small phase errors is 1.2 to 1.3 times its static current. The model carries that charge and the loop filter is sized for it, which spreads the bandwidth between the corners more widely than the static current alone would (doc/model.rst, section 2).

The Miller divider feeds its quad through a CML gain stage, not through the one source follower that the specification describes, because two recorded attempts with one follower stopped below the oscillator's top at ss devices with bcs passives, and a third on the compact drawing's wire divided at no trial from 7.0 GHz to 8.5 GHz at ss, ss_cold and ss_bcs (doc/failures.rst, section 22). The departure stands on signoff/pending (miller_follower).

The crossings of doc/crossings.rst were run again on commits 311e7fb and 2358d2d, with the extracted divider and the trimmed oscillator. At ss devices and -40 °C the oscillator's gain spread reads 19.88%, and at ff devices with wcs passives 15.55% since the trim, against 15%. The static phase error's worst sample at ss devices and -40 °C reads 21.82 ps (commit 134e04e, the PFD and pump unchanged since). All three are on signoff/pending. On the locked corners the static phase error's worst sample is 15.7 ps (ff) against 20 ps.

Every jitter and phase-noise figure is an estimate from the schematic, made from kicked transients, .noise at held operating points and the fitted loop, and no noiseless transient is read as random jitter. The estimate leaves out supply noise, noise that moves the oscillator's frequency other than by charge into the tank, and the slow common-mode paths after a kick (doc/phasenoise.rst, section 5). The oscillator's white part alone sits 1.4 dB to 2.7 dB above the plan's -112 dBc/Hz at 1 MHz, and the tail line's filter resistor is now the largest baseband source at tt and ff.

The whole signoff run took 46.7 minutes on a clean clone of ee3d86c, against 28.8 to 32.8 minutes while the loop simulated the divider's schematic, so CI misses its 30-minute aim (ci_time on signoff/pending). The loop bench's transistor run and the divider, start-up and model benches simulate the extracted divider, and the loop bench alone takes about 20 minutes of wall time a corner.

## Documents

- [doc/datasheet.rst](doc/datasheet.rst): the datasheet, written by `make datasheet` (doc/datasheet.py) from the last signoff run in build/signoff, with the oscillator's bands at each corner (doc/tuning.png, vco bench), the model's cold start and runaway at tt (doc/lock_cold.png), the phase noise by source at tt (doc/phase_noise.png, an estimate) and the Miller divider's layout (doc/miller_layout.png).
- [doc/logic.rst](doc/logic.rst): the logic's operation, registers, bench and results.
- [doc/model.rst](doc/model.rst): the behavioural loop model, its fit, the loop bench and the noise budget by source.
- [doc/phasenoise.rst](doc/phasenoise.rst): the oscillator's phase noise from its impulse sensitivity function, an estimate.
- [doc/circuitnoise.rst](doc/circuitnoise.rst): the noise of the pump, the filter and the edges, an estimate.
- [doc/startup.rst](doc/startup.rst): the start-up and its settling run against the sequencer's wait.
- [doc/flow.rst](doc/flow.rst): the logic through the stock OpenROAD flow, with its constraints, slack and violations.
- [doc/layout.rst](doc/layout.rst): the drawn Miller divider, its checks, its extracted range and its place in the loop.
- [doc/crossings.rst](doc/crossings.rst): the block benches at the corner crossings, outside CI.
- [doc/failures.rst](doc/failures.rst): the design failures met so far.
- [doc/design_review.rst](doc/design_review.rst): the review findings with the test or run behind each.
