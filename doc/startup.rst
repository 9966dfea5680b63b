Start-up
========

1. Operation
------------

While en is low the bias block, the oscillator and the CML, TSPC and CMOS dividers are off, and vmid holds the loop filter. The Miller divider's supply-ratio reference has no enable, so the Miller divider keeps drawing current. When en rises, the constant-gm core starts and the pump reference comes up, the oscillator's tail takes its current from the core, and the tank starts from noise. The dividers divide once the tank swings. The control voltage is held at vmid throughout, as in the band search.

The logic's sequencer waits 500 cfg_clk cycles (4 µs) after en before its first band trial. That wait must cover the settling of the divided clock to a tenth of a count, because a trial counts 256 feedback cycles.

2. Settling figures
-------------------

The start-up bench times fb from en to within 1% of its final period (row startup_time), and counts the tank's cycles in each of the last eight feedback periods, which must be 32 (row startup_divides). Its run stops once ten feedback periods have settled and the Miller divider's differential output swings 0.3 V or more in each of the last eight, and at 150 ns otherwise. At ss the Miller divider's output stays near 10 mV from 75 ns to 135 ns while the CML divider follows it, so that run goes to 150 ns. The settling run continues to a tenth of a count, which is 0.1/256 of the period (390 ppm). The figures below are from the schematic with estimated wire loads, band 4 and the same seeded tank and mixer noise.

=================================== ============ ============ ============
Figure                              tt           ss           ff
=================================== ============ ============ ============
startup_time, start-up bench (ns)   71.7         79.2         48.1
Settling to 390 ppm (µs)            0.190        0.205        0.144
Final fb period (ns)                3.9581       3.9240       4.0136
=================================== ============ ============ ============

The start-up bench's figures are from the clean-clone signoff runs of commits f2816e5 and ddca0d5, which read alike. The settling figures are from ``make startup-settling`` at each corner on commit 2876bb3. That commit has the first Miller divider and no filter on the oscillator's tail line, and the settling run has not been made again since.

3. Settling run
---------------

The settling run is started with ``make startup-settling CORNER=ss``. It runs the start-up bench's deck (benches/startup.py) for 1 µs, and for twice as long again if the period has not settled, at most twice, with the start-up bench's 4 ps step. The period is taken as the mean over windows of 8 periods of fb, which is one count window of 256 oscillator cycles. The clock is settled from the first window after which every window stays within 390 ppm of the mean of the last four, provided that at least 16 windows are settled and that the two halves of the settled span agree within a quarter of that tolerance.

An 8 ps step stopped 57 ns after en at ff with a time step too small on vmid, so the run keeps the bench's step.

Each run took 1 µs, settled within it and took 48 to 54 CPU minutes. The windows below show how the period closes on its final value.

=============== ============ ============ ============
After en        tt (ppm)     ss (ppm)     ff (ppm)
=============== ============ ============ ============
100 ns          -1042        -3519        -742
200 ns          -106         -362         -78
500 ns          -2           -1           -15
=============== ============ ============ ============

4. Sequencer wait
-----------------

The slowest settling measured is 0.205 µs at ss, well inside the sequencer's wait of 4 µs. The crossings were not run with the settling run, and at ss devices, 1.14 V and -40 °C the start-up bench reads 78.86 ns (doc/crossings.rst, commit bf56bd3), so that corner's settling is not known. A wait twenty times the slowest figure at the signoff corners leaves room for it.
