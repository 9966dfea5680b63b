Miller divider layout
=====================

1. Floorplan
------------

The Miller divider (cell miller) is drawn by layout/miller.py. It reads the devices and their sizes from the schematic spice/miller.sp, so the two are resized together. KLayout draws each device from the kit's PCells (library SG13_dev: nmos, pmos, rppd, cmim, ptap1, ntap1) through layout/devices.py, and the script places them and draws the wires with gdstk. The coil and the tank stay outside the cell, and the tank's coupling capacitors into the divider are inside it.

The cell has two sections side by side. The core holds the divide-by-2 loop, mirrored about the switching quad, and the reference holds the supply-ratio reference, the error amplifier, the replicas and their decoupling capacitors. Each section is a stack of tiers of devices, with a channel of Metal3 tracks above each tier and one below the last, and a row of capacitors above the first channel and below the last. The positions follow from the devices' sizes, so a resized schematic is drawn again without a change to the floorplan.

The core is laid out around its wire, so that every node of the loop meets its devices and one row of capacitors at short range. The upper row holds the couplings that the mixer drives (xcap, xcxn, xcxp, xcan), whose top plates carry mixp and mixn. The lower row holds the couplings into the quad (xcfbn, xcfbp), the limiter's couplings beside them and the input couplings at its ends. The upper tier holds the cross pair at the middle under its capacitors, with the mixer loads beside it, the mixer tail on the left, and the cross-pair tail and the gain stage's tail on the right. The tails of the limiter's two stages stand at its ends. The lower tier holds the quad at the middle over the couplings into it, with the RF pair beside it, then the gain stage on each side and the limiter's two stages at the ends. A mixer node reaches its capacitors through the upper channel and the quad's drains through one Metal4 link. A node of the gain stage, a quad gate, a quad source or an RF gate reaches its devices and its capacitor through the lower channel alone.

The wiring follows these rules:

- Each coupling has its TopMetal1 plate on the driver and its Metal5 plate on the gate, in the order that the schematic lists them.
- Neighbouring capacitors whose top plates share a net (xcap and xcxn, xclimn and xcfbn, and their mirror images) are joined on TopMetal1, so that one drop serves both.
- The gate-bias resistor of each coupling lies under that capacitor's own Metal5 plate, whose net it shares, with its bias end at the edge toward the channel. No other wire below Metal5 runs under a coupling capacitor.
- Drops from the capacitors and links between channels are on Metal4, and the Metal4 of a loop net keeps 2.5 µm, centre to centre, from that of any net outside the loop. A level of tracks that holds a loop net keeps 1.0 µm from the levels beside it.
- The RF pair, the mixer and cross-pair tails, the gain pair and the pairs of both limiter stages are drawn upside down, with drain and gate toward the channel below.
- The quad and the gain pair have their gate strap below the source bar (GATE_BELOW in the script), so that gate and drain face opposite channels. The quad's gates thus meet the lower channel and its drains the middle one, and the gain pair's gates meet the middle channel and its drains the lower one.

The reference's tiers hold, from the top, the PMOS group in one well with its ntaps, the NMOS devices and two tiers of resistors. The gain-stage replica sits with them, xmpg in the PMOS group, xmgd beside the other diodes and xrgh beside the other headroom resistors. Its nets vbgain and vgh run in the reference's channels, and its decoupling capacitor xcbg lies in the lower capacitor row, while xcbx has moved to the upper row, so that the two rows are about as long. The nets that the two sections share (ibias, vbcross, vbgain, vbq, vbrf, vdd, vss, vtl) leave the core's tracks at one column, cross on Metal5, each at the height of its own track, and drop on a Metal4 column of their own to the reference's tracks, so that no track passes another net's via. Every port is labelled on Metal3 in the top cell, inp and inn on a pad beyond their input coupling.

The table below gives the cell drawn by commit d8dc586.

====================================== ==================================================
Item                                   Value
====================================== ==================================================
Size                                   190.0 µm × 104.6 µm (19,874 µm²)
Devices (schematic)                    80 kit devices
Metals                                 Metal1 to Metal5 and TopMetal1
Ports (Metal3)                         inp inn ibias outp outn vdd vss
====================================== ==================================================

The table below gives the capacitance in fF that the extraction puts on each node of the loop, to the supplies and to other nets together, from ``signoff extract`` (Magic, capacitance only) on the extracted layout of commit d8dc586, which draws the present schematic. Beside it stand the earlier drawings, extracted in the same way: the one-row drawing with the 5.4 pF couplings into the quad of commit c271d56 and with the 0.6 pF couplings of commit d3061ac, and the first compact drawing of commit d37f173, which drew the one-stage limiter, the 20 µm couplings and the 24 µm quad. The figures include each node's coupling to the other plate of its own capacitor outside the MIM, which adds to that capacitor and loads no node. In the first compact drawing the mixer nodes stood 2.7 fF and 3.2 fF above the 20 fF of their 5 ps budget, and the gain-stage nodes 1.2 fF and 1.6 fF above their 8 fF. The drawing of d8dc586 carries larger couplings (24 µm) and wider devices, which add plate and drain area to the mixer and gain-stage nodes. Its RF pair beside the quad takes the RF gates and the quad's sources off the middle channel, which lowers grfp, grfn, sp and sn.

=========== ============================ ============================ ============================ =====================
Net         One row, c271d56             One row, d3061ac             Compact, d37f173             Compact, d8dc586
=========== ============================ ============================ ============================ =====================
mixp        30.4                         30.3                         22.7                         23.4
mixn        31.3                         31.3                         23.2                         24.1
fbp         28.3                         14.1                         9.2                          11.7
fbn         28.4                         14.8                         9.6                          11.4
glop        55.5                         24.8                         14.9                         15.5
glon        58.8                         28.1                         15.0                         15.4
gap         12.7                         12.7                         13.5                         15.2
gan         14.2                         14.2                         13.4                         15.1
gcrossp     17.6                         17.6                         12.9                         12.6
gcrossn     15.5                         15.5                         13.5                         13.0
sp          13.6                         13.6                         15.1                         14.7
sn          16.4                         16.4                         14.4                         14.4
grfp        29.8                         29.9                         15.6                         13.6
grfn        43.1                         43.0                         15.6                         13.9
tail        28.6                         28.6                         21.2                         22.1
xtail       30.1                         30.1                         18.4                         14.2
Cell        369.3 µm × 142.6 µm          353.3 µm × 106.6 µm          176.8 µm × 101.2 µm          190.0 µm × 104.6 µm
=========== ============================ ============================ ============================ =====================

The cell drawn by commit d8dc586 is shown below, as written by ``make layout``.

.. image:: miller_layout.png

2. Checks
---------

``make layout`` draws build/layout/miller.gds, runs the kit's KLayout DRC deck and LVS (Magic and Netgen) through ``signoff run signoff/miller.toml --only drc,lvs``, extracts the capacitance with ``signoff extract`` into build/extracted/miller.spice, and writes doc/miller_layout.png. The GDS and the extracted netlist are not committed. signoff/miller.toml judges DRC, LVS and the range rows on the extracted netlist, with the divider bench driving the extracted cell through the tank's impedance (the oscillator from its schematic) and loading it with the CML divider's schematic. Its fault cap_plate_via leaves out the Via3 under every drop from a Metal5 plate, which LVS must catch. On the drawing of commit d8dc586 DRC passes (1 of 1 items) and LVS passes (2 of 2 items), and the fault is caught by LVS (``signoff run signoff/miller.toml --only faults``). The divider bench of signoff/miller.toml has not been run on this drawing, so the figures of section 3 are those of earlier drawings.

The script refuses a drawing that it cannot make clean: a device of the schematic that the floorplan misses or places twice, a device drawn flipped or with its gate below that is no transistor, a net that neither channel beside its tier lists, Metal2 risers or Metal4 of two nets that meet, a PMOS group that no ntap opens, and an NMOS more than 20 µm from a substrate tie. tests/test_layout.py tests its helpers. Density, antenna and latch-up beyond the ties' distance are not checked on this cell.

3. Extracted divider
--------------------

The wire of the drawn block lowers the divider's top at ss (1.14 V, 125 °C, wcs passives) far below the schematic's. The table below gives the divider bench of signoff/miller.toml on the extracted netlist, from the clean-clone runs of commits 19d4720, c660bcb and deb744c (which read the same), beside the schematic without wire loads from the same runs. The margin is the top less the oscillator's highest frequency at that corner.

=========================== ============ ============ ============ ============ ============ ============
Figure                      tt extracted ss extracted ff extracted tt schematic ss schematic ff schematic
=========================== ============ ============ ============ ============ ============ ============
Lowest input (GHz)          4.0          4.0          4.027        5.148        4.902        5.859
Highest input (GHz)         8.512        6.500        9.004        11.0         10.672       11.0
Margin (GHz)                -0.060       -2.245       0.647        2.221        1.699        2.463
Tail headroom (mV)          159.9        153.8        178.5        157.0        151.3        174.7
Power (mW)                  8.26         6.33         10.39
=========================== ============ ============ ============ ============ ============ ============

4.0 GHz and 11.0 GHz are the band search's bounds. divider_high stands on signoff/pending at ss, and the attempts to close it are in doc/failures.rst, section 20. Until the extracted divider divides above the oscillator's top at every corner, signoff/paprika.toml simulates the divider's schematic, which carries no wire loads.

4. Divider in the loop
----------------------

On its extracted netlist the drawn divider divides from 4.0 GHz (the search's bound) to 8.512 GHz at tt, 6.500 GHz at ss and 9.004 GHz at ff (section 3). Its top therefore lies below the oscillator's at tt (by 0.060 GHz) and at ss (by 2.245 GHz), and below the 8.4 GHz row at ss. The wire of the layout costs that much because the loop's nodes are driven through 240 Ω and 600 Ω loads and the top at ss already rests on the slowest devices.

Six layout attempts and two resizings for the wire are recorded in doc/failures.rst, section 20. The best reached 7.66 GHz at ss but raised the schematic's low end at ff above 6.5 GHz. The loop's configuration therefore still simulates the divider's schematic, which carries no wire loads and divides to 10.672 GHz at ss, so the loop's figures hold for the schematic divider only. A loop with the drawn divider would not lock at ss. divider_high of signoff/miller.toml and the loop with the drawn divider (miller_in_loop) stand on signoff/pending.
