Logic
=====

The logic in rtl/ brings the loop up, searches the oscillator's band and watches lock. It runs on cfg_clk (125 MHz, the reference halved) with paprika_logic as its top, and the behavioural loop model runs it through d_cosim. Its path through the kit's stock OpenROAD flow is described in doc/flow.rst.

1. Operation
------------

After reset the sequencer enables the bias, oscillator and dividers, releases the divider reset one cycle later and waits 500 cycles (4 µs) past the measured start-up. It then holds vctrl at vmid with the pump off and searches the band. Each trial counts fb_count over 512 cfg_clk cycles (1024 reference cycles, 256 counts at 8.0 GHz) after 16 cycles of settling. When the three trials all read high, band 0 is counted in a fourth trial. The pump is enabled on the chosen band, and lock is declared after two windows within the lock tolerance.

Lock is cleared, and the sticky loss-of-lock flag set, by any of the following:

- two consecutive windows outside the tolerance
- one window more than a count beyond the tolerance
- a count error, summed over the windows since lock was declared, that exceeds two counts

The last rule catches a loop whose frequency is steadily off by less than the tolerance, because a loop in phase lock keeps that sum within one count. With auto_relock set the search then runs again.

Setting manual band, or writing a new band while it is set, applies the register's band through the sequencer with lock judged again. Clearing it starts a band search, so the band never changes under a declared lock.

The feedback count crosses into cfg_clk only as a Gray count through a two-flop synchroniser. The reset is released through a synchroniser as well, so the registers become writable on the third cfg_clk edge after rst_n rises.

2. Registers
------------

The registers are listed in the table below. Unlisted addresses, 0x2 among them, read 0 and ignore writes. The pump current is fixed, so there is no gain register.

======= ============== ==== ========================================================================== ===== ======================
Address Register       Bits Field                                                                      Reset Access
======= ============== ==== ========================================================================== ===== ======================
0x0     control        0    enable                                                                     1     read, write
0x0     control        1    auto_relock                                                                1     read, write
0x0     control        2    manual band                                                                0     read, write
0x1     band           2:0  band used while manual band is set                                         4     read, write
0x3     lock tolerance 3:0  lock within ±N counts, loss on two windows outside ±N or one beyond ±(N+1) 1     read, write
0x4     status         0    lock                                                                       0     read
0x4     status         1    loss of lock, sticky                                                       0     read, write 1 to clear
0x4     status         2    cal_fail                                                                   0     read
0x4     status         5:3  state (0 off, 1 start-up wait, 2 search, 3 tracking, 4 calibration failed) 0     read
0x5     last count     7:0  count of the last window, search trials included                           0     read
0x6     last count     1:0  bits 9:8 of the count that the last read of 0x5 returned                   0     read
======= ============== ==== ========================================================================== ===== ======================

The register port has no read strobe, so the count is copied when reg_addr moves to 0x5, and both bytes are read from that copy. A reader that stays on 0x5 sees one window until the address moves away.

3. Testbench
------------

``make logic`` runs the closed-loop bench and the reset test in Icarus through signoff (benches/logic.py), and ``make rtl-lint`` runs Verilator's lint on rtl/. The closed-loop bench reads the oscillator's band ends at each corner from tests/cases/vco_bands.txt, which tests/cases/vco_bands.py writes from vco bench logs. Its loop is a first-order model of the pump and filter written in the bench, not the Verilog-A model and not transistors. The count crossing is checked to change exactly one bit for each fb_count edge, so a binary count in place of the Gray count fails the bench.

4. Results
----------

The table below gives the run of ``signoff sim signoff/paprika.toml logic --corner tt`` on the logic and benches of commit 2bbf657. The lock times come from the bench's own first-order loop model.

=================================================================== ==========
Figure                                                              Value
=================================================================== ==========
Cases passed                                                        30 of 30
Unknown output bits after reset                                     0
Lock after the band search starts, mid-band case at tt (µs)         21.07
Lock after the band search starts, four-trial case band_zero (µs)   25.31
=================================================================== ==========

The mid-band case locks after three trials and two lock windows. Yosys (``read_slang``, ``synth -top paprika_logic``) maps the logic to 1464 generic cells, 253 of them flip-flops, with no latch.
