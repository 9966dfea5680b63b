Circuit noise of the loop
=========================

The noise budget shapes each source by the loop's transfer and integrates it. The pump, the loop filter, the feedback dividers, the PFD and the output buffer are measured for it in paprika/circuitnoise.py, at the corner's own netlist, with the kit's device noise in ngspice .noise. The transient runs of ngspice hold no device noise, so every figure below is an estimate from .noise and simulated slews, and none is a random jitter taken from a transient.

1. Functions
------------

The budget calls three functions with the corner that signoff hands to a command bench. Their results are in SI units and are listed in the table below.

================================== ================================================================
Call                               Result
================================== ================================================================
pump_noise(corner, vlock, freqs)   frequencies, on and off (A²/Hz into vctrl), duty, psd (A²/Hz)
filter_noise(corner, freqs)        frequencies, psd (V²/Hz at vctrl), node (V²/Hz), r, c1, c2
edge_jitter(corner)                miller, cmldiv2, tspcdiv2, cmosdiv4, pfd, outbuf (s rms per edge)
stage_jitter(corner)               sigma_v, slow_share, slew and sigma_t of every stage of each block
================================== ================================================================

Every run that fails, every measure that fails and every value that is missing or not finite raises MeasureError or SimulationError. The noise runs use ngspice's default sparse solver, because KLU breaks .noise.

2. Method
---------

2.1 Pump
~~~~~~~~

The pump, its ota and the bias block are connected as in the pfdcp bench, with vctrl held at the lock point by a source whose current is read through a 1 Ω transresistance. One .noise run is made with both branches on and one with both off. The off state holds the pump's leakage noise and whatever the ota driving the dummy branch couples onto vctrl.

The share of the reference period in which both branches conduct is the share in which up and dn are both above vdd/2. It is read over two periods, after a first, of a transient of the model's charge deck (paprika/blocks.py) at zero skew. There the reference arrives behind its rppd, the feedback edge comes through a copy of the feedback divider's output stage, and the pump, ota and count divider loads are those of the settling run. The pump's PSD is duty·on + (1 − duty)·off.

2.2 Loop filter
~~~~~~~~~~~~~~~

The filter's PSD is the open-circuit noise at vctrl from the devices of spice/loopfilter.sp alone, with the pump off, the ota's input and the 10 fF wire load on the node. A 1 MH inductor holds vctrl at vmid (0.575 V) for the operating point and is open over the band. The noise of everything on the node is returned as node. The filter's r, c1 and c2 are fitted to the admittance of a second copy of the filter in the same run.

2.3 Edges
~~~~~~~~~

Each block is split into the stages that make the edge which the next block uses. Each stage's input is held where its output sits at its crossing (vdd/2, or zero for a differential output), with the next block as its load. The PSD of the stage's own devices at its output is integrated from 10 kHz to 200 GHz, ten times the bandwidth of the fastest node (the output buffer's, about 18 GHz), and must fall at least tenfold over the top decade. Above 200 GHz the kit's induced gate noise leaves a floor, so the span stops there. The rms voltage is divided by the slew at the same crossing, and the stages of a block are taken in quadrature. The PFD's figure takes its reference and feedback paths together.

The holds are made by a servo that drives the held node through a 1 MH inductor for the operating point only, while a 1 F capacitor to ground shorts the node over the noise band. The servo adds no noise and sets the output within 2.5 mV of its crossing. A .noise run starts its own operating point, so each held deck is run once for its operating point and then again from it.

The table below gives the stages of each block, what is held and what is left out.

========== ===================================================== =========================================================================
Block      Stages (output node)                                  Held, and left out
========== ===================================================== =========================================================================
miller     gain stage (fbp−fbn), limiter (outp−outn)             tank at its common mode, mixer outputs held, so the loop is opened at the gain stage. Mixer, quad and cross pair left out
outbuf     first stage (o1p−o1n), second stage (outp−outn)       tank at its common mode, 50 fF a side
cmldiv2    latch 2 (l2p−l2n), converter (cb), inverters (cc,     clock in latch 2's track state, latch 1 held. Latch 1 left out
           clk2)
tspcdiv2   output latch (qb), buffers (qn, q)                    clock high, y held. Evaluate stage left out, as it has no pull-up while the clock is high
cmosdiv4   pass gate (s2), NOR (q2), buffers (qn, qa, qb, q)     clock high, m2 held. Masters left out
pfd        ref path: refb, refi, slave (uqn), ub1, ub2, upb.     masters set, slave feedback clear and reset held off. Masters and reset path left out
           fb path: fbb, fbi, slave (dqn), da1, da2, dn
========== ===================================================== =========================================================================

Left balanced, the Miller divider's cross pair rings near 0.4 GHz in the small-signal circuit and the held spectrum peaks there, which is why its mixer outputs are held. The up branch starts when upb falls and the down branch when dn rises, so those are the PFD's outputs.

The slews come from two transients. The first is the vco bench's oscillator deck in band 4 at vmid (8.14 GHz at tt), with the Miller divider, CML divider and output buffer as there, and the TSPC divider, feedback and count dividers and the PFD's fb input on the CML divider's clock. The feedback divider starts one clock before its rising edge, and slews are read from 2 ns to 4.5 ns. The second is the charge deck at zero skew with vctrl at vmid, for the PFD.

2.4 Limits of the edge estimate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A held stage sees its full gain at the crossing, also for noise far slower than an edge, which a real edge crosses in tens of picoseconds. Flicker noise at a node with a high output resistance is therefore counted at its largest, and the figures are upper estimates. At the PFD's slaves 99% of the variance lies below 100 MHz. For that reason stage_jitter gives each stage's share of the variance below 100 MHz, and section 3 also gives each block without it.

3. Figures
----------

The figures below are estimates from the schematic with its estimated wire loads. They were made at commit 077fe04 by ``signoff sim CONFIG circuitnoise --corner tt,ss,ff -j 1``, where CONFIG includes signoff/paprika.toml and adds benches/circuitnoise.py as bench circuitnoise with the model bench's cells. The bench finds the lock point as the model bench does (blocks.measure with its lock part) and prints the figures.

====================================== ============ ============ ============
Figure                                 tt           ss           ff
====================================== ============ ============ ============
Lock point vctrl (V)                   0.5916       0.4761       0.6032
Pump on at 1 MHz (A²/Hz)               5.21e-23     4.68e-23     5.72e-23
Pump off at 1 MHz (A²/Hz)              3.37e-28     1.02e-27     3.83e-28
Both branches on, share of period      0.0520       0.0659       0.0415
Pump psd at 1 MHz (A²/Hz)              2.71e-24     3.08e-24     2.37e-24
Pump on at 10 kHz (A²/Hz)              1.26e-21     9.33e-22     1.60e-21
Filter at 10 kHz (V²/Hz)               8.30e-17     1.24e-16     5.76e-17
Filter at 1 MHz (V²/Hz)                7.96e-17     1.16e-16     5.60e-17
Filter r (kΩ)                          5.770        6.468        5.150
Miller divider (fs)                    158          188          170
CML divider (fs)                       388          503          335
TSPC divider (fs)                      228          378          140
Feedback CMOS divider (fs)             260          432          165
PFD, ref and fb paths (fs)             979          1512         737
Output buffer (fs)                     28           35           24
====================================== ============ ============ ============

The table below gives the same edges without the noise below 100 MHz, from the same run.

====================================== ============ ============ ============
Block, noise above 100 MHz             tt (fs)      ss (fs)      ff (fs)
====================================== ============ ============ ============
Miller divider                         148          176          160
CML divider                            338          433          297
TSPC divider                           135          214          86
Feedback CMOS divider                  140          229          93
PFD, ref and fb paths                  198          314          141
Output buffer                          26           33           22
====================================== ============ ============ ============

The largest single stages are the PFD's slaves (658 fs and 683 fs at tt, from a slew of 3.4 V/ns on uqn and dqn, almost all of it slow noise), and the CML divider's converter (346 fs at tt, from 2.4 mV at a slew of 7.0 V/ns on cb).

The three functions took 27 to 29 CPU seconds a corner in this run, of which pump_noise and filter_noise took 6.5 s to 6.8 s and edge_jitter 20 s to 22 s. The oscillator transient for the slews is the longest single part, at about 11 s.
