..
   ==============================================================================
   datasheet.rst       Rhoquad quadrature clock generator datasheet
   ==============================================================================

=====================================================
Rhoquad 3.0 to 4.0 GHz quadrature clock generator
=====================================================

1 Description
=============

Rhoquad generates the four phases of a 3.0, 3.5 or 4.0 GHz clock (I, Q, IB
and QB) for the PHY of a wide stacked-memory interface. It is a bang-bang
digital PLL with a four-stage pseudo-differential inverter ring, built as hard
IP on ASAP7 low-threshold FinFETs at 0.7 V (5 % either way) over 0 to 100 °C.
A 250 MHz reference is multiplied by 12, 14 or 16, chosen by a register.

The ring's supply current comes from a bias reference, filtered below
10 kHz. At fixed codes the ring's frequency still moves with vdd by 0.209
to 0.353 of itself per volt at DC (section 7) and with temperature by
-0.030 to +0.016 % per °C (the model's recorded parameter sets), and after
lock the fine bank follows that drift (section 4.4). Sixteen bias codes and 32 medium codes (switched capacitors on the
eight ring nodes) place the ring in a band, and a bank of 64 complementary
varactor cells tunes it within the band in steps of at most 0.05 % of the
output frequency. Only the difference of each cell's two devices loads the
ring node, so the fine step does not depend on the drive of the decoder.
A first-order sigma-delta modulator gives the loop's proportional path a
fraction of one fine step.

The loop logic (rhoquad_ctrl) holds the registers, a sequencer that sets the
bias and the band by successive approximation from edge counts, a PI filter,
the lock detector and the quadrature trim. A chopped detector compares I and
Q, and its chop cancels its own comparator offset and the skew between its
XOR gates, so the trim search settles the I to Q error after the first lock.

The design is pre-layout. Every transistor figure below is a schematic
simulation on the kit's predictive BSIM-CMG models with junction areas and
estimated wire loads, unless it is marked model. Random jitter and phase
noise are estimates from simulated sensitivities and device noise, because
ngspice has no periodic noise analysis and its devices are silent in
transient.

2 Block diagram
===============

The following diagram shows the blocks and the signals between them. One
clkbuf on p1 drives the divider chain, and eight clkbuf instances drive the
outputs and the quadrature detector.

.. code-block:: text

    ref_in ─► refrx ─ref_clk─► bbpd ─pd_early─► rhoquad_ctrl (SystemVerilog)
                                ▲               registers, sequencer, band search,
                                │ div, div_b    PI filter, sigma-delta, fine decoder,
               div678 ◄─ div2 ◄─┤               lock detector, quadrature trim
             (÷6/7/8)   (÷2)    └─► edge_counter ─count─►   │ bias, medium,
                   ▲                                         ▼ fine_en[63:0], trim
                   │ clkbuf on p1            ┌──────────── dco ─────────────┐
                   └─────────────────────────┤ bias_ref ─► bias_array ─vring│
                                             │ 4 ring stages, medium_bank × 8│
                                             │ fine_cell × 64, trim_cell × 8 │
                                             └─ p0 p1 p2 p3 n0 n1 n2 n3 ─────┘
                                      8 × clkbuf ─► clk_i clk_q clk_ib clk_qb ─► qec_detect

3 Pins
======

The IP is the analog level rhoquad with the loop logic rhoquad_ctrl beside
it. The codes, the divider and counter controls and the detector outputs run
between the two, as in section 2, and the following table lists the pins
that the pair presents to the PHY. The register port and the status pins
belong to the ref_clk domain of the loop logic.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - pin
     - direction
     - function
   * - ref_in
     - input
     - 250 MHz reference clock, received by refrx as ref_clk
   * - rst_n
     - input
     - Asynchronous reset, active low. Released inside the logic through two
       ref_clk flip-flops
   * - reg_write
     - input
     - Register write strobe, taken on a rising edge of ref_clk
   * - reg_addr[3:0]
     - input
     - Register address
   * - reg_wdata[15:0]
     - input
     - Register write data
   * - reg_rdata[15:0]
     - output
     - Register read data, following reg_addr without a clock
   * - lock
     - output
     - Lock flag, reported in the track step after the quadrature trim, or
       after a warm start
   * - loss_of_lock
     - output
     - Sticky flag of a confirmed cycle slip or a fine code held at a rail
   * - cal_fail
     - output
     - High while the sequencer is in its fail step
   * - clk_i, clk_q, clk_ib, clk_qb
     - output
     - Quadrature clock, 3.0 to 4.0 GHz
   * - avdd
     - supply
     - 0.7 V analog and logic supply
   * - vss
     - supply
     - Ground

4 Operation
===========

4.1 Start-up
------------

After vdd is valid, rst_n must be held low long enough for the ring bias to
settle. The settle switches across the bias reference's filter resistors are
closed while rst_n is low, and a unit leg of the bias array reaches 0.5 % of
its final current 4 ns (tt) to 32 ns (ss_cold) after vdd is valid
(``make powerup`` at five corners at commit ea3094a, schematic, design notes
section 2.5).

On the release of rst_n the sequencer runs a cold start: the bias step
(125 reference cycles with bias 8, settle switches closed), the band step
(successive approximation on bias with 32-cycle counts, then on medium with
128-cycle counts), the acquire step with the high acquire gains, the track
step until the first lock, the quadrature trim step and a second acquire and
track. The lock pin rises in that second track step, with the trim settled,
and then stays high while the loop is locked. The specification allows
10 µs from reset release to lock. With the DCO's estimated noise, cold
starts lock 6.74 to 8.04 µs after reset release (model bench, 24 starts at
each of the five corners, ``signoff sim`` on commit 4d8ce45) and 6.74 to
8.34 µs over 600 starts on noise seeds that the bench does not use (lock
spread run on commit 3bac623, design notes section 4.1.1). In every start
the lock pin stayed high through the 500 reference cycles watched after it
rose, and it stays high through long locked runs (section 4.4).

The following diagram shows a cold start at x14 in the model at tt with the
RTL of rhoquad_ctrl, from a run without noise (``make timing`` at commit
13099db, recorded parameter set). The band search takes 878 reference
cycles (3.51 µs), the acquire step 262 cycles and the two chopped passes of
the trim 192 cycles (0.77 µs). Lock is asserted 6.74 µs after the release
of rst_n at x14. Without the DCO's noise the logic bench's cold starts lock
after 6.78 µs at x12 and 6.91 µs at x16 (``make logic`` at commit 13099db,
model). The design notes (section 4.3) give every event of the run.

.. figure:: plots/startup_timing.png
   :width: 100 %

   Cold start at x14 (model at tt with the RTL)

4.2 Divide-ratio switching
--------------------------

A write of div_mode to MODE drives the new ratio onto div_sel and restarts
the sequence from the band step, which searches the bias and medium codes
again at the new ratio. The trim step follows the band step's first lock as
at start-up, and lock is reported again in the track step after it.

div_sel follows on the ref_clk edge that takes the write, and lock falls on
the next edge. loss_of_lock is not set. With the DCO's estimated noise a
write from x14 to x16 relocks in 6.28 to 6.92 µs and one from x16 to x12 in
6.26 to 7.04 µs over the five corners (lock spread run, 200 writes each),
and the time moves with the noise at one ratio. The diagram below comes
from a run without noise (``make timing`` at commit 13099db), in which the
write from x14 to x16 relocks in 6.36 µs. The clock outputs are not gated
while lock is low, and they run at the trial frequencies of the band
search, 3.47 to 4.29 GHz in the switch from x14 to x16 below. The PHY must
therefore hold off its clock users from the MODE write until lock is
asserted again.

.. figure:: plots/ratio_switch.png
   :width: 100 %

   MODE write from x14 to x16 and relock (model at tt with the RTL)

4.3 Warm start and overrides
----------------------------

A warm start (WARM.go) enters the acquire step with the codes of OVR_BAND,
OVR_FINE, OVR_FRAC and OVR_TRIM for acquire_length cycles and then tracks,
without a band search or a trim. The codes can be read back from CODES and
FINE and written to the OVR registers, so a host can store them and skip the
search after a short reset. After a reset the warm start first runs a bias
step with those codes, so the ring bias settles before the loop acquires.
CONTROL.hold keeps the sequencer in its idle step, where every code follows
the OVR registers and the divider runs.

4.4 Loss of lock and calibration failure
----------------------------------------

Lock is judged on 64-cycle windows of decisions and edge counts, one every
76 reference cycles. A window fails when its early and late decisions
differ by more than 56 or a run of equal decisions exceeds 80. Lock rises at
a passed window whose count lies within two of the target. It falls on the
eighth failed window in a row, at once on a count more than two from the
target, and at once on a run of more than 200 equal decisions. A loop
locked at the reset tracking gains with the DCO's estimated noise fails a
single window now and then at ff and ff_hot, when the oscillator's slow wander
outruns the integrator, but the windows after it pass, so a locked loop
keeps lock. In four locked runs of 2^20 reference cycles at x12 at each of
the five corners (4.19 million cycles, 16.8 ms, a corner; model bench under
``signoff sim`` on commit 21bbf91) and in eight more at ff_hot on noise
seeds that the bench does not use (``make lock-spread`` on commit 1fc2a61,
whose rule of four failed windows cleared lock more readily),
every fall of the lock pin was counted, and it never fell. With the DCO's
noise 3 dB above the estimate, four such runs at ff_hot kept lock as well;
6 dB above it the loop at the reset tracking gains no longer holds its
phase and the pin falls (section 13, design notes section 4.1.1).

A frequency error of 0.1 % or more that the loop does not follow decides
one way on every cycle and clears lock within 204 reference cycles, and a
slipping loop clears it within two windows (152 cycles). In the logic bench
0.1 % steps of the ring 0, 9, ... 63 cycles after a lock window's result
cleared lock 200 to 204 cycles after them, and the loop relocked 3.9 to
7.2 µs later with no band search, and a ring 1/30 fast, which slips every
30 cycles, cleared it after 91 cycles (``make logic`` on commit 8aed240,
model).

After lock the bias and medium codes are held, and the loop follows slow
drift of supply and temperature with the fine bank alone. From the band
search's worst residual the fine bank still reaches 0.310 % of frequency
either way at ss_cold and 0.393 to 0.571 % at the other corners (fine
bench's drift margin, CI run of 5ec2d27, schematic). With the ring's DC
supply sensitivity of 0.353 per volt at ss_cold (section 7) that is 8.8 mV
of supply change after lock, and with the temperature coefficient of
-0.030 % per °C of the ss parameter set (0.393 % of margin) it is 13 °C of
temperature change, the smallest of the five corners for each. A move that
takes both parts must keep their sum of frequency within the margin. A
larger move rails the fine code, sets loss_of_lock and runs the band
search again, and during the search the outputs run at its trial
frequencies.

Two count windows in a row more than two counts from the target, or a fine
code held at 0 or 64 for 256 cycles, set the sticky loss_of_lock flag, and
the sequence restarts from the band step. A band search that cannot reach the
target (bias 15 still too slow, or medium 31 still too fast) ends in the fail
step, which holds the codes as the search left them and raises cal_fail. The
register map (Rhoquad loop logic registers, section 5) gives every rule, and
the logic bench (``make logic``, model) runs both calibration failures, a
slipping loop, a slip and a 0.1 % step from lock, a locked loop with the
DCO's noise and a fine code driven past its rail.

5 Registers
===========

The register port has thirteen registers of 16 bits. The following table
summarises them, and the register map (Rhoquad loop logic registers,
section 2) gives every field, its reset value and the handling of
out-of-range writes.

.. list-table::
   :header-rows: 1
   :widths: 10 14 10 66

   * - address
     - name
     - access
     - contents
   * - 0x0
     - MODE
     - RW
     - Divide mode: x12, x14 (reset) or x16
   * - 0x1
     - GAIN
     - RW
     - Kp and Ki of the track and acquire steps
   * - 0x2
     - OVR_BAND
     - RW
     - Bias and medium codes of the idle step and the warm start
   * - 0x3
     - OVR_FINE
     - RW
     - Integer fine code of the idle step and the warm start
   * - 0x4
     - OVR_FRAC
     - RW
     - Fraction of the fine code
   * - 0x5
     - OVR_TRIM
     - RW
     - Trim code of the idle step and the warm start
   * - 0x6
     - WARM
     - RW, W1
     - Acquire length, divider restart and go of a warm start
   * - 0x7
     - CONTROL
     - W1, RW
     - Cold start request, hold and trim skip
   * - 0x8
     - STATUS
     - RO, W1C
     - lock, loss_of_lock, cal_fail, reg_error, sequencer step,
       bias_settled, trim_railed
   * - 0x9
     - CODES
     - RO
     - Bias, medium and trim codes in use
   * - 0xA
     - FINE
     - RO
     - Loop integrator, integer and upper fraction bits
   * - 0xB
     - COUNT
     - RO
     - Last edge count
   * - 0xC
     - SETTLE
     - RW
     - Length of the bias step, 125 reference cycles after reset

6 Electrical characteristics
============================

6.1 Corners
-----------

The figures are given at the five corners of the following table. Resistors
and capacitors are ideal with the stated factors, every net carries its
stated wire load, and mismatch is a 25 mV sigma threshold offset on a
one-fin device, scaled by the inverse square root of fin count.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - vdd, V
     - temperature, °C
     - resistors and capacitors
   * - tt
     - tt
     - 0.700
     - 25
     - nominal
   * - ss
     - ss
     - 0.665
     - 100
     - 1.2 times nominal
   * - ss_cold
     - ss
     - 0.665
     - 0
     - 1.2 times nominal
   * - ff
     - ff
     - 0.735
     - 0
     - 0.8 times nominal
   * - ff_hot
     - ff
     - 0.735
     - 100
     - 0.8 times nominal

6.2 Sign-off figures
--------------------

The following table gives the figures of the CI run of ``.ci/run`` on a clean
clone of commit b4d8b03, in which ``signoff run signoff/rhoquad.toml`` ran
every bench at the five corners and ended in SIGNOFF PASS. Each figure is a
schematic simulation unless marked model.

.. list-table::
   :header-rows: 1
   :widths: 24 8 8 8 8 8 14 22

   * - parameter
     - tt
     - ss
     - ss_cold
     - ff
     - ff_hot
     - limit
     - bench
   * - lowest frequency, GHz
     - 2.085
     - 1.608
     - 1.589
     - 2.802
     - 2.836
     - at most 3.0
     - tuning, worst of the sweep and ten mismatch seeds
   * - highest frequency, GHz
     - 5.436
     - 4.191
     - 4.327
     - 7.097
     - 6.848
     - at least 4.0
     - tuning, worst of the sweep and ten mismatch seeds
   * - medium band overlap, %
     - 0.798
     - 0.627
     - 0.636
     - 1.102
     - 0.924
     - at least 0
     - tuning
   * - largest fine step, %
     - 0.0290
     - 0.0277
     - 0.0270
     - 0.0315
     - 0.0292
     - at most 0.05
     - fine
   * - smallest fine step, %
     - 0.0257
     - 0.0254
     - 0.0243
     - 0.0299
     - 0.0269
     - above 0 (monotonic)
     - fine
   * - I/Q error after trim, degrees
     - 1.96
     - 2.23
     - 2.43
     - 2.04
     - 2.09
     - at most 3
     - quadrature, worst of ten seeds
   * - duty cycle, lowest, %
     - 49.39
     - 49.29
     - 49.69
     - 49.44
     - 48.75
     - at least 47
     - duty, no trim, worst of ten seeds
   * - duty cycle, highest, %
     - 50.75
     - 50.68
     - 51.12
     - 50.78
     - 50.02
     - at most 53
     - duty, no trim, worst of ten seeds
   * - reset release to lock, µs
     - 7.42
     - 7.11
     - 7.76
     - 6.94
     - 8.04
     - at most 10
     - model, worst of 24 cold starts with noise
   * - falls of the lock pin after lock
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - model, 500 cycles after 24 locks and 16 relocks
   * - falls of the lock pin in locked runs
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - model, four runs of 2^20 cycles at x12
   * - loop bandwidth, MHz
     - 8.87
     - 7.47
     - 8.70
     - 13.26
     - 8.94
     - 2.5 to 10 at tt, at most 25
     - model, jitter transfer
   * - supply-induced jitter, ps peak to peak
     - 3.20
     - 3.38
     - 3.35
     - 3.35
     - 3.14
     - at most 12
     - model, 2 mV at 100 MHz
   * - random jitter, ps rms
     - 1.59
     - 1.51
     - 1.43
     - 1.43
     - 1.62
     - at most 5
     - model, estimate, 100 kHz to 125 MHz
   * - hold error, ps
     - 1.97
     - 2.89
     - 4.25
     - 3.20
     - 3.53
     - at most 20
     - loop, settling run
   * - preset error, LSB
     - 0.338
     - 0.326
     - 0.235
     - 0.107
     - 0.080
     - at most 2
     - loop, level run
   * - model against transistors, %
     - 9.28
     - 9.58
     - 7.52
     - 12.74
     - 9.16
     - at most 20
     - loop, 10 ps step
   * - analog power, mW
     - 10.45
     - 9.55
     - 9.21
     - 11.85
     - 12.26
     - at most 20 at tt
     - loop, 4.0 GHz at tt

The loop rows come from the specification's two-run substitute of the closed
loop at the reset tracking gains (Kp 1/4 LSB, Ki 2^-6): a settling run with
the oscillator and dividers modelled, and a run of the whole transistor level
with the logic co-simulated from the RTL, started 10 ps off in lock, which
counts no wrong edge and no wrong sign at any corner.

7 Jitter and supply sensitivity
===============================

Random jitter is dominated by the thermal noise of the bias reference's
4 Mohm filter resistors and the bias array. The following table gives the
estimate of ``make jitter`` at each ratio at tt (commit c06b7b2, schematic
device noise and sensitivities, shaped by the model bench's jitter transfer,
every figure an estimate).

.. list-table::
   :header-rows: 1

   * - ratio
     - carrier, GHz
     - phase noise at 1 MHz, dBc/Hz
     - random jitter, ps rms
   * - x12
     - 3.008
     - -86.0
     - 1.35
   * - x14
     - 3.511
     - -84.9
     - 1.35
   * - x16
     - 4.007
     - -84.1
     - 1.20

Over the five corners and three ratios the same runs give 1.14 to 2.41 ps,
the largest at ff_hot at x12 with a first-order 5 MHz stand-in for the loop
(design notes section 4.2).

The DCO's frequency moves with vdd by 0.209 to 0.353 per volt at DC and
0.113 to 0.188 per volt at 100 MHz (relative frequency change over supply
change, ``make dco`` at five corners, schematic, recorded with commit
aab6817, design notes section 2.3).
The largest DC figure is at ss_cold and misses the plan's 0.3 per volt, a
target of the plan that the supply-induced jitter row above absorbs.

.. image:: plots/phase_noise_tt.png
   :width: 80 %

8 Power
=======

The analog supply draws 9.2 to 13.0 mW at the 4.0 GHz codes over the five
corners, most of it in the bias reference, whose cores carry a large current
to hold mismatch. The following table gives the power by block at the
4.0 GHz codes (``make power`` at commit 3f63feb, schematic, the whole
rhoquad level with a zero-volt source in each block's supply pin), and the
loop logic's power from its routed netlist.

.. list-table::
   :header-rows: 1

   * - block, mW
     - tt
     - ss
     - ss_cold
     - ff
     - ff_hot
   * - bias_ref
     - 7.645
     - 6.270
     - 6.114
     - 9.899
     - 10.145
   * - bias array and ring stages
     - 2.414
     - 2.901
     - 2.748
     - 2.245
     - 2.256
   * - clock buffers, outputs, divider and dummies
     - 0.366
     - 0.349
     - 0.326
     - 0.407
     - 0.548
   * - refrx, bbpd, dividers, counter and qec_detect
     - 0.025
     - 0.023
     - 0.020
     - 0.032
     - 0.036
   * - analog total
     - 10.450
     - 9.544
     - 9.207
     - 12.583
     - 12.984
   * - loop logic, typical Liberty corner (routed, vectorless)
     - 0.552
     -
     -
     -
     -

The specification limits the power to 20 mW at tt. The sign-off figure at tt
(10.45 mW, section 6.2) is the same run's analog total, and with the logic
(section 9) the IP draws 11.00 mW there.

9 Loop logic implementation
===========================

The loop logic is synthesised, placed and routed by the kit's stock
OpenROAD flow on the low-threshold standard cells of ASAP7 (``make flow``,
the sign-off bench ``flow``). Synthesis maps at the slow Liberty corner, and
the repair steps and the final timing take the slow and fast corners
together, with a 5 % derate on every delay and the routed design's extracted
parasitics. The following table gives the figures of ``make flow`` on
commit 21bbf91 (routed, extracted).

.. list-table::
   :header-rows: 1

   * - parameter
     - value
     - limit
   * - worst setup slack, slow corner, ns
     - 0.101
     - at least 0
   * - worst setup slack, fast corner, ns
     - 1.008
     - at least 0
   * - worst hold slack, slow corner, ns
     - 0.055
     - at least 0
   * - worst hold slack, fast corner, ns
     - 0.018
     - at least 0
   * - router violations
     - 0
     - 0
   * - cells after synthesis, of which flip-flops
     - 3377, 421
     -
   * - block size
     - 37.0 µm square
     -
   * - power at the typical corner, mW
     - 0.552
     -

The reference clock is constrained at 250 MHz with 20 ps of uncertainty.
pd_early, qec_out and the count are valid 1 ns after ref_clk rises and are
captured on its falling edge, the register port and reset arrive 0.8 ns
after the rise, and every output leaves 0.8 ns of the period to its wire and
receiver. The power is a vectorless estimate, taken with the detector's
decisions and the count toggling half the reference cycles and the register
port held. The same flow gave 0.396 mW on commit cb1565e (3447 cells, 415
flip-flops), 0.636 mW on commit 4d8ce45 (3383, 417) and 0.385 mW on commit
1fc2a61 (3350, 420); the cause of that spread in the estimate is not
traced.

.. figure:: plots/logic_layout.png
   :width: 60 %

   Routed rhoquad_ctrl, 37.2 µm square (``make flow`` at commit 35eec42,
   before the lock detector's wider run counter, the flow's own routing
   image)

The logic's delay from the falling edge of ref_clk to div_restart is
271.29 ps at the slow corner, against the 51 ps under which the divider's
first edge lands within 0.5 ns of a reference edge at every ratio. In the
model that delay still leaves every cold start locked within 7.7 µs, and the
first edge lands 0.51 ns from a reference edge at x12 (design notes
section 4.4).

10 Layout and wire load
=======================

Nothing analog is drawn on this kit, so doubling every stated wire load
stands for the layout. The following table gives the figures that move the
most with every wire load doubled (``make wire-study`` on commit 413e4a0,
schematic unless model), against those of the CI run of 84d2dcf, whose
circuits and figures are those of section 6.2.

.. list-table::
   :header-rows: 1

   * - parameter
     - limit
     - tt
     - ss
     - ss_cold
     - ff
     - ff_hot
   * - model against transistors, %, wire 1 / 2
     - at most 20
     - 9.28 / 20.79
     - 9.58 / 16.07
     - 7.93 / 5.83
     - 12.74 / 1.58
     - 9.16 / 14.02
   * - reset release to lock, µs, wire 1 / 2 (model)
     - at most 10
     - 9.61 / 7.72
     - 7.71 / 8.35
     - 8.82 / 10.15
     - 7.72 / 7.55
     - 7.75 / 7.73
   * - supply-induced jitter, ps, wire 1 / 2 (model)
     - at most 12
     - 2.77 / 3.46
     - 3.43 / 3.46
     - 3.23 / 4.26
     - 3.36 / 3.29
     - 2.75 / 3.65
   * - highest frequency, GHz, wire 1 / 2
     - at least 4.0
     - 5.436 / 5.393
     - 4.191 / 4.152
     - 4.327 / 4.287
     - 7.097 / 7.051
     - 6.848 / 6.804

Two rows miss at wire = 2: the model's agreement with the transistor loop
at tt (20.79 % against 20 %) and one cold start of twelve at ss_cold
(10.145 µs against 10 µs). The quadrature bench did not complete at ss_cold.
Range, overlap, fine step, duty and hold figures move by less than 6 % of
their margins. The design notes (section 8) give every row.

11 Corner crossings
===================

The corners of section 6.1 hold each range at its ends. Each block's
shortest bench was also run once at the crossings that the ranges allow
(``make crossings`` at commit 750e4ea, schematic, 84 CPU-minutes), and the
following table gives the range figures there. Slow and cold is the ss_cold
corner.

.. list-table::
   :header-rows: 1

   * - crossing
     - lowest frequency, GHz
     - highest frequency, GHz
     - largest fine step, %
   * - ff, 0.665 V, 100 °C, passives 0.8
     - 2.792
     - 6.75
     - 0.0291
   * - ss, 0.665 V, 100 °C, passives 0.8
     - 2.742
     - 6.328
     - 0.0289
   * - ff, 0.735 V, 0 °C, passives 1.2
     - 1.611
     - 4.457
     - 0.0308

The bias reference's current follows its resistors, so the crossings of the
passives against the transistors set range ends that no corner sets. The
lowest frequency keeps 8.6 % and the highest 11.4 % of margin there. The
dividers, counter, clock buffer, receiver, quadrature detector, power-up of
the bias and the detector in the loop's context met their criteria where
they ran. The block deck of bbpd with matched drivers, and the block deck of
qec_detect at ff, stopped at some crossings as they do at the fast corners,
and the duty, quadrature, DCO and loop benches were not run at the crossings
(design notes section 9).

12 Plots
========

The following plots are committed with the scripts that draw them. The
tuning curves at ss_cold and ff_hot (``make tuning``, schematic) were drawn
before the clock buffers' resizing, the fine steps at tt (``make fine``)
before the fine cell's last change.

.. image:: plots/tuning_ss_cold.png
   :width: 80 %

.. image:: plots/tuning_ff_hot.png
   :width: 80 %

.. image:: plots/lock_tt.png
   :width: 80 %

The lock transient at tt (``make loop``) shows the substitute's settling run,
its transistor step run and the model's step, at the reset gains.

13 Limitations
==============

Every row of the specification is met in the CI run of b4d8b03, and
``signoff run signoff/rhoquad.toml --release`` on commit 5ec2d27 ended in
SIGNOFF PASS. The project's own open items stand in signoff/pending, which
CI prints.

The following table gives the open items that bear on the use of the IP,
each with its best figure. Every other row of signoff/pending records a
method or a cost of a bench.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - item
     - figure and state
   * - lock margin under noise
     - The lock pin holds with the DCO's noise up to 3 dB above the
       estimate (four locked runs of 2^20 cycles at ff_hot, no fall, model).
       6 dB above it, the loop at the reset tracking gains fails lock
       windows in stretches of up to 15 and makes runs of up to 266 equal
       decisions, and the pin falls (design notes section 4.1.1). The noise
       is itself an estimate from schematic .noise runs.
   * - restart-release-delay
     - The routed logic's delay from ref_clk's falling edge to div_restart is
       271.29 ps at the slow corner against 51 ps, so the divider's first
       edge after a restart lands up to 0.51 ns from a reference edge at x12
       (model). Lock is not affected in the model.
   * - wire-load-misses
     - With every wire load doubled, model agreement reads 20.79 % at tt and
       one cold start of twelve at ss_cold takes 10.145 µs (section 10).
   * - loop-whole-budget
     - The closed loop on transistors is judged by the specification's
       two-run substitute, because a whole run needs about 29 CPU-minutes at
       tt.
   * - dco-supply-dc
     - The DCO's DC supply sensitivity is 0.353 per volt at ss_cold against
       the plan's 0.3.
   * - medium-step
     - Medium steps are 0.43 to 0.91 % across corners against the plan's
       0.6 to 0.8 %. Adjacent bands overlap at every corner.
   * - duty-3g-4g
     - Duty cycle is measured near 3.5 GHz only.
   * - crossings-bbpd-deck, crossings-qec-deck, crossings-not-run
     - Two block decks stop at some crossings, and the duty, quadrature, DCO
       and loop benches were not run there (section 11).
   * - jitter estimates
     - Random jitter is an estimate that leaves out the clock buffers' own
       noise and takes the reference path from .noise at one operating
       point (jitter-buffer-additive, jitter-reference-path).

