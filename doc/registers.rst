Registers of the calibration logic
==================================

The logic has sixteen 8-bit registers on ref_clk. A write takes effect on
the rising edge of ref_clk that samples ``wr`` high, with ``addr`` and
``wdata`` held around that edge. Read data is combinational from ``addr``.
The reset is released on ref_clk two edges after ``rst_n`` rises, and a
write before then is lost. Bits not listed read as 0 and ignore writes, and
a write to a read-only register is ignored.

Register map
------------

.. list-table::
   :header-rows: 1
   :widths: 8 16 8 10 58

   * - Address
     - Name
     - Access
     - Reset
     - Contents
   * - 0x0
     - CTRL
     - read/write
     - 0x10
     - [0] pd, [1] recal (write 1 to start a calibration, reads 0), [2] band override enable, [3] trim override enable, [4] auto-relock
   * - 0x1
     - RATIO
     - read/write
     - 0x0A
     - [3:0] counter ratio M, 8 to 12 (N = 2M); drives m[3:0]
   * - 0x2
     - BAND_OVR
     - read/write
     - 0x08
     - [3:0] band used while the band override is enabled
   * - 0x3
     - TRIM_OVR
     - read/write
     - 0x1F
     - [4:0] trim code used while the trim override is enabled
   * - 0x4
     - TRIM_MARGIN
     - read/write
     - 0x0A
     - [3:0] codes added to q_stop by the loss trim
   * - 0x5
     - STATUS
     - read only
     - 0x00
     - [0] lock, [1] cal_done, [2] cal_fail, [3] ratio refused, [7:4] cause
   * - 0x6
     - BAND
     - read only
     - 0x08
     - [3:0] band in use, [7:4] sequencer state
   * - 0x7
     - TRIM
     - read only
     - 0x1F
     - [4:0] trim code in use
   * - 0x8 to 0xF
     - ICP
     - read/write
     - 0x88
     - Icp table, two bands a byte: address 0x8 + k holds band 2k in [3:0] and band 2k + 1 in [7:4]; drives icode[3:0] for the band in use

The reset values of BAND and TRIM are those of the outputs band[3:0] and
trim[4:0] while the reset is held. Once it is released, calibration starts
and both follow the search.

Starting a calibration
----------------------

Calibration starts on reset release, on pd falling, on a write of 1 to
CTRL.recal and on every accepted write to RATIO, even of the value already
there. It also starts when lock is lost while CTRL.auto-relock is set. Other
writes, the override values and TRIM_MARGIN included, take effect at the
next calibration. While CTRL.pd is high the analog blocks are off (pd high,
en low, hold and fast high) and a recal is ignored, but every register keeps
its value.

A calibration takes the loop out of lock. At its start lock and cal_done
fall, en falls, so clk_out stops, and the band search then restarts the VCO
several times before lock rises again (3.5 to 3.7 µs in the model bench's
worst ratio). The converter must not sample from a RATIO write until lock is
high again. A step of 2 in N moves the target by 9.1 % (N = 22 to 24) to
12.5 % (N = 16 to 18), so the loop is recalibrated rather than left to pull
in with the old codes.

RATIO accepts 8 to 12 only. The counter ignores m3, so codes 13 to 15 would
divide by 12, and codes below 8 by a ratio other than the one written. Such a
write leaves RATIO and m[3:0] unchanged, starts nothing and sets STATUS[3],
which the next accepted RATIO write clears.

TRIM_MARGIN may be 0 to 15. The reset value of 10 is the margin at which
the VCO is designed and characterised (at least 150 mVpp at every band and
corner). The trim sets q = q_stop + TRIM_MARGIN and clamps it at 31. A
margin of 0 leaves the tank at the code where it stopped, so it will not
lock; TRIM then reads q_stop, which is of use when characterising a part.

The re-trim after a band move (sequencer state 5) starts five codes above
the old band's q_stop and steps down by 1, so it takes 6 probes of 20
cycles and the final restart when q_stop is the same in the new band, and
20 cycles more for every code that q_stop is lower. When the tank has
already stopped at that first code, the new band's q_stop lies 5 or more
codes higher, and the re-trim restarts the tank at q + 4 and steps down
from there, at most TRIM_MARGIN + 1 probes in all. Its watchdog is the
longer of 10 and TRIM_MARGIN + 1 probes at 25 cycles each, plus 18
reference cycles (293 at the reset value, 418 at 15), which covers q_stop
up to 7 codes lower at the reset margin. A larger margin lengthens the
calibration only when the re-trim must search from q + 4. The neighbour compared in the
fine band choice is set at its own q_stop + TRIM_MARGIN, with q_stop found
by stop tests one code above and at the chosen band's q_stop.

Overrides
---------

With the band override enabled, the coarse search, the fine band choice and
the re-trim are skipped, and BAND_OVR is used from the first step. With the
trim override enabled, the loss trim and the re-trim are skipped, and
TRIM_OVR is set with a restart where the trim would run. With both, the
sequence is bias start, the override codes, acquisition and lock.

STATUS
------

lock is high while the loop is locked. cal_done rises with the first lock
of a calibration and stays high until the next calibration starts or pd
rises. cal_fail rises when a calibration fails, and the loop is then left at
its last band with hold on and the VCO running.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Cause
     - Meaning
   * - 0
     - none
   * - 1
     - the VCO does not toggle: fewer than 4 fb_clk edges in 8 cycles at q = 31 after a restart (steps 1, 3 and 5), or fewer than 4 in a 64-cycle count of the coarse or the chosen band at its trimmed code (step 4)
   * - 2
     - no band reaches the target: the best band's 64-cycle count is more than 4 off 64
   * - 3
     - lock was lost (kept through the relock that it starts)
   * - 9 to 15
     - the watchdog of step 1 to 7 expired (8 + step); step 4 has its watchdog on each of its visits, and steps 6 and 7 share one from hold falling

A new calibration clears the cause, except one started by auto-relock.

Sequencer state
---------------

BAND[7:4] reads 0 in power-down, 1 to 7 during the calibration steps
(bias start, coarse band, loss trim, fine band, re-trim, acquisition, lock),
8 once locked and 9 after a failure. After a re-trim it reads 4 again while
the band is compared with its neighbour, so a calibration with a band move
reads 4, 5, 4 and then 6. A lock window that fails returns it from 7 to 6.
