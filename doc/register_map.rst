..
   ==============================================================================
   register_map.rst    Register map of the loop logic
   ==============================================================================

============================
Rhoquad loop logic registers
============================

1 Register port
===============

The register port of the loop logic (rhoquad_ctrl) has sixteen addresses of
16 bits, of which thirteen are in use. A write is taken on the rising edge of ref_clk on which
reg_write is high, at reg_addr with the data on reg_wdata. reg_rdata shows the
register at reg_addr without a clock, so it follows reg_addr within the same
cycle. Bits that belong to no field read as zero and are ignored on write.

The asynchronous reset rst_n is released inside the logic through two ref_clk
flip-flops, so a write in the first two cycles after rst_n rises is lost. The
third rising edge after release raises a cold start request, and the bias step
begins on the fourth. The bias_settle output is high while rst_n is low,
without a clock, and stays high until the bias step begins.

A write whose field is out of range is clamped or refused, as given in
section 3, and sets the sticky reg_error bit of STATUS. Such a write never
stalls the sequencer.

2 Register map
==============

The following table lists every register with its fields and its value after
reset. Access is RW (read and write), W1 (write 1 to act, reads 0), W1C (write 1
to clear) or RO (read only).

.. list-table::
   :header-rows: 1
   :widths: 8 12 10 14 10 46

   * - address
     - name
     - bits
     - field
     - access
     - reset and meaning
   * - 0x0
     - MODE
     - [1:0]
     - div_mode
     - RW
     - 1. Divide mode 0 (x12, 3.0 GHz), 1 (x14, 3.5 GHz) or 2 (x16,
       4.0 GHz), driven straight onto div_sel. A write restarts the sequence
       from the band step, except in the idle and bias steps. A bias step
       always runs to its end, and the band step that follows uses the new
       mode.
   * - 0x1
     - GAIN
     - [2:0]
     - kp_sel
     - RW
     - 1. Tracking Kp of 1/8, 1/4, 1/2, 1 or 4 LSB for codes 0 to 4.
   * -
     -
     - [6:3]
     - ki_shift
     - RW
     - 6. Tracking Ki of 2^-ki_shift LSB, for ki_shift 2 to 10.
   * -
     -
     - [10:8]
     - acquire_kp_sel
     - RW
     - 4. Kp of the acquire step, coded as kp_sel.
   * -
     -
     - [14:11]
     - acquire_ki_shift
     - RW
     - 2. Ki of the acquire step, coded as ki_shift.
   * - 0x2
     - OVR_BAND
     - [3:0]
     - bias
     - RW
     - 0. Bias code for the idle step and the warm start.
   * -
     -
     - [8:4]
     - medium
     - RW
     - 0. Medium code for the idle step and the warm start.
   * - 0x3
     - OVR_FINE
     - [6:0]
     - fine
     - RW
     - 32. Integer fine code, 0 to 64.
   * - 0x4
     - OVR_FRAC
     - [11:0]
     - frac
     - RW
     - 0. Fraction of the fine code in units of 2^-12. A fine code of 64 with
       a fraction is held at 64.0.
   * - 0x5
     - OVR_TRIM
     - [4:0]
     - trim
     - RW
     - 16. Trim code for the idle step and the warm start.
   * - 0x6
     - WARM
     - [9:0]
     - acquire_length
     - RW
     - 64. Acquire step of a warm start, 8 to 512 reference cycles.
   * -
     -
     - [14]
     - restart
     - RW
     - 0. A warm start restarts the divider and aligns it. With 0 the running
       divider keeps its phase.
   * -
     -
     - [15]
     - go
     - W1
     - Requests a warm start.
   * - 0x7
     - CONTROL
     - [0]
     - cold
     - W1
     - Requests a cold start.
   * -
     -
     - [1]
     - hold
     - RW
     - 0. Holds the sequencer in its idle step.
   * -
     -
     - [2]
     - trim_skip
     - RW
     - 0. Skips the trim step.
   * - 0x8
     - STATUS
     - [0]
     - lock
     - RO
     - 0. Lock flag, also on the lock pin.
   * -
     -
     - [1]
     - loss_of_lock
     - W1C
     - 0. Sticky, set by a confirmed slip or a fine code held at a rail, also
       on the loss_of_lock pin.
   * -
     -
     - [2]
     - cal_fail
     - RO
     - 0. High while the sequencer is in its fail step, also on the cal_fail
       pin.
   * -
     -
     - [3]
     - reg_error
     - W1C
     - 0. Sticky, set by a write that was clamped or refused.
   * -
     -
     - [7:4]
     - step
     - RO
     - 0. Sequencer step, as in section 4.
   * -
     -
     - [8]
     - bias_settled
     - RO
     - 0. Set at the end of a bias step and cleared only by reset.
   * -
     -
     - [9]
     - trim_railed
     - RO
     - 0. Set when a pass of the trim search ends at code 0 or 31, cleared when
       the next search starts.
   * - 0x9
     - CODES
     - [3:0]
     - bias
     - RO
     - Bias code on the bias pins.
   * -
     -
     - [8:4]
     - medium
     - RO
     - Medium code on the medium pins.
   * -
     -
     - [13:9]
     - trim
     - RO
     - Trim code on the trim pins.
   * - 0xA
     - FINE
     - [6:0]
     - fine
     - RO
     - Integer part of the loop integrator.
   * -
     -
     - [15:7]
     - frac
     - RO
     - Upper nine fraction bits of the loop integrator, so that
       {FINE[15:7], 3'b000} written to OVR_FRAC restores it.
   * - 0xB
     - COUNT
     - [11:0]
     - count
     - RO
     - Last edge count read, from the band search or the lock windows.
   * - 0xC
     - SETTLE
     - [9:0]
     - bias_settle_cycles
     - RW
     - 125. Length of the bias step in reference cycles (0.5 us), 1 to
       1023.

3 Out-of-range writes
=====================

Each write in the following table sets reg_error. A clamped field takes the
nearer end of its range. A refused write changes nothing else.

.. list-table::
   :header-rows: 1

   * - register
     - value written
     - result
   * - MODE
     - div_mode 3
     - refused, no restart
   * - GAIN
     - kp_sel 5 to 7
     - kp_sel 4
   * - GAIN
     - ki_shift 0 or 1
     - ki_shift 2
   * - GAIN
     - ki_shift 11 to 15
     - ki_shift 10
   * - GAIN
     - acquire_kp_sel 5 to 7
     - acquire_kp_sel 4
   * - GAIN
     - acquire_ki_shift 0 or 1
     - acquire_ki_shift 2
   * - GAIN
     - acquire_ki_shift 11 to 15
     - acquire_ki_shift 10
   * - OVR_FINE
     - 65 to 127
     - 64
   * - WARM
     - acquire_length 0 to 7
     - 8, and go still acts
   * - WARM
     - acquire_length 513 to 1023
     - 512, and go still acts
   * - SETTLE
     - 0
     - 1
   * - 0x9 to 0xB, 0xD to 0xF
     - any
     - refused

4 Sequencer steps
=================

The step field of STATUS takes the values in the following table. Fine is held
at code 32 in the bias and band steps.

.. list-table::
   :header-rows: 1

   * - step
     - name
     - codes and loop
   * - 0
     - idle
     - Bias, medium, fine with fraction and trim follow the OVR registers.
       The divider runs.
   * - 1
     - bias
     - Bias 8, medium 0 and trim 16 for bias_settle_cycles reference
       cycles, with bias_settle high. After a warm start the codes follow
       the OVR registers instead.
   * - 2
     - band
     - Successive approximation on bias with 32-cycle counts and medium 0,
       with bias_settle high, then on medium with 128-cycle counts, with
       bias_settle low.
   * - 3
     - acquire
     - Divider restarted and aligned, then PI with the acquire gains of the
       GAIN register (Kp 4 and Ki 2^-2 after reset). After the band step this
       lasts at least 256 cycles and after the trim step at least 64, and
       then until the last 16 decisions hold no run longer than 4 and differ
       by at most 4, for at most 1024 cycles more. A warm start runs exactly
       acquire_length cycles.
   * - 4
     - track
     - PI with the GAIN register and the lock detector.
   * - 5
     - trim
     - Loop held at its integrator's code while the trim search runs with
       chop low and then chop high.
   * - 6
     - fail
     - Codes held as the search left them, cal_fail high.

A cold start enters the bias step, and a valid MODE write or a loss of lock
enters the band step. A warm start enters the acquire step with the OVR codes
when bias_settled is set. Otherwise it first runs a bias step with those
codes and enters the acquire step at its end, so that the ring bias settles
before the loop acquires after a short reset. Each of these requests aborts
the step that is running, except that a MODE write leaves a bias step running.
hold takes precedence over every request: it puts the sequencer in the idle
step, and requests made while it is set are dropped. Leaving hold does not
start a sequence by itself. After the band step, the first lock in the track
step starts the trim step unless trim_skip is set, and the trim step ends in a
second acquire and track. A warm start is not followed by a trim step.

The bias_settle output closes the settle switches of the ring bias. It is high
while rst_n is low, through the bias step and through the bias half of the
band step, and falls one cycle after the medium half begins, five cycles
before the first medium count window opens. It is low in every other step.

The lock flag on the pin and in STATUS is reported only in a track step that
follows the trim step of the same sequence, a warm start or a start with
trim_skip set. The first lock of a cold start, which starts the trim, is
therefore never reported, and the track step after the trim must declare lock
afresh from its own window.

5 Band search and lock rules
============================

The edge counter counts DCO cycles / 2, so a count over M reference cycles at
ratio N has the target N*M/2. The following table gives the rules that the
logic applies to the counts and decisions.

.. list-table::
   :header-rows: 1

   * - rule
     - condition
   * - bias accepted
     - The lowest bias code whose 32-cycle count at medium 0 reaches the target
       plus two.
   * - medium chosen
     - Of the slowest medium code whose 128-cycle count reaches the target and
       the next slower code, the one whose count is nearer the target. On a
       tie the faster code is kept.
   * - cal_fail, too slow
     - Bias 15 at medium 0 stays below the 32-cycle target plus two.
   * - cal_fail, too fast
     - Medium 31 at the chosen bias still counts the 128-cycle target plus two
       or more.
   * - zero count
     - The bias code is inverted for 8 cycles, restored and counted again. A
       second zero count in the same search ends in cal_fail.
   * - lock set
     - At the end of a 64-cycle window that passes, with no slip. A window
       passes when its early and late decisions differ by at most 56, no
       run of equal decisions exceeded 80 since the last window, and the
       64-cycle count is within two of its target; otherwise it fails. A
       window and the gap before the next take 76 reference cycles.
   * - lock cleared
     - The eighth failed window in a row, a window whose count is more than
       two from its target (a slip), a run of more than 200 equal decisions
       (at once), or leaving the track step. loss_of_lock is not set. A
       frequency error of 0.1 % or more that the loop does not follow makes
       one long run and clears lock within 204 cycles, and a slipping loop
       clears it within two windows (152 cycles).
   * - loss of lock
     - Two windows in a row whose counts are more than two from the target,
       or a fine code held at 0 or 64 for 256 cycles in the acquire or track
       step. The sequence restarts from the band step.
   * - divider restart
     - div_restart is held for four cycles and released on the falling edge of
       ref_clk at every ratio. The loop takes its first decision one cycle
       after the release.
   * - trim search
     - Each trim bit is decided by a majority of 7 qec_out decisions taken
       after 12 cycles of settling. With chop low a high qec_out keeps the bit,
       and with chop high a low qec_out does. The code kept is the mean of the
       two passes, rounded up. A pass that ends at code 0 or 31 has railed,
       and its rail still enters the mean, which leaves less error than the
       other pass alone. Both passes at one rail keep that rail.

The count is read four and a half cycles after count_enable falls, on the
falling edge of ref_clk. count_clear is held for four cycles before each count
window while the new codes settle, and falls one cycle before count_enable
rises.
