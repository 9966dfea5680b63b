Loop model
==========

The behavioural loop model runs in ngspice and takes every parameter from block runs at its own corner (paprika/blocks.py). Its oscillator (model/bandvco.va) integrates phase, emits the feedback and count clocks as smooth functions of that phase, and stops dividing above the Miller divider's measured range. The pump and filter are Verilog-A, the PFD is XSPICE flip-flops with every delay set, and the logic of rtl/ runs through d_cosim in Icarus (model/paprika_logic_cosim.sv). Every run compiles the Verilog-A into its own folder, and an unknown model parameter in a log fails the run.

1. Parameters
-------------

The table below gives the block runs from which the model takes its parameters at each corner.

======================= =========================================================================================
Part of the model       Block run
======================= =========================================================================================
Oscillator              each band's curve at three control voltages, and a cubic fit of the lock band in 10 mV steps
Pump current            the pump's up and down currents
Pump charge             the net charge of the transistor PFD and pump at twelve skews with vctrl held at the lock point
Loop filter             R, C1 and C2 from a small-signal run
Divider range           the Miller divider's range
Start-up                the start-up time
======================= =========================================================================================

2. Pump charge near zero skew
-----------------------------

The PFD's reset gate adds charge near zero skew. There the transistor PFD and pump deliver about 1.5 fC more than the static current, of the skew's sign, so the charge is fitted as Q0 + I s + qx tanh(s/sx). The model pump (model/pump.va) adds qx tanh(w/sx) to each lone pulse of width w.

paprika/loopeq.py gives the closed-loop -3 dB bandwidth, the crossover and the phase margin with the pump's gain taken as the fitted slope at zero skew, I + qx/sx. That gain is 1.2 to 1.3 times the static current, and the loop filter is sized for it. The model bench of branch commit 23324b4 put the bandwidth at 1.88 MHz to 2.19 MHz (doc/failures.rst, section 14). The spread between the corners is wider than the static current alone would give. A PFD whose charge follows the skew was tried and raised the static phase error at ss to 24.4 ps (doc/failures.rst, section 14), so it is not in this release.

3. Model bench
--------------

The model bench (``make model CORNER=ff``) makes one run from reset with the logic acting. Its first lock is the cold start. The oscillator is then pushed to 1.05 times the divider's measured top, so that the feedback slows, lock is lost and the search brings the loop back (the runaway case). The bench also runs the noise budget of section 5.

The table below gives the model's fit and its run from reset in the clean-clone run of bf56bd3. The pump gain and the static current come from the model bench's block runs on the schematic, the pump gain fitted to the net charge of the transistor PFD and pump at the lock point. The other figures come from the model fitted at the corner.

========================================== ========== ========== ==========
Figure                                     tt         ss         ff
========================================== ========== ========== ==========
Pump gain at zero skew (µA)                63.4       54.4       82.2
Static pump current (µA)                   52.2       43.1       63.6
Open-loop crossover (MHz)                  1.202      1.239      1.398
Peaking (dB)                               1.69       1.44       1.78
Band picked from reset                     3          3          4
Lock after the band search starts (µs)     21.08      21.08      21.08
========================================== ========== ========== ==========

Lock is declared after three trials and two lock windows. After the oscillator is pushed above the Miller divider's measured range, lock is lost, and the search brings the loop back to lock at every corner.

4. Loop bench
-------------

The loop bench (``make loop CORNER=tt``) makes two runs side by side. The transistor run puts every block on transistors for ten reference cycles, started about 196 ps from lock with ``.ic`` on every divider and PFD state. The settling run has the transistor PFD, pump, ota and filter, with the fitted Verilog-A oscillator driving a copy of cmosdiv4's own output stage. It starts from a preset error of about 1.1 ns, settles, and takes a 200 ps reference step at 3.3 µs. The model runs the same step, and the bench compares the two responses (row model_agreement).

In the clean-clone run of bf56bd3 the transistor run counts exactly 32 oscillator cycles in each feedback period after the second, and its first pump step raises vctrl, opposing the lag. The settling run deviates by at most 0.51 ps about its mean over the microsecond before the step. The model's gain at its lock point is within 0.3% of the transistor oscillator's at every corner. The table below gives the figures of that run. The rise of vctrl is net of the same interval in the open run.

========================================= ===== ===== ===== ==============================================
Figure                                    tt    ss    ff    Run
========================================= ===== ===== ===== ==============================================
Rise of vctrl at the first pump step (mV) 1.53  1.24  1.97  transistor run, schematic
Settled phase error, mean (ps)            -5.2  -15.0 -2.5  settling run, schematic with fitted oscillator
Undershoot after the step (ps)            38.4  34.5  35.9  settling run, schematic with fitted oscillator
Undershoot after the step (ps)            36.9  34.4  38.2  model
Fall to 10% of the step (ns)              201   201   184   settling run, schematic with fitted oscillator
Fall to 10% of the step (ns)              199   198   178   model
Power of the IP (mW)                      19.17 15.95 22.70 transistor run, schematic
========================================= ===== ===== ===== ==============================================

Of the power, the Miller divider takes about 8.3 mW against 3.6 mW in the plan's budget.

5. Noise budget
---------------

ngspice's devices are silent in transient, so every jitter and phase-noise figure of this project is an estimate from simulated sensitivities and device noise. model/budget.py takes the oscillator's free-running phase noise from its impulse sensitivity function (24 charge kicks in one transient at the lock point) and the device noise of .noise at 32 bias points of one cycle (paprika/phasenoise.py, doc/phasenoise.rst). The pump, the filter's resistors, the PFD, the dividers and the output buffer come from .noise at their held operating points (paprika/circuitnoise.py, doc/circuitnoise.rst). The reference is the stated input of -140 dBc/Hz at 10 kHz falling at 10 dB a decade to a floor of -155 dBc/Hz, not a result. Each source is shaped by the loop's transfer with the model's fitted oscillator gain, pump gain and filter at the corner, and the sum is integrated from 10 kHz to 100 MHz. The model bench prints that total as model.jitter_ps and writes the spectra by source into its folder as budget.json. ``make budget CORNER=ff`` prints the budget by source at one corner.

The table below gives the budget by source from the clean-clone run of bf56bd3, in fs rms from 10 kHz to 100 MHz. Every figure is an estimate from the schematic.

============================================ ====== ====== ====== ===================
Source                                       tt     ss     ff     Plan
============================================ ====== ====== ====== ===================
Oscillator                                   266    178    298    300
Pump                                         191    234    148    300 with the filter
Loop filter resistors                        151    197    117
Dividers and PFD                             160    245    132    300
Reference (stated input)                     34     34     36     200
Output buffer                                4      6      4      150
Total (row jitter, at most 1500)             396    432    378    580
============================================ ====== ====== ====== ===================

The free-running oscillator reads -105.4 dBc/Hz at 1 MHz at tt (-106.7 dBc/Hz at ss, -103.1 dBc/Hz at ff) with its tail line filtered in the bias block. Without that filter the bias core's flicker put it at -92.7 dBc/Hz and the total at 1.15 ps at ff (doc/failures.rst, section 21). The divider and PFD figures count each stage's noise slower than an edge with the full gain of its held crossing, so they read high (doc/circuitnoise.rst, section 2.4).
