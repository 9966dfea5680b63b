Oscillator phase noise
======================

1. Method
---------

The free-running phase noise of the oscillator is estimated at the lock point from the impulse sensitivity function (ISF) of each tank node and the noise of every device at the bias points of one cycle (paprika/phasenoise.py). ngspice's devices are silent in transient, so every figure in this document is an estimate from simulated sensitivities and device noise on the schematic with estimated wire loads, not a noise simulation in time.

The oscillator runs with its real loads (bias block, Miller divider, CML divider and output buffer, as in paprika/oscillator.py), with vctrl held by the bench's DC source at the lock point and the band pins set to the lock band, both from the lock fit of paprika/blocks.py.

Kicks. After 1.5 ns of settling, 24 charge kicks of 4.5 fC each (a current trapezoid of 1.5 mA, 1 ps up, 2 ps flat and 1 ps down) go alternately into tankp and tankn. A kick follows the one before by 7 cycles and a 24th of a cycle, so each node's 12 kicks walk once round the cycle. One ngspice process runs the deck twice, first with tankp's kicks alone and then with tankn's alone, and each run is the other's kick-free reference. The phase step of a kick is the change in the difference of differential rising crossings between the two runs, from the last crossing before the kick to the last crossing before the next kick, about seven cycles later. A crossing that comes earlier is a phase advance. The phase of a kick is taken from the centre of its pulse to the last rising crossing before it. Both runs use trap with a fixed 1 ps step, so their steps match and trap's own phase error cancels.

Sensitivity. The step divided by the kick's charge is the sensitivity in rad/C. Each node's 12 points are fitted with a Fourier series of four harmonics. The normalised ISF is the sensitivity times the tank's charge swing q_max = C V_peak, where C = 1/(ω²L) with the coil's 1.0 nH and V_peak is the least differential peak before the first kick.

Noise. At 32 equal steps of phase over the last whole cycle before the first kick, the bench's DC sources hold tankp and tankn at their values from the transient for the small-signal noise analysis, and every other node settles to its DC value there. Noiseless current-controlled voltage sources sense the currents of the two holding sources. At each phase, .noise at the oscillation frequency of s_p i_p + s_n i_n (the sensitivities at that phase) gives the white part, and .noise at 10 kHz of i_p, of i_n and of i_p + i_n gives each device's flicker into each node and the sign of the one against the other. The noise runs keep ngspice's default sparse solver, because KLU breaks .noise.

The white part is read at the carrier because, with both nodes held, the coil's series resistor (4.33 Ω) pushes 4kT/R into the nodes at low frequency, about Q² times its weight near the carrier. A device's flicker is one slow source whose amplitude follows the bias point, and the node that it drives harder keeps one sign over the cycle. Only the mean over the cycle of its weighted amplitude reaches the phase.

Phase noise. With the mean taken over the 32 phases, the single-sided phase PSD is::

   S_φ(f) = [ mean(sᵀ S s) + Σ_d mean(a_d)² / f ] / (2πf)²

where sᵀ S s is the weighted white PSD at the carrier ((rad/s)²/Hz) and a_d the signed flicker amplitude of device d at 1 Hz. L(f) = S_φ(f)/2. For a constant ISF this is Hajimiri and Lee's L(Δω) = Γ_rms² (i²/Δf) / (2 q_max² Δω²), which tests/test_phasenoise.py checks.

2. Impulse sensitivity function
-------------------------------

The table below summarises the normalised ISF of each node at the lock point of each corner. The rms lies between 0.37 and 0.44, against 1/√2 for an ideal tank. The DC value is mostly the common mode's (section 4) and is largest at ff.

================================= ============ ============ ============
Figure                            tt           ss           ff
================================= ============ ============ ============
Band, vctrl (V)                   3, 0.592     3, 0.476     4, 0.603
Oscillation frequency (GHz)       8.0089       8.0089       8.0090
Charge swing q_max (fC)           397.2        352.3        424.1
Kick share of q_max (%)           1.13         1.28         1.06
ISF rms, tankp                    0.4028       0.3727       0.4442
ISF rms, tankn                    0.3981       0.3698       0.4404
ISF DC, tankp                     0.0671       0.0038       0.1200
ISF DC, tankn                     0.0578       -0.0008      0.1055
================================= ============ ============ ============

3. Phase noise
--------------

The free-running phase noise below is an estimate from the schematic. The flicker part dominates up to its 1/f³ corner, which lies at 56 MHz at tt, 5.8 MHz at ss and 147 MHz at ff. Nearly all of it is flicker of the bias block's devices, which the tail's mirror carries into the tail current. The cross pair steers that current to one tank node at a time, and because the ISF is not in quadrature with the steering, the mean of the weighted flicker over the cycle is not zero. Below about 100 kHz the figures are formal, since L = S_φ/2 holds only for small phase deviations, and the loop suppresses the oscillator there.

=============================== ============ ============ ============
L(f) (dBc/Hz)                   tt           ss           ff
=============================== ============ ============ ============
100 kHz                         -62.72       -71.58       -58.80
100 kHz, white part             -90.17       -89.29       -90.48
100 kHz, flicker part           -62.72       -71.65       -58.80
1 MHz                           -92.65       -100.96      -88.77
1 MHz, white part               -110.17      -109.29      -110.48
1 MHz, flicker part             -92.72       -101.65      -88.80
10 MHz                          -122.00      -127.30      -118.52
10 MHz, white part              -130.17      -129.29      -130.48
10 MHz, flicker part            -122.72      -131.65      -118.80
CPU of the estimate (s)         131.6        140.0        125.6
=============================== ============ ============ ============

The five largest shares of the flicker part are the same devices at every corner, as the table below shows.

=============================== ============ ============ ============
Share of the flicker part (%)   tt           ss           ff
=============================== ============ ============ ============
xbias.xm1                       33.0         30.3         33.2
xbias.xm3                       30.3         30.9         30.0
xbias.xmv2                      15.0         12.3         16.3
xbias.xm4                       9.3          10.3         8.7
xbias.xm2                       7.7          7.4          7.4
=============================== ============ ============ ============

The figures are from ``PUSH_CHECK=1 signoff sim design/phasenoise.toml phasenoise --corner tt`` (and ss, ff) on commit 6f1b5c1. That configuration's bench is now held by design/noise.toml and run by ``make phasenoise``. The shares are printed by the same bench in its log, and were read from runs of the same commit without PUSH_CHECK, whose figures are identical. The CPU time is that of the estimate alone (one kick process and one noise process) on a machine shared by other runs. The bench's lock fit adds about 18 s and the pushing check about 20 s.

The plan allots about -112 dBc/Hz at 1 MHz to the oscillator. The white part alone is 1.8 dB above that at tt, and the flicker part is 19 dB above it at tt and 23 dB above it at ff.

4. Checks
---------

The checks below were run on the method itself. The step study and the common-mode kick were development runs at tt with one kick each, against a kick-free run in the same process, and the kick count check was a development run of oscillator_noise with 48 kicks. None of these is repeated by the bench. The linearity and pushing checks are repeated by the bench with KICK_SCALE and PUSH_CHECK set.

Step. A kick of 4.5 fC into tankp at 3 ns read a crossing delay nine cycles later of 101.26 fs with trap at a fixed 0.25 ps, 101.75 fs at 0.5 ps, 102.77 fs at 0.75 ps and 104.2 fs at 1 ps, so the 1 ps step reads kicks about 3% high (0.25 dB in L). In a run kicked at 4 ns a 2.5 ps step read 24% above a 0.5 ps step, and fine steps near a kick alone gave readings that moved by several per cent with the span of the fine region.

Linearity. Kicks of half and twice the charge at tt, from the same bench on commit 6f1b5c1 with KICK_SCALE set to 0.5 and 2, give the figures below against the standard kick.

=============================== ============ ============ ============
Kick (fC)                       2.25         4.5          9.0
=============================== ============ ============ ============
ISF rms, both nodes             0.4006       0.4005       0.3998
ISF DC, both nodes              0.0651       0.0624       0.0571
L at 1 MHz (dBc/Hz)             -92.52       -92.65       -92.89
=============================== ============ ============ ============

Kick count. With 48 kicks at tt (224 s of CPU) the ISF rms of both nodes reads 0.3956 and its DC value 0.0646, against 0.4005 and 0.0624 with 24 kicks, and L at 1 MHz reads -92.49 dBc/Hz (white part -110.18, flicker part -92.56), within 0.2 dB of the 24-kick figures. Fits of three to five harmonics to the 24-kick points at tt give ISF rms figures within 0.5% of each other.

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
