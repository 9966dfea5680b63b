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
