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
Area and wire (signoff pex)            19,866 µm², 627 fF in all (one-row drawing: 52,660 µm², 837 fF)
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

The schematic was sized against these loads before the drawing was final. design/wireload.py takes from an extraction each loop node's capacitance to the supplies and to other nets, less its coupling to the other plate of its own capacitor, and writes design/miller_wire.csv. ``make divider-wire`` then runs the divider bench on the schematic with that table, scaled, as capacitors to vss. The table below gives the first estimates, with which the compact placement was planned, beside the table calibrated on the first compact drawing (d37f173), with which the present schematic was sized, and the table of the drawing of d8dc586, which design/miller_wire.csv now holds. The estimates took each node's devices and route at the planned lengths, with the Metal5 plate's parasitic in parentheses where the node carries a plate. They missed the drain and source strips of the PCells and the coupling between neighbouring routes, so the mixer nodes, the quad's sources and the tails came out three to four times higher than estimated.

=========== ============== =============== ===============
Net (fF)    Estimate       Calibrated,     Calibrated,
                           d37f173         d8dc586
=========== ============== =============== ===============
mixp        15             18.89           18.78
mixn        15             19.49           19.42
fbp         7              7.38            9.21
fbn         7              7.75            8.95
glop        5 (+5.0)       13.55           13.33
glon        5 (+5.0)       13.58           13.23
gap         4 (+5.0)       12.21           13.09
gan         4 (+5.0)       12.11           13.00
gcrossp     4 (+6.7)       10.45           9.99
gcrossn     4 (+6.7)       11.00           10.47
sp          4              15.09           14.69
sn          4              14.38           14.43
grfp        4 (+5.9)       13.94           11.92
grfn        4 (+5.9)       13.98           12.20
tail        5              21.15           22.07
xtail       5              18.37           14.20
=========== ============== =============== ===============

The cell drawn by commit d8dc586 is shown below, as written by ``make layout``.

.. image:: miller_layout.png

2. Checks
---------

``make layout`` draws build/layout/miller.gds, runs the kit's KLayout DRC deck and LVS (Magic and Netgen) through ``signoff run signoff/miller.toml --only drc,lvs``, extracts the capacitance with ``signoff extract`` into build/extracted/miller.spice, and writes doc/miller_layout.png. The GDS and the extracted netlist are not committed. signoff/miller.toml judges DRC, LVS and the range rows on the extracted netlist, with the divider bench driving the extracted cell through the tank's impedance (the oscillator from its schematic) and loading it with the CML divider's schematic. Its fault cap_plate_via leaves out the Via3 under every drop from a Metal5 plate, which LVS must catch. On the drawing of commit d8dc586 DRC passes (1 of 1 items) and LVS passes (2 of 2 items), and the fault is caught by LVS (``signoff run signoff/miller.toml --only faults``). The divider bench of signoff/miller.toml has not been run on this drawing, so the figures of section 3 are those of earlier drawings.

The script refuses a drawing that it cannot make clean: a device of the schematic that the floorplan misses or places twice, a device drawn flipped or with its gate below that is no transistor, a net that neither channel beside its tier lists, Metal2 risers or Metal4 of two nets that meet, a PMOS group that no ntap opens, and an NMOS more than 20 µm from a substrate tie. tests/test_layout.py tests its helpers. Density, antenna and latch-up beyond the ties' distance are not checked on this cell.

3. Extracted divider
--------------------

The table below gives the divider bench on the extracted netlist of the drawing of d8dc586, beside the schematic carrying design/miller_wire.csv. The extracted runs are ``signoff sim signoff/miller.toml divider`` at tt, ss and ff and ``signoff sim design/crossings.toml divider`` at the crossings (ss_cold is ss devices at -40 °C, ss_bcs ss devices with bcs passives, ff_hot ff devices at 125 °C and 1.14 V), one run each on commit 4f9d096. The schematic runs are ``make divider-wire CORNER=ss,ss_cold`` with SCALE 1.0 and 1.5 on commit 311e7fb. The margin is the top less the oscillator's highest frequency at that corner in the same bench, with the oscillator's 44 fF trim.

==================== ======= ======= ======= ======= ======= ======= ========== ==========
Figure               tt      ss      ff      ss_cold ss_bcs  ff_hot  ss, 1.0 ×  ss, 1.5 ×
                                                                     wire       wire
==================== ======= ======= ======= ======= ======= ======= ========== ==========
Lowest input (GHz)   4.547   4.383   4.957   4.0     5.012   5.340   4.328      4.0
Highest input (GHz)  11.0    9.141   11.0    10.152  9.250   9.523   9.059      8.129
Margin (GHz)         2.484   0.477   2.679   1.378   0.466   1.171   0.383      -0.511
Tail headroom (mV)   149.7   135.4   179.0   142.0   136.0   151.6   135.0      135.2
Power (mW)           10.38   7.94    12.69   8.01    9.14    10.14   8.02       7.95
==================== ======= ======= ======= ======= ======= ======= ========== ==========

4.0 GHz and 11.0 GHz are the band search's bounds. The extracted divider meets divider_low and divider_high at every corner and crossing, and its top lies above the oscillator's by 0.466 GHz at worst (ss_bcs). The schematic with the calibrated wire reads about 0.08 GHz below the extracted top at ss and at ss_cold (10.070 GHz), so the estimate errs on the safe side. With 1.5 times the wire the top at ss would fall to 8.129 GHz.

The one-row drawings divided only to 6.50 GHz at ss on their extracted netlists (doc/failures.rst, section 20). The one-row netlist of commit c271d56 with every extracted capacitor removed divided from 4.957 GHz to 10.727 GHz at ss, against 4.902 GHz to 10.672 GHz on the schematic (one edge search outside CI), so the drawn fingers, their shared diffusions and the model's pre_layout=0 cost nothing and the loss was the wire alone.

4. Divider in the loop
----------------------

signoff/paprika.toml names the cell's layout, so every bench that lists the Miller divider receives its extracted netlist. Where the divider's dynamics set a figure, the bench simulates the extracted cell: the divider bench (divider_low, divider_high, divider_margin, divider_headroom and the rows at ff, 125 °C and 1.14 V), the loop's transistor run (lock_typical, lock, model_agreement, power), the start-up bench, and the model's divider range and start-up run. The vco, drift, chain and pfdcp benches and the model's oscillator runs use the divider only as a load on the tank. For them paprika/tankload.py puts the extracted capacitance of each of the cell's nets on its schematic, which costs about a third of the CPU time of the extracted netlist and moves their figures by at most 0.13%. The noise budget's runs take the same schematic with the extracted wire, because its held decks name the divider's devices and its oscillator runs use the divider as a load alone.

The loop's transistor run starts in lock, and without noise the balanced Miller divider would be left to its own slow start. Two decaying fin/2 currents at the mixer output, in quadrature and 0.5 ns apart, start it, because it grows from one quadrature of fin/2 alone (doc/failures.rst, section 22). The start-up bench starts from enable with no kick, and at ff with the extracted cell it settles in 51.1 ns and divides by exactly 32 (``signoff sim signoff/paprika.toml startup``, commit 4f9d096).
