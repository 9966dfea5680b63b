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

The analog blocks are hand-written SPICE subcircuits in spice/, one block a file, with the reason for each size beside the device. spice/paprika.sp connects them. The logic, the behavioural loop model, the noise budget and the layout of the Miller divider are not built yet, and the band and enable pins are tied to preset levels by the benches.

## Use

The project needs ngspice, OpenVAF and the sign-off command `signoff`, which is installed on the design machines, with the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff` is signed off; SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending.

```
make setup     # apt and pip packages
make check     # tests of the measurement code, build, and signoff run on every configuration
```

One bench at one corner while designing:

| Command | Runs |
|---|---|
| `make loop CORNER=tt` | settling run with the fitted behavioural oscillator and dividers, then ten reference cycles on transistors started in lock |
| `make divider CORNER=ss FIN=6.5e9` | the Miller divider bench at one input frequency |
| `make vco`, `make chain`, `make pfdcp`, `make startup` | the oscillator, divider chain, PFD and pump, and start-up benches at `CORNER` |
| `make tables` | gm/ID and delay tables of sg13_lv MOS into build/tables |
| `make test` | the tests of the measurement code |

`signoff` is the project's sign-off and is not part of this repository. It runs every bench of signoff/paprika.toml at the three locked corners (tt; ss at 1.14 V and 125 °C with wcs passives; ff at 1.26 V and -40 °C with bcs passives), with ten fixed-seed mismatch samples at each corner for the static phase error, and holds each figure to the locked limits in signoff/paprika.limits.toml.

## Blocks

Each block below is one flat subcircuit of kit devices. The coil is the only model of the project's own, because the kit has no inductor model.

| Block | Ports | Built |
|---|---|---|
| bias | en iref_cp ibias_cml ibias_vco vmid vdd vss | constant-gm core with start-up, 10 µA pump reference from vdd across rppd, vmid divider |
| pfd | ref fb up upb dn dnb vdd vss | tri-state, transistor flip-flops, reset overlap 0.17 ns to 0.27 ns |
| chargepump | up upb dn dnb hold vmid iref dummy vctrl vdd vss | 50 µA current steering, up source servoed through a replica, hold to vmid |
| ota | inp inn out iref vdd vss | unity-gain buffer holding the dummy node at vctrl |
| loopfilter | vctrl vss | 8.1 kΩ rppd, 60 pF and 4.3 pF cap_cmim |
| vco | vctrl band0 band1 band2 en ibias tankp tankn vdd vss | NMOS and PMOS cross-coupled, 3-bit bank, capacitor-coupled sg13_lv_nmos varactor |
| coil | tankp tankn | pi model, 1.0 nH, Q of 11 at 8 GHz |
| miller | inp inn ibias outp outn vdd vss | Gilbert mixer, one source follower, limiter |
| cmldiv2 | inp inn ibias clk2 vdd vss | two CML latches and a CML-to-CMOS stage |
| tspcdiv2 | clk q vdd vss | TSPC divide-by-2 |
| cmosdiv4 | clk rstb q vdd vss | static CMOS divide-by-4, used for the feedback and the count clock |
| outbuf | inp inn ibias outp outn vdd vss | two CML stages into 50 fF a side |

The gate-voltage lines ibias_cml and ibias_vco come from a diode-connected sg13_lv_nmos (w=2u l=0.5u) at 50 µA, and a tail of N µA is l=0.5u with a width of N/25 µm. The ota's bias is taken from ibias_cml. The pump's unused current is steered into the node dummy, which the ota holds at vctrl, so the pump has that port beyond the plan's list, and the oscillator has an ibias port for its tail.
