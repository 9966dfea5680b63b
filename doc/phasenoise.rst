Oscillator phase noise
======================

1. Method
---------

The free-running phase noise of the oscillator is estimated at the lock point from the impulse sensitivity function (ISF) of each tank node and the noise of every device at the bias points of one cycle (paprika/phasenoise.py). ngspice's devices are silent in transient, so every figure in this document is an estimate from simulated sensitivities and device noise on the schematic with estimated wire loads, not a noise simulation in time.

The oscillator runs with its real loads (bias block, Miller divider, CML divider and output buffer, as in paprika/oscillator.py), with vctrl held by the bench's DC source at the lock point and the band pins set to the lock band, both from the lock fit of paprika/blocks.py.

Kicks. After 1.5 ns of settling, 24 charge kicks of 4.5 fC each (a current trapezoid of 1.5 mA, 1 ps up, 2 ps flat and 1 ps down) go alternately into tankp and tankn. A kick follows the one before by 7 cycles and a 24th of a cycle, so each node's 12 kicks walk once round the cycle. One ngspice process runs the deck twice, first with tankp's kicks alone and then with tankn's alone, and each run is the other's kick-free reference. The phase step of a kick is the change in the difference of differential rising crossings between the two runs, from the last crossing before the kick to the last crossing before the next kick, about seven cycles later. A crossing that comes earlier is a phase advance. The phase of a kick is taken from the centre of its pulse to the last rising crossing before it. Both runs use trap with a fixed 1 ps step, so their steps match and trap's own phase error cancels.

Sensitivity. The step divided by the kick's charge is the sensitivity in rad/C. Each node's 12 points are fitted with a Fourier series of four harmonics. The normalised ISF is the sensitivity times the tank's charge swing q_max = C V_peak, where C = 1/(ω²L) with the coil's 1.0 nH and V_peak is the least differential peak before the first kick.

Noise. At 32 equal steps of phase over the last whole cycle before the first kick, the bench's DC sources hold tankp and tankn at their values from the transient for the small-signal noise analysis, and every other node settles to its DC value there. Noiseless current-controlled voltage sources sense the currents of the two holding sources. At each phase, .noise at the oscillation frequency of s_p i_p + s_n i_n (the sensitivities at that phase) gives the white part, and .noise of i_p, of i_n and of i_p + i_n over the offsets (10 kHz to 100 MHz, two points a decade) gives each device's whole noise into each node at each offset and the sign of the one against the other. The noise runs keep ngspice's default sparse solver, because KLU breaks .noise.

The white part is read at the carrier because, with both nodes held, the coil's series resistor (4.33 Ω) pushes 4kT/R into the nodes at low frequency, about Q² times its weight near the carrier, so the coil is left out of the baseband part. A device's noise at the offset is one slow source whose amplitude follows the bias point, and the node that it drives harder keeps one sign over the cycle. Only the mean over the cycle of its weighted amplitude reaches the phase. Because the sweep reads each device's whole noise at each offset, the baseband part holds flicker, the bias line's thermal noise through the tail and the line's filter (spice/bias.sp) together. A device whose noise reaches the tank at the carrier as well counts its DC term twice, which adds about 2% of its share with the sensitivities found here.

Phase noise. With the mean taken over the 32 phases, the single-sided phase PSD is::

   S_φ(f) = [ mean(sᵀ S s) + Σ_d mean(a_d(f))² ] / (2πf)²

where sᵀ S s is the weighted white PSD at the carrier ((rad/s)²/Hz) and a_d(f) the signed amplitude of device d at the offset f ((rad/s)/√Hz), interpolated in log-log between the sweep's points. L(f) = S_φ(f)/2. For a constant ISF this is Hajimiri and Lee's L(Δω) = Γ_rms² (i²/Δf) / (2 q_max² Δω²), which tests/test_phasenoise.py checks.

2. Impulse sensitivity function
-------------------------------

The table below summarises the normalised ISF of each node at the lock point of each corner. The rms lies between 0.37 and 0.44, against 1/√2 for an ideal tank. The DC value is mostly the common mode's (section 4) and is largest at ff.

================================= ============ ============ ============
Figure                            tt           ss           ff
================================= ============ ============ ============
Band, vctrl (V)                   3, 0.591     3, 0.476     4, 0.602
Oscillation frequency (GHz)       8.0089       8.0089       8.0090
Charge swing q_max (fC)           396.9        352.2        423.5
Kick share of q_max (%)           1.13         1.28         1.06
ISF rms, tankp                    0.3958       0.3727       0.4396
ISF rms, tankn                    0.3946       0.3697       0.4334
ISF DC, tankp                     0.0611       0.0038       0.1151
ISF DC, tankn                     0.0565       -0.0009      0.1041
================================= ============ ============ ============

3. Phase noise
--------------

The free-running phase noise below is an estimate from the schematic. The tail line's filter in the bias block (1.56 MΩ into the line's 1 pF and the tail's gates) takes the bias core's flicker and thermal noise out above about 50 kHz, so the baseband part falls below the white part near 2.3 MHz at tt and 3.9 MHz at ff, and below 1 MHz at ss. Below about 100 kHz the figures are formal, since L = S_φ/2 holds only for small phase deviations, and the loop suppresses the oscillator there.

=============================== ============ ============ ============
L(f) (dBc/Hz)                   tt           ss           ff
=============================== ============ ============ ============
100 kHz                         -66.50       -75.86       -62.52
1 MHz                           -105.41      -106.74      -103.15
1 MHz, white part               -110.27      -109.29      -110.62
1 MHz, baseband part            -107.12      -110.27      -104.01
10 MHz                          -129.16      -128.66      -129.33
10 MHz, white part              -130.27      -129.29      -130.62
10 MHz, baseband part           -135.61      -137.35      -135.25
CPU of the estimate (s)         247.3        268.0        237.8
=============================== ============ ============ ============

The five largest shares of the baseband part at 1 MHz are given below. The filter resistor's own thermal noise leads at tt and ff. At ss the lower line current leaves the oscillator's own devices ahead of it.

=============================== ============ ============ ============
Share at 1 MHz (%)              tt           ss           ff
=============================== ============ ============ ============
xbias.xrf (filter resistor)     54.3         13.7         72.6
xvco.xpass                      15.4         44.3         5.4
xvco.xmp1                       12.6         20.7         7.4
xvco.xmp2                       9.2          16.7         6.1
xvco.xtail                      7.2          3.7          6.5
=============================== ============ ============ ============

The figures are from ``make phasenoise CORNER=tt`` (and ss, ff), which runs ``signoff sim design/noise.toml phasenoise``, on the design of commit 30065f4, on a machine shared by other runs. The CPU time is that of the estimate alone (one kick process and one noise process). The bench's lock fit adds about 18 s.

The plan allots about -112 dBc/Hz at 1 MHz to the oscillator. The white part alone is 1.4 dB to 2.7 dB above that, and L at 1 MHz is 5.3 dB to 8.9 dB above it. Before the filter, the bias core's flicker put L at 1 MHz at -92.65 dBc/Hz at tt and -88.77 dBc/Hz at ff (commit 6f1b5c1, doc/failures.rst section 21).

4. Checks
---------

The checks below were run on the method itself, on commit 6f1b5c1, before the tail line's filter and before the baseband sweep, which change neither the kicks nor the white part. Their L figures hold the bias core's unfiltered flicker, read at 10 kHz and taken as 1/f. The step study and the common-mode kick were development runs at tt with one kick each, against a kick-free run in the same process, and the kick count check was a development run of oscillator_noise with 48 kicks. None of these is repeated by the bench. The linearity and pushing checks are repeated by the bench with KICK_SCALE and PUSH_CHECK set.

Step. A kick of 4.5 fC into tankp at 3 ns read a crossing delay nine cycles later of 101.26 fs with trap at a fixed 0.25 ps, 101.75 fs at 0.5 ps, 102.77 fs at 0.75 ps and 104.2 fs at 1 ps, so the 1 ps step reads kicks about 3% high (0.25 dB in L). In a run kicked at 4 ns a 2.5 ps step read 24% above a 0.5 ps step, and fine steps near a kick alone gave readings that moved by several per cent with the span of the fine region.

Linearity. Kicks of half and twice the charge at tt, from the same bench on commit 6f1b5c1 with KICK_SCALE set to 0.5 and 2, give the figures below against the standard kick.

=============================== ============ ============ ============
Kick (fC)                       2.25         4.5          9.0
=============================== ============ ============ ============
ISF rms, both nodes             0.4006       0.4005       0.3998
ISF DC, both nodes              0.0651       0.0624       0.0571
L at 1 MHz (dBc/Hz)             -92.52       -92.65       -92.89
=============================== ============ ============ ============

Kick count. With 48 kicks at tt (224 s of CPU) the ISF rms of both nodes reads 0.3956 and its DC value 0.0646, against 0.4005 and 0.0624 with 24 kicks, and L at 1 MHz reads -92.49 dBc/Hz (white part -110.18, flicker part -92.56), within 0.2 dB of the 24-kick figures of that commit. Fits of three to five harmonics to the 24-kick points at tt give ISF rms figures within 0.5% of each other.

Tail pushing. A steady 20 µA drawn from the tail node by a bench source moves the frequency over 2 ns to 8 ns of a run, against a run without it in the same process. The sensitivities and the tail device's share of its own flicker into each node predict that shift, through the same weighting as the flicker part. The table below compares the two.

=============================== ============ ============ ============
Shift for 20 µA (MHz)           tt           ss           ff
=============================== ============ ============ ============
Measured, transient             -1.617       -0.777       -2.362
Predicted, ISF and noise shares -1.701       -0.846       -2.307
=============================== ============ ============ ============

In a longer development run at tt the shift grew from -1.55 MHz over 2 ns to 4 ns to -2.02 MHz over 20 ns to 26 ns, as the varactor gates' RC (about 10 ns) follows, so the flicker part may read about 2 dB low well below 10 MHz.

Common mode. Equal kicks of 4.5 fC into both nodes at once, at 1.5 ns, delayed the crossings by 46 fs at the first crossing after the kick, 16.6 fs at the seventh (where the bench reads a kick) and 1.5 fs at the 90th, still falling. The common-mode part of a kick's reading thus fades over about 10 ns, and the ISF's DC value, which is mostly common mode, overstates the long-term effect of a slow common-mode current.

5. Limits
---------

The estimate leaves out noise that is not white across the harmonics of the carrier, flicker that moves the frequency other than by charge into the tank (such as the tail's through the varactor's nonlinearity), the phase that the slower paths still move after a kick's reading (section 4), and the state of nodes that the held tank does not fix, such as the varactor gates, which sit at their DC bias in the noise runs.
