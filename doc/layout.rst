Miller divider layout
=====================

1. Floorplan
------------

The Miller divider (cell miller) is drawn by layout/miller.py. It reads the devices and their sizes from the schematic spice/miller.sp, so the two are resized together. KLayout draws each device from the kit's PCells (library SG13_dev: nmos, pmos, rppd, cmim, ptap1, ntap1) through layout/devices.py, and the script places them and draws the wires with gdstk. The coil and the tank stay outside the cell; the tank's coupling capacitors into the divider are inside it.

The devices stand in one row, each hung from the row's upper edge, with substrate ties within 20 µm of every NMOS and the PMOS of the reference in one well with its ties. A transistor's fingers come from the PCell, and the script adds a source bar below, a drain bar above and a gate strap above that, each on Metal1 with a Metal2 riser. Resistors longer than 11 µm fold into an odd number of series segments, so that one end lies at each edge of the row. The core is laid out as two mirrored halves about the switching quad, with the tails at its ends.

Each net has one Metal3 track. The nets that carry the divided clock or the input lie in a channel above the row, with a bias net between unrelated neighbours, and the bias nets, tails and supplies lie in a channel below it. The coupling capacitors of the loop stand above the upper channel and the others below the lower one, each centred on the devices that it meets, and each plate drops on Metal4 to its track. Every port is labelled on its Metal3 track in the top cell.

The table below gives the drawn cell.

====================================== ==================================================
Item                                   Value
====================================== ==================================================
Size                                   369.3 µm × 142.6 µm
Devices (schematic)                    71 kit devices
Metals                                 Metal1 to Metal4, Metal5 and TopMetal1 for cap_cmim
Ports (Metal3)                         inp inn ibias outp outn vdd vss
====================================== ==================================================

The drawn cell is shown below (``make layout``).

.. image:: miller_layout.png

2. Checks
---------

``make layout`` draws build/layout/miller.gds, runs the kit's KLayout DRC deck and LVS (Magic and Netgen) through ``signoff run signoff/miller.toml --only drc,lvs``, extracts the capacitance with ``signoff extract`` into build/extracted/miller.spice, and writes doc/miller_layout.png. The GDS and the extracted netlist are not committed. signoff/miller.toml judges DRC, LVS and the range rows on the extracted netlist, with the divider bench driving the extracted cell through the tank's impedance (the oscillator from its schematic) and loading it with the CML divider's schematic. Density, antenna and latch-up beyond the ties' distance are not checked on this cell.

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
