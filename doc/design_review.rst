..
   ==============================================================================
   design_review.rst   Review findings of the Rhoquad plan
   ==============================================================================

=====================
Rhoquad design review
=====================

1 Findings
==========

The plan was reviewed before design work by reviewers who had no part in it and
who received only the requirements and the plan. Each finding below was worked
as a concrete case, and the plan was revised for it. The last column names the
test or run that covers the finding in this tree, or the part that will cover it
where that part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A bang-bang detector has a gain of sqrt(2/pi)/sigma, so a whole-LSB
       proportional gain puts the loop at 17 to 36 MHz with peaking.
     - fatal
     - Fractional Kp (1/8 to 4) and Ki (2^-2 to 2^-10) through a first-order
       sigma-delta modulator, one cycle of latency.
     - RTL unit bench (``tests/test_rtl.py``) and the logic bench case
       modulator_mean for the modulator's mean code. The model bench's
       bandwidth_max and bandwidth_nominal rows at five corners, measured with
       the jitter budget's DCO and reference noise in the loop.
   * - 2
     - After the band search the residual of up to 31 LSB takes 18 to 86 us to
       pull in, and a code-window lock flag fires while the loop slips.
     - fatal
     - Search ends on the nearer band, divider restart on a reference edge,
       acquisition gains, lock from decision balance, run length and edge count.
     - Logic bench cases cold_x12, cold_x14 and cold_x16 from three start
       phases, search_residual, one_step_residual and slipping_loop. The
       model bench's lock_time row at five corners, twelve cold starts at
       three ratios with the jitter budget's noise in the loop.
   * - 3
     - A 10-bit counter overflows at divide-by-16 (1024 edges in 128 cycles).
     - fatal
     - 12-bit edge counter.
     - Logic bench cases count_1024_x16 and cal_fail_slow_x16 (model).
       ``benches/edge_counter.sp`` counts 50 edges at 8 GHz on the transistor
       counter. A transistor count past 1023 has not been simulated.
   * - 4
     - A 2.4 to 5.0 GHz typical range loses 3.0 GHz at ff and 4.0 GHz at ss once
       cfac and the model cards move.
     - fatal
     - Typical coverage near 2.0 to 6.5 GHz, re-derived from the ss and ff
       curves.
     - ``tuning`` bench rows range_low, range_high and band_overlap at five
       corners.
   * - 5
     - Buffers on vdd slice ring nodes that swing about vring/2, so duty falls to
       18 to 46 % and the divider tap may not toggle.
     - fatal
     - AC-coupled self-biased first stage in every clkbuf.
     - ``benches/clkbuf.sp`` with the input centred at two levels, and the duty
       bench (``make duty``, ten mismatch seeds, five corners, outside CI).
   * - 6
     - The XOR detector nulls the mean of rising and falling skews, leaving 1.8
       degrees on each edge per 1 % of I/Q duty difference.
     - serious
     - Q and QB exchanged at the XOR inputs by chop, two passes averaged,
       errors measured on both edges.
     - ``benches/qec_detect.sp`` for both chop states, and the quadrature bench
       (``make quadrature``, ten seeds, both edges), run at tt only.
   * - 7
     - About 1000 devices for 200 to 300 reference cycles cost 50 to 80 minutes,
       and the trim and overlap sweeps overrun their budgets.
     - serious
     - Measure one device step first, bridges drive the fine cells, 200 cycles
       from the locked codes, replayed trim decisions, the two-run substitute
       where a corner needs over 30 minutes.
     - ``make cost``, and the cost and run times in the design notes. The
       whole loop on transistors runs 30 cycles in 22 to 24 CPU-minutes a
       corner in the ``loop`` bench (CI run of 9c2b425, all five corners),
       and the two-run substitute serves wherever it stalls at a 2 ps step.
   * - 8
     - A ring drifts -0.045 % per degree, so the fine range holds only about
       14 degrees of temperature after lock.
     - serious
     - Loss of lock restarts the band search and is reported.
     - Logic bench cases temperature_ramp and drift_beyond_fine (model).
   * - 9
     - A cross-coupled pair at 3:1 (and 2:1 at ss) latches the ring.
     - serious
     - Cross-coupled pair at most 1.5:1, start-up from a latched state at every
       corner, one retry with the bias code toggled.
     - The DCO bench (``make dco``, outside CI) starts the ring from its
       latched state at the lowest and highest bias codes at five corners
       (latched_starts). Logic bench cases dead_ring and
       ring_starts_on_retry.
   * - 10
     - A one-sided trim detunes the loop by about 1.2 % and is weak.
     - serious
     - Complementary trim, I and IB loaded while Q and QB are unloaded.
     - Phase per trim code measured at tt only, on a scratch copy of the DCO
       bench (0.15 to 0.18 degrees a code, frequency shift under 0.0002 % a
       code). ``quadrature`` bench: iq_error_deg after the replayed trim,
       ten mismatch seeds at five corners.
   * - 11
     - The kit's gate capacitance may have no accumulation region, so a
       difference-of-two varactor cell could step far too much or the wrong way.
     - serious
     - Cell sized from a simulated C-V of the kit devices with the sign checked.
     - ``benches/fine_cv.sp`` and ``benches/fine_step.sp``. ``fine`` bench:
       fine_step_max and fine_monotonic at five corners.
   * - 12
     - With medium at mid-code during the bias search, a target in the top few
       percent of a bias step is unreachable.
     - serious
     - Medium held at its fastest code during the bias search.
     - Logic bench cases top_of_bias_step, count_rounding_tt,
       count_rounding_ss and count_margin_tt.
   * - 13
     - pd_early and the counter outputs change tens of picoseconds after
       ref_clk rises, racing the logic's capture.
     - minor
     - Capture on the falling edge of ref_clk.
     - RTL unit bench (``tests/test_rtl.py``). ``flow`` bench: the SDC
       constrains pd_early, qec_out and count to the falling-edge capture,
       and logic_setup_slack and logic_hold_slack hold at the slow and fast
       Liberty corners (design notes section 4.4).

2 Cases of the second review
============================

A second reading of the plan, with nothing simulated, raised five more cases.
Each is kept below with the state of the part it concerns.

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - #
     - Case
     - Rule adopted
     - State
   * - 1
     - A trim trial 8 LSB from centre detunes a locked loop beyond the fine
       range, and the model takes no trim dependence.
     - Freeze the loop during trim trials, recheck the medium code and
       reacquire before lock is declared, and add frequency against trim code
       to the model.
     - Trim logic built with the loop frozen during trials and a reacquire
       after them. Logic bench case trim_locked (model, which moves the
       frequency with the trim code).
   * - 2
     - A 1 mV supply step runs 350 equal decisions, and a 64-decision rule
       restarts the band search although the loop would recover.
     - A run of equal decisions clears only the lock flag. The band search
       restarts only on a confirmed slip or a fine code held at a rail.
     - Lock detector built. Logic bench cases long_run and supply_step.
   * - 3
     - A weak cross-coupled pair (0.3) holds the ring latched, and no bench
       starts it from that state.
     - A minimum cross-coupling ratio, and a start-up case from the latched
       state at every corner at the lowest and highest bias codes.
     - Held for the plan, which set no minimum. The cross-coupled pair is 1:1,
       a ratio of 0.3 latched and 0.6 ran (``benches/dco_tune.sp`` on an ideal
       vring), and the minimum of 0.6 is written beside the pair. Every
       oscillator trial of the loop bench starts from the latched state at its
       corner; the lowest and highest bias codes were started at three corners
       outside sign-off.
   * - 4
     - Count rounding accepts a bias code whose fastest band is just too slow,
       so every medium code misses and cal_fail is set.
     - Accept a bias code only if its count exceeds the target by two, and keep
       the bias step below the medium range by that margin.
     - Band search built with the margin. Logic bench cases count_rounding_tt,
       count_rounding_ss and count_margin_tt, and the fault
       band_search_margin.
   * - 5
     - Adjacent bias codes can leave a gap between the slowest band of one and
       the fastest band of the next, unseen by an overlap taken within a bias
       code.
     - band_overlap_pct includes the overlap between the slowest band of each
       bias code and the fastest band of the next lower code, across 3.0 to
       4.0 GHz.
     - ``tuning`` bench row band_overlap at five corners.

3 Review of the first landed design
===================================

The first landed design was reviewed by reading its netlists, benches and
logs and by short runs of its own netlists at ss, ss at 0 C and ff. Each
finding below was measured or recomputed, and the design was revised for it.
No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The fastest codes reached only 3.717 GHz at ss, 0.665 V and 0 C,
       because the leg current fell 24 % with temperature (temperature
       inversion).
     - fatal
     - Corners ss_cold and ff_hot, bias_ref with a supply-independent leg
       current and a temperature coefficient set against the ring's, dead
       node load cut.
     - ``tuning`` bench rows range_low and range_high at five corners, with
       the coverage margins it prints.
   * - 15
     - At ff the DCO moved 3.19 (df/f) per volt at 100 MHz, 20 ps pp for 2 mV,
       because vbias followed vdd only 68 % through a pole near 113 MHz.
     - fatal
     - Leg gates referred to vdd and filtered by an RC in bias_ref, now
       4 Mohm with 8 pF for its noise (poles 3.5 to 7.8 kHz).
     - The DCO bench (``make dco``, outside CI) gave 0.16 to 0.35 per volt at
       100 MHz at five corners. The model bench's supply_jitter row at five
       corners, from the DCO's 100 MHz sensitivity in its ripple run.
   * - 16
     - A 10 mV supply step moved the frequency 3 to 4.3 %, and the ring drifted
       +0.12 % per degree at ss, far beyond the fine half range.
     - serious
     - bias_ref with a supply-independent leg current, targets 0.3 per volt at
       DC and 0.03 % per degree.
     - The DCO bench (``make dco``, outside CI) gave 0.21 to 0.43 per volt at
       DC and -0.044 to +0.019 % per degree at five corners, missing the
       targets at ss_cold (DC) and ss (temperature). The logic bench cases
       supply_step and temperature_ramp.
   * - 17
     - Oscillator trials counted on dclk 3 to 6 ns after a latched start,
       before the buffer coupling settled, so the locked fine code was 8 cells
       off and the transistor run drifted 6 ps a cycle.
     - serious
     - Trials counted on ring node p1 at vring/2, and the locked codes checked
       on the whole level.
     - ``loop`` bench row lock_preset (preset_error_lsb) at five corners.
   * - 18
     - A blind divider restart lands the first div edge 1.7 to 2.3 ns after a
       reference edge, so acquisition starts near a slip.
     - serious
     - div_restart released on the falling edge of ref_clk, which lands the
       first div edge within 0.5 ns of the next rising edge.
     - ``benches/dividers/restart.py`` (transistors, three ratios, five
       corners, ``make dividers``), and the logic bench cold-start cases that
       print the landing in the model.
   * - 19
     - Any XSPICE instance forces trtol to 1 and triples the step count.
     - serious (cost)
     - ``set xtrtol=7`` in the .spiceinit of every co-simulated deck.
     - ``loop`` bench CPU times in the design notes, and the whole loop on
       transistors in CI at four corners (ff on the substitute).
   * - 20
     - div678 kept a 010 to 101 loop in divide-by-6 and an eight-state loop in
       divide-by-8, cleared only by restart.
     - minor
     - Self-correcting first-stage gate.
     - ``benches/dividers/recovery.py`` from each of the illegal states at every
       ratio and five corners (``make dividers``).
   * - 21
     - div2 and the counter were checked at 4.5 and 3.3 GHz, below the ring's
       fastest code.
     - minor
     - Both checked at 8 GHz at five corners, and div2 up to 14 GHz at ff_hot.
     - ``benches/div2.sp`` and ``benches/edge_counter.sp`` (``make
       dividers``).
   * - 22
     - The counter's enable latch had no keeper, the quadrature comparator
       decided outside its evaluate phase, and several device comments claimed
       what the runs contradicted.
     - minor
     - Clocked keeper on the enable latch, device comments tied to bench
       results.
     - ``benches/edge_counter.sp`` with restart held for 16 ns at five
       corners. The quadrature bench (tt) shows the comparator deciding within
       44 ps of its clock, well inside its 2 ns evaluate phase, and the
       qec_detect comments now say so.

4 Review of the second revision
===============================

One reviewer who had no part in the plan read its second revision, and each
finding was checked by recomputation against the measured costs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - One code per 6 ns run puts the tuning bench at 256 and the fine bench
       at 64 CPU-minutes a corner, four times what CI can spend.
     - fatal
     - Codes stepped within one transient and measured on a ring node, short
       segments, runs side by side, every bench printing its CPU time.
     - CPU table of the design notes, from the CI run at five corners.
   * - 24
     - The band residual leaves only 0.11 % of a 0.64 % fine half range for
       drift.
     - serious
     - Fine step near 0.026 %, half range near 0.9 %.
     - ``fine`` bench at five corners (step, range and the drift margin it
       prints), and the logic bench cases one_step_residual and supply_step.
   * - 25
     - A warm start through a divider restart turns the bench's 20 ps step
       into up to 300 ps.
     - serious
     - A WARM register bit selects whether the divider is restarted, and the
       loop bench warm-starts without it.
     - Logic bench cases warm_restart and warm_no_restart, and the ``loop``
       bench's whole-loop run, which starts 20.2 to 24.7 ps off.
   * - 26
     - The model starts with no frequency error while the transistor loop may
       start 2 LSB off, a 33 to 50 % mismatch in settling time.
     - serious
     - The model starts from the same codes, frequency error and phase error
       as the transistor run.
     - The ``loop`` bench's model_agreement row at five corners: it repeats
       the model bench's block runs and fit, then runs the model's warm-start
       step from the transistor run's codes, fine preset, residual frequency
       error, gains and first phase error, and compares the zero crossings.
   * - 27
     - With a base of 4.5 units the first bias step is 17 to 23 %, larger than
       the medium range at ff.
     - serious
     - Every bias step below the medium range less 2 %, base leg sized for the
       first step.
     - ``tuning`` bench row band_overlap, which includes the overlap between
       adjacent bias codes, at five corners.

5 Review of the second landed design
====================================

The second landed design was reviewed by reading its netlists, benches, logic
and design notes, by a clean-clone CI run of the landed tree and by a power-up
transient of bias_ref with one unit leg as its load. Each finding below was
checked against the tree or a run, and the design was revised for it. No limit
was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - bias_ref's 4 Mohm and 8 pF filters take about 200 us to settle after
       power-up, while the bias step waited 0.2 us, so a reset released soon
       after power-up searches on a ring with almost no current.
     - fatal
     - Settle switches across both filter resistors, closed while reset is
       asserted, through a counted bias-settle step and the bias half of the
       band search.
     - Logic bench cases settle_sequence and warm_short_reset for the
       bias-settle step and the bias_settle output, and the model bench's
       bias-step block run with the switches closed. bias_ref's resized
       core carries 16-fin switches, and ``make powerup`` (standalone,
       schematic) brings a leg within 0.5 % 2 to 32 ns after vdd at five
       corners (design notes, section 2.5).
   * - 29
     - The fine step is 0.0407 % with ideal control levels and 0.0289 %
       through 5 kohm, so it depends on the logic's output stage, and the
       tuning bench's ideal drive overstates the fine range.
     - serious
     - An 8-fin sink gated by en and 60 fF on en_b hold en_b as a
       local AC ground; one 5 kohm drive from 0 and vdd in every bench.
     - ``fine`` bench rows fine_step and fine_monotonic and the
       ``tuning`` bench's band_overlap at five corners, all with the same
       drive; standalone fine runs with ideal and driven levels agree within
       about 1 % at ss_cold.
   * - 30
     - The quadrature trim leaves 3.41 deg at ss and 4.49 deg at ss_cold.
     - fatal (row)
     - Rail check in qec_trim, both stack orders in every XOR, 8-fin XOR and
       chop devices, a settled sweep and a both-edge baseline.
     - ``quadrature`` bench in sign-off at five corners: iq_error_deg 1.88
       to 2.43 after the replayed trim, slope per degree within 10 % of
       vdd/90, floor 1.55 to 1.85 deg (CI run of 84d2dcf), with the railed
       pass kept in the mean (finding 43); ``duty`` bench in sign-off (48.75
       to 51.12 %). qec_detect's XORs hold both stack orders with 8-fin
       devices, and the clkbuf slicer is 12 and 14 fins (design notes,
       sections 6.1 and 6.2).
   * - 31
     - After lock, 8 mV of droop or 10 C of drift rails the fine code and
       forces a new band search, and the drift cases used tt parameters only.
     - serious (not a row)
     - Loss of lock restarts the band search and is reported; band tracking
       is a mode beyond the specification.
     - Logic bench cases supply_step_ss, supply_step_ss_cold,
       temperature_ramp_ss and temperature_ramp_ss_cold, bounded to 6000
       cycles. Band tracking is not built.
   * - 32
     - Model agreement was judged on the 8-cycle acquire at Kp 4, where a
       bang-bang slew agrees almost by construction.
     - serious
     - The whole-loop run and the model's step case at the register's reset
       tracking gains, with the acquire at those gains.
     - ``loop`` bench model_agreement at five corners, from the
       transistor step run of the two-run substitute at the reset gains.
   * - 33
     - The lock pin pulsed for two cycles before the trim.
     - serious
     - Lock reported on the pin and in status only once the trim is done.
     - Logic bench: every case fails on a lock edge before its trim
       ends, and the case lock_after_trim.
   * - 34
     - Supply and random jitter were taken near 3.5 GHz only.
     - serious
     - Supply sensitivity and the jitter budget at the codes of 3.0, 3.5 and
       4.0 GHz.
     - ``model`` bench at five corners: supply sensitivity at DC and at
       100 MHz at the codes of 3.0, 3.5 and 4.0 GHz, supply_jitter_pp_ps the
       worst of the three ripple cases (design notes section 4.1).
       ``make jitter`` at 3.0, 3.5 and 4.0 GHz, run at five corners outside
       CI (section 4.2).
   * - 35
     - bias, medium, sel, div_restart, cnt_enable, cnt_clear and chop carried
       no wire load.
     - serious
     - 0.5 fF times wire times cfac on each in the receiving cell, once per
       bank on the medium lines that fan out to eight banks, and on settle.
     - The netlists (bias_array, medium_bank, div2, div678, edge_counter,
       qec_detect, bias_ref), in every bench that holds them. ``make
       wire-study`` ran every transistor bench with every wire load doubled
       (design notes section 8).
   * - 36
     - The placed step equals the hold limit, so a loop that never moved
       would sit near it.
     - minor
     - A run whose phase error never crosses zero fails.
     - ``loop`` bench: a run whose phase error never crosses its
       detector's flip exits non-zero, so settle_mismatch_pct has no value.
   * - 37
     - Power left out the logic and was taken near 3.5 GHz.
     - minor
     - Power at tt taken as the larger of the whole-loop run and a held-code
       level run at the 4.0 GHz codes; the logic's power from the flow.
     - ``loop`` bench power_mw at tt. The logic's power at the typical
       Liberty corner from the ``flow`` bench's routed netlist (power_mw,
       design notes section 4.4), and the analog power by block at the
       4.0 GHz codes from ``make power`` (section 5.4).
   * - 38
     - The model-row fault ran at release only.
     - serious
     - Aim it at a row held at one corner so that every CI runs it.
     - Fault fine_varactor_fins (the fine cell's switched varactor at twice
       its fins), aimed at bandwidth_nominal, which the model bench gives at
       tt alone, so every CI runs it. Under ``signoff sim`` at tt the
       bandwidth moved from 7.89 to 33.6 MHz with the patch (design notes
       section 4.1), and in the CI run of 84d2dcf from 8.06 to 26.63 MHz.
   * - 39
     - bias_ref's mismatch moved the ring by -16 to +21 % at fixed codes, so
       one seed in ten lost 4.0 GHz at ss and ss_cold and 3.0 GHz at ff and
       ff_hot.
     - fatal
     - bias_ref's reference devices sized for at most 5 % (3 sigma); the
       tuning bench checks the extreme codes for every seed at every corner.
     - ``tuning`` bench rows range_low and range_high at five corners,
       judged as the worst over the nominal sweep and the fastest and
       slowest codes of ten mismatch seeds. The resized core moves the
       ring by 2.55 to 4.88 % (3 sigma; standalone tuning runs at five
       corners, schematic, design notes section 2.2).
   * - 40
     - Benches of two and three ngspice processes put 18 processes on eight
       cores under sign-off, so CI ran 121.7 minutes.
     - serious
     - One ngspice process per bench run under sign-off, rows ordered longest
       bench first, the loop bench's model from its own block runs.
     - CPU table and wall time of the CI run of 84d2dcf in the design notes
       (section 1.3), with the duty and quadrature benches in sign-off.
       Under sign-off every bench run is one ngspice process, signoff runs
       eight bench runs on eight cores, and a stall late in a stepped run
       resumes from its segment.

6 Review of the third revision
==============================

One reviewer who had no part in the plan read its third revision, working
cases with a noise-free cycle model of the PI filter and a list schedule of the
CPU budgets. Each finding was checked against the plan and the tree.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 41
     - The transistor lock rows ran at Kp 1 LSB and Ki 2^-3, a loop the model
       puts at 38 MHz, while the register reset to Kp 1/2 and Ki 2^-6.
     - serious
     - Acquire gains in GAIN; the whole-loop run and the model's step case at
       the reset tracking gains, sized to settle and hold 20 cycles within 30
       CPU-minutes.
     - ``loop`` bench at five corners with GAIN written as the register's
       reset tracking gains (Kp 1/4 LSB and Ki 2^-6 since the resized
       bias_ref) in both steps. A whole-loop run needs 43 cycles or more,
       so the two-run substitute at the same gains serves at every
       corner (loop-whole-budget).
   * - 42
     - The CPU plan summed to 529 CPU-minutes and at least 79 minutes of wall
       time, over its own limits.
     - serious
     - Faults in the CPU table, CI under 560 CPU-minutes and 90 minutes, every
       cut measured before it is budgeted.
     - CPU table and wall time of the CI run in the design notes (section
       1.3): 59.6 minutes and 369 CPU-minutes in the clean-clone CI
       run of 84d2dcf, three faults included. The quadrature bench is still
       above its budget (quadrature-cpu in signoff/pending).
   * - 43
     - Keeping the other pass when one trim pass rails leaves more error than
       the mean with the railed pass at its rail.
     - serious
     - The mean kept with a railed pass at its rail, a status bit set.
     - ``logic`` bench cases trim_one_railed (one pass railed at code 0: the
       mean with the rail leaves 1.05 deg against 7.21 deg with the other
       pass alone, STATUS bit 9 set) and trim_both_railed (both passes at
       31, code 31 kept); trim_locked checks that the bit stays clear.
   * - 44
     - A warm start after a short reset skips the bias step and runs with the
       settle switches open on a starved ring.
     - serious
     - A bias_settled flag, set at the end of the bias-settle step and
       cleared by reset; a warm start passes through the step unless it is
       set.
     - Logic bench cases warm_short_reset, warm_restart and
       warm_no_restart.
   * - 45
     - The drift budget of section 2 contradicted the targets of section 6.
     - serious (not a row)
     - The plan states what the fine margin holds at the worst corner; band
       tracking takes the rest.
     - Logic bench drift cases at ss and ss_cold. Band tracking is not
       built.
   * - 46
     - Bias steps during the band search settled with the switches open.
     - minor
     - Switches closed through the bias half of the band search; a bias-step
       run with the switches as the search has them.
     - The model bench's bias-step block run with settle high, on the
       resized core with its switches.
   * - 47
     - 1 us for the bias-settle step was doubtful, with pdiode charging
       through Ninj before the loop regenerates.
     - minor
     - Reset holds the switches closed, the datasheet gives the shortest reset
       after vdd is valid, and the bias step waits only for what remains.
     - ``make powerup`` at five corners (design notes, section 2.5).

7 Review of the third landed design
===================================

The third landed design was reviewed by reading its sources and by model
runs on seeds that no bench uses. Each finding is listed with what covers it
in this tree; where the part that answers it is not built, the row says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 48
     - Under the DCO's noise the lock pin fell again after lock, and one
       start took 9.61 µs.
     - fatal (row)
     - Run and balance limits set from locked decision statistics.
     - lock_held row; logic bench noisy_hold, slip_from_lock,
       frequency_error; ``make lock-spread``.
   * - 49
     - The fixed part of the start-up (a 2.80 us medium search and a 0.71 us
       bias search) leaves little room: 7.05 to 7.46 us without noise.
     - serious
     - The upper medium bits counted over shorter windows, so the fixed part
       is at most 5.5 us.
     - Not built. The model bench's lock_time row bounds the start-up now:
       24 cold starts a corner with the DCO's noise, worst 6.94 to 8.04 us
       at five corners (signoff sim of 4d8ce45).
   * - 50
     - After lock the band is held, so at ss_cold 17 C of warming or 8.7 mV
       of droop rails the fine code, and each loss runs a band search with
       the outputs sweeping.
     - serious (not a row)
     - Band tracking with a learned table of medium steps in fine steps,
       medium and fine on one edge, lock held through the move.
     - Not built. Datasheet section 4.4 states the drift that the fine bank
       follows at the worst corner and what a larger move does; logic bench
       cases supply_step_ss, supply_step_ss_cold, temperature_ramp_ss and
       temperature_ramp_ss_cold.
   * - 51
     - The routed logic puts 271.78 ps between ref_clk's falling edge and
       div_restart against the 51 ps that the 0.5 ns landing allows, and the
       SDC does not bound the path.
     - serious
     - The release retimed inside the divider on the analog ref_clk's
       falling edge; the SDC bounds div_restart against it.
     - Not built: restart-release-delay in signoff/pending. The flow bench
       prints restart_delay_ps (269.12 ps, routed, extracted).
   * - 52
     - The outputs run ungated through every relock, at the band search's
       trial frequencies.
     - serious (not a row)
     - A glitch-free gate on each output with a clk_ready output.
     - Not built. Datasheet section 4.4 states that the outputs run at the
       search's trial frequencies during a new band search.
   * - 53
     - The register port is timed against ref_clk, which the PHY does not
       have on a pin.
     - serious
     - ref_clk brought out as the register clock, or an asynchronous port
       with a synchronised write strobe; a logic-bench write with skew.
     - Not built.
   * - 54
     - The register map gave GAIN.kp_sel a reset value of 2 where the logic
       resets it to 1, and CODES, FINE and COUNT no reset value.
     - minor
     - The map's reset values checked against the logic's.
     - The map's GAIN.kp_sel reads 1, as rtl/ctrl_regs.sv resets it. No test
       reads the map against the reset test's register reads; CODES, FINE
       and COUNT still give no reset value.
   * - 55
     - bias_ref has no headroom at 0.665 V and 0 C: its cascodes sit at the
       edge of saturation, and the leg current moves 0.61 per volt at
       ss_cold.
     - serious
     - Cascode gates about 100 mV below sense, or no cascodes; a supply
       sweep of the leg current to 0.625 V at ss_cold.
     - Not built: dco-supply-dc in signoff/pending (0.353 per volt at
       ss_cold).
   * - 56
     - bias_ref takes 7.65 of 10.45 mW at tt for a mismatch that depends on
       its fins alone.
     - serious (performance)
     - The same fins at about a sixteenth of the current density, the filter
       at the leg gates, analog power at most 4 mW at tt.
     - Not built. ``make power`` splits the analog power by block (design
       notes section 5.4).
   * - 57
     - The quadrature trim raises the worst-edge error, since the detector
       nulls the mean of the four edge errors and the row judges the worst.
     - serious
     - A trim judged by the worst edge; the real comparator deciding at
       least one seed's search on transistors.
     - Not built. The quadrature bench prints iq_untrimmed_deg beside
       iq_error_deg at each corner; in standalone runs of ec1bc39 the trim
       still left the worst edge higher at every corner.
   * - 58
     - The design notes read as a run log, with two copies of one section
       and two sections 1.3; the datasheet lacks an integrator's tables.
     - serious (product)
     - Design notes of about 500 lines in the present tense; a datasheet an
       integrator reads first; plots from the signed-off circuits.
     - The second copy of section 1.2's tail and the earlier section 1.3
       are gone from the design notes. The rewrite, the datasheet's tables
       and the plots are not done.
   * - 59
     - The runner that steps down a ladder on a stall is written five times,
       and 47 path insertions tie the benches together.
     - minor
     - One bench library imported normally.
     - Not built.
   * - 60
     - The flow times the slow Liberty corner at 0.63 V and 100 C, and no
       cold slow corner.
     - minor
     - Listed plainly where the kit gives no cold Liberty.
     - flow-cold-corner in signoff/pending.
   * - 61
     - Each ring node carries the wire of one connection, though it joins
       about 13 block instances.
     - minor
     - Wire load on each ring node by its connections.
     - Not built. ``make wire-study`` runs every transistor bench with every
       wire load doubled (design notes section 8).

8 Review of the fourth revision
===============================

One reviewer who had no part in the plan read its fourth revision and worked
cases through its new parts by hand. Each finding was checked against the
plan and the tree.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 62
     - With the filter at the leg gates, the last bias step of the search
       would kick the filtered node after the settle switch opens.
     - serious
     - Legs switched on the drain side; the switch closed for a counted
       settle after the last bias change.
     - Not built, as the low-power bias is not built.
   * - 63
     - At a sixteenth of the current density the mismatch is no longer set
       by the fins alone, up to 8.7 % (3 sigma).
     - serious
     - Density chosen from a sweep of leg-current sigma over ten seeds,
       drift and start-up at five corners.
     - Not built, as the low-power bias is not built.
   * - 64
     - Band tracking runs out of medium range, because the bias search takes
       the lowest bias code that clears the target.
     - serious
     - A bias code accepted only with a drift reserve of about 2.5 % on
       both sides.
     - Not built, as band tracking is not built.
   * - 65
     - The gate enables cross into four DCO clocks through a latch alone.
     - serious
     - Each enable synchronised by flip-flops on its own clock; the gate
       transient swept over eight DCO phases.
     - Not built, as the gated outputs are not built.
   * - 66
     - The new runs do not fit the CPU plan: the CI of 5ec2d27 used 439
       CPU-minutes and 70.1 minutes before any of them.
     - serious
     - CI under 300 CPU-minutes and 50 minutes, the quadrature and loop
       benches cut first.
     - CPU table and wall time of the CI run of b4d8b03 in the design notes
       (section 1.3): 80.3 minutes and 534 CPU-minutes, still over both
       (ci-budget in signoff/pending).
   * - 67
     - Long locked model runs: the lock pin falls every few milliseconds at
       ff_hot.
     - serious
     - Lock falls on eight failed windows in a row or a run over 200.
     - lock_kept row: four locked runs of 2^20 cycles a corner, model bench.
