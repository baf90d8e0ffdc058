..
   ==============================================================================
   design_notes.rst    Rhoquad design notes
   ==============================================================================

====================
Rhoquad design notes
====================

1 Simulation cost
=================

1.1 Device step
---------------

Every transistor is a BSIM-CMG instance loaded through OSDI, and ngspice
evaluates each one at every Newton iteration, whether or not its terminals
move (``.options bypass=1`` changed nothing). The cost of one device evaluation
was measured before any block was sized, with ``make cost`` (a seventeen-stage
inverter ring, 34 devices, 20 ns at tt).

.. list-table::
   :header-rows: 1

   * - run
     - devices
     - time points
     - iterations
     - CPU
     - per device iteration
   * - ``make cost`` (benches/cost_ring.sp, tt)
     - 34
     - 10 012
     - 29 876
     - 9.9 s
     - 9.7 us
   * - benches/dco_tune.sp (tt, bias 5, medium 13, 3 ps step)
     - 269
     - 6 675
     - 24 857
     - 64.8 s
     - 9.7 us
   * - benches/edge_counter.sp (tt, 1 ps step)
     - about 230
     - 65 728
     - 164 115
     - 407.5 s
     - 10.8 us

A time step costs about 3.3 Newton iterations, so one device step costs about
33 us here.

1.2 Time step
-------------

The step is not set by the bench but by convergence. With ngspice's default
charge tolerance (``chgtol=1e-14``) every deck that holds a divider or the
counter stopped with "timestep too small" once the maximum step was 2 ps or
more, at a node driven by a clock edge. Gear integration, backward Euler, KLU,
``rshunt``, ``gmin``, ``itl4=100``, ``minbreak``, tighter ``reltol``,
``abstol`` and ``vntol``, looser ``trtol`` and ``xmu`` all failed on
benches/edge_counter.sp at a 3 to 10 ps maximum step. Only ``chgtol=1e-18``
ran through (``chgtol=1e-17`` and ``1e-16`` failed). A gate of one fin holds
about 1e-17 C, so the default tolerance lets the truncation-error control
accept steps that leave the device charges far from consistent.

With ``chgtol=1e-18`` the step follows the truncation error. It averaged
2.1 ps on the DCO alone and 1.1 ps on the dco with its buffers (a 7 ns trial at
tt, 8 033 time points, 26 291 iterations, 190 s of CPU). Any XSPICE instance
(one adc_bridge on a reset line was enough) cut the average step of the whole
rhoquad level from 1.0 ps to 0.33 ps under the same options, so the closed
loop with its co-simulated logic cost three times as much again. With the
default tolerance and a 2 ps maximum step the same 3 ns of the whole level
took 1 526 time points and 50 s instead of 9 236 and 218 s.

The loop bench therefore runs each deck with the default tolerance and a 2 ps
maximum step first, repeats a stalled run with a 1 ps step, and last with
``chgtol=1e-18``. Every co-simulated deck sets ``xtrtol=7`` in its .spiceinit,
which keeps ngspice from forcing trtol to 1 beside the XSPICE instances. The
fine deck uses KLU with the default charge tolerance first. The tuning and DCO
decks run KLU at a 3 ps and then a 2 ps maximum step, then the default solver,
and last ``chgtol=1e-18`` as well. The default solver made a steady run at
bias codes 4 to 7 cost up to four times the CPU of KLU for the same iterations
(scratch runs at tt, medium 10, 6 ns: about 8 000 iterations each, 49 s at
bias 6 against 12 s with KLU, 13 s at bias 4 and 8). At ff every run stalled
at a 3 ps step at bias_ref's sense node within the first 2 ns under either
solver. At 2 ps the default solver ran in about half the CPU time that
``chgtol=1e-18`` takes, and KLU ran the 77 ns of bias code 3 with no stall in
3.9 CPU-minutes (scratch run on the deck of a CI run). The operating point of
the whole level fails under KLU at ss_cold and at ff, both at 0 C: gmin
stepping meets singular internal drain and thermal nodes of BSIM-CMG devices
and ends in NaN, where the default solver's source stepping converges. The
default solver then put 18 014 fill-ins in the matrix against KLU's 882 and
spent 78 of 182 CPU-seconds factoring it, so the level run at ss_cold cost
twice the CPU of the same run on KLU (scratch runs of the level deck of a
standalone loop bench at ss_cold, schematic). A loop deck whose operating
point fails under KLU is therefore repeated on KLU with nodesets: the same
deck with a 1e10 shunt on every node converges on KLU in about 5
CPU-seconds, and its voltages at every circuit node, given as ``.nodeset``,
lead KLU to the deck's own operating point with its 1e11 shunt. At ss_cold
that operating point came within 0.25 mV of the default solver's at every
node (level deck, scratch runs). Only where the guided operating point fails
too does the run go to the default solver. Each repeat is printed in the
bench's log. On the loop bench at ss_cold (standalone, two processes,
schematic) the guided start cut the level run from 3.48 to 1.28 CPU-minutes,
the transistor step run from 30.8 to 15.5 and the bench from 40.3 to 21.9,
and moved hold_error_ps from 4.239 to 4.249, settle_mismatch_pct from 7.93
to 7.52 and preset_error_lsb from 0.238 to 0.235, the two solvers' own
scatter.

With the resized bias_ref of section 2.5 the stall at ff moved. Every DCO
deck at ff stalls at a 3 to 5 ps step within the first few nanoseconds, and
at ff_hot the 4 and 5 ps steps do, with KLU reporting a singular matrix at
internal drain and thermal nodes of BSIM-CMG devices (the ring's latch, the
fine cells' off devices, bias_ref's cascodes) before the step collapses.
ngspice names the fine line en0, which moves only -2.0 to +2.9 mV at 2 ps.
Gear integration, trtol 1 and 3, chgtol 1e-15 and 1e-16, gmin, rshunt,
itl4, reltol, abstol, vntol, pivtol, pivrel, the default solver and a latched
start all stalled the same way (scratch runs of the fine and tuning decks at
ff). A 2 to 2.5 ps step runs through, so a simulated nanosecond of a DCO
deck costs 1.3 to 1.5 times as much there as at tt (tuning bench, 2.4 to 2.7
CPU-seconds at 2 ps against 1.85 at 3 ps), and the cause is not found
(ff-time-step in signoff/pending).

Each bench walks a ladder of maximum steps and keeps the rung that ran
through for its later runs: the tuning bench 5 ps with KLU and
``reltol=5e-3``, then 4, 3, 2.5 and 2 ps, its mismatch seeds 3 ps (trap, then Gear)
and 2 ps with the same ``reltol``; the fine bench 4, 3, 2.5 and 2 ps, and last
``chgtol=1e-18``. On the tuning bench's subset deck at ss_cold (scratch
runs, schematic) the 5 ps step moved band ends by -0.08 to -0.12 % against
3 ps, nearly uniformly, and overlaps by at most 0.02 points;
``reltol=5e-3`` moved them by under 0.001 %. On the seeds at ff it moved no
seed's frequency by more than 0.0003 % and cut their CPU by 7 %, since the
2 ps step limits the step there. On the fine bench at tt (scratch runs,
schematic) the 4 ps step with crossings placed on a cubic through four
samples moved single steps by at most 0.0012 % against 3 ps. The same
``reltol`` on the fine sweep at ff cut it from 3.62 to 3.40 CPU-minutes but
moved step_max_pct from 0.0315 to 0.0312 %, so the fine bench keeps the
default.

Every ladder starts at the largest step that runs through at its corner
(``CORNER_STEP`` in ``benches/tuning/deck.py``): 4 ps at tt, 2.5 ps at ff and
3 ps at ff_hot, and any rung at ss and ss_cold. The tuning, fine, loop and
model benches drop the rungs above it, so a run at ff starts on the rung
where it used to end after one or two stalls, and the frequencies that a
bench compares still share one step. The duty and quadrature benches run
through ``benches/mismatch_deck.py`` and keep their own ladders. The loop bench's settling run, which
holds models of the oscillator, stalled 183 ns into its 5 ps rung at ff and
171 ns in at tt, so it starts at 2 ps at both. The following table gives the
CPU-minutes of standalone runs of one process on schematics before (the tree
of e84bba1) and after, with every figure unchanged to its printed digits.
This machine ran the same benches 2.2 to 2.6 times faster than the one that
ran the CI of d725972 (tuning at tt 14.1 against 36.0, fine at ff 4.66 against 11.4),
and other runs beside them moved a bench's CPU by up to 11 % (the loop
bench's identical step run at ff took 11.63 and 12.92 CPU-minutes).

.. list-table::
   :header-rows: 1

   * - bench, corner
     - before
     - after
     - what no longer runs
   * - tuning, tt (sweep, seeds)
     - 14.1 (12.0, 2.06)
     - 12.1 (10.1, 2.02)
     - the ends run at 5 ps to 3.1 ns, the seeds' default reltol, and the
       sweep at 3 ps (now 4 ps)
   * - tuning, ff
     - 13.7 (10.6, 3.17)
     - 11.9 (9.2, 2.76)
     - the ends run at 5 and 3 ps, the first seed at 3 ps (trap and Gear),
       and the sweep at 2 ps (now 2.5 ps)
   * - tuning, ff_hot
     - 13.7 (11.6, 2.07)
     - 10.9 (8.9, 2.00)
     - the ends run at 5 ps, 42 ns of bias code 1 repeated at 2 ps, and the
       sweep at 2 ps (now 2.5 ps)
   * - fine, ff
     - 4.66
     - 4.50
     - the first bias run at 4 and 3 ps
   * - loop, ff (trials, settling run)
     - 17.98 (3.06, 0.83)
     - 18.57 (2.51, 0.59)
     - seven trials at 3 ps, the settling runs at 5 ps

The tuning bench's sweep now runs at 4 ps at tt and at 2.5 ps at ff and
ff_hot, which stalled nowhere but at the bias code 1 stall at ff_hot (now
resumed at 2.5 ps). Against the next rung down its band ends moved by -0.02
to -0.12 % at tt, -0.01 to -0.07 % at ff and 0 to -0.03 % at ff_hot, nearly
uniformly, and the smallest overlap by -0.0006, -0.0007 and +0.0005 points
(0.8023 to 0.8017 %, 1.1046 to 1.1038 % and 0.9297 to 0.9302 %), so the
printed band_overlap_pct at ff went from 1.105 to 1.104. A segment resumed
from saved voltages reads up to 0.001 % off a clean run, which can move an
overlap by up to 0.002 points, so these moves lie within what a resume
alone gives. fmin_ghz and fmax_ghz did not move, because the seeds, which
stay at 3 ps at tt and 2 ps at ff and ff_hot, set them. The seeds' reltol
alone gave 13.9 CPU-minutes at tt with the sweep at 3 ps, and the resume
alone 12.2 at ff_hot with it at 2 ps.

The model bench changed its figures at ff, because its runs there had not
shared one step: most stalled at 3 ps and ran at 2 ps, while the static
runs at bias 2, at the raised supply and at 10 degrees ran through at 3 ps
and were compared with the nominal run at 2 ps. With every run at 2 ps
(standalone model bench at ff, schematic, 10.4 and 10.2 CPU-minutes) the DC
supply sensitivity went from 0.208 to 0.255 per volt and the temperature
coefficient from 0.0164 to 0.0211 % per degree, and through the fitted
model lock_time_us went from 7.547 to 7.528, supply_jitter_pp_ps from 3.141
to 2.971, rj_rms_ps from 1.593 to 1.597 and bandwidth_mhz from 9.84 to
10.22, within the model's scatter of section 4.1.

A run of stepped segments that stalls after a later segment has begun goes
on from the start of the segment it stalled in, on the next rung, rather
than from the start. The deck writes every node voltage to a raw file only
when its run stops short, and the next run starts from the voltages at
that segment's start, with its first segment shortened to end where it
did. The pieces are joined into one wave, so the bench measures the run as
one. The tuning bench and the loop bench's trials resume in this way, and
``deck.run`` offers it to every bench that gives it the segment starts.
Decks with co-simulated logic repeat whole, because the node voltages do not
hold the logic's state. The segments before the resume keep the step they
ran at: on the tuning bench's
ends run at ff, stalled at 3.64 ns at 3 ps and resumed at 2 ps from 3.0 ns,
every later band end came within 0.001 % of a run at 2 ps from the start,
and the segment before the stall read 0.047 % low, the step's own shift.
At ff_hot the tuning bench's run of bias code 1 stalled at 42.01 of its
45.0 ns at 3 ps. Resumed, it took 85 s against 185 s when it was repeated
whole at 2 ps, and the bench 12.2 CPU-minutes against 13.7 with the same
figures (sweep at 2 ps), though the band ends of bias code 1 came from both steps, up to
0.048 % apart. A bias code runs its fast ends before its slow ends, so a
pair of mixed steps can only read its overlap low, never high.

At tt and ff Newton and both gmin ladders fail on the clock buffers before
source stepping finds the operating point. The model bench and the jitter
budget therefore go to source stepping first (``noopiter gminsteps=0``),
which cut a noise run from 8.9 to 0.8 CPU-seconds at tt with the output noise
unchanged and left every figure of the model bench at tt unchanged to its
printed digits. Operating points of the DCO and detector decks with these
options converged at ss_cold, ff and ff_hot at bias codes 0 and 15 (scratch
runs).


1.3 Cost of the benches
-----------------------

Every sign-off bench prints its CPU time as ``cpu_minutes``, summed over its
ngspice processes (the loop bench's also over its Icarus runs, the model
bench's Icarus runs apart as ``model_cpu_minutes``, the flow bench's over its
OpenROAD and Yosys runs). Under sign-off every bench run is one ngspice
process at a time, and ``signoff run -j 8`` (``JOBS`` in the Makefile, one
bench run a core) starts them in the order of the locked rows: loop, tuning,
model, quadrature, duty, fine, logic and flow. The flow runs its pin access
and detailed router on four threads (section 4.4). The following table gives
the CPU-minutes of each bench in a run of ``.ci/run`` on a clean clone of
commit b4d8b03 (eight cores, 32 MiB of L3, nothing else running, schematic,
routed logic, empty HOME), with those of the CI run of 5f7afc4 in
parentheses.

.. list-table::
   :header-rows: 1

   * - bench
     - tt
     - ss
     - ss_cold
     - ff
     - ff_hot
     - sum
   * - loop (Icarus included)
     - 19.4 (24.2)
     - 18.8 (23.6)
     - 20.1 (26.0)
     - 24.3 (30.8)
     - 17.4 (22.2)
     - 100.0 (126.8)
   * - tuning (seeds included)
     - 15.0 (17.9)
     - 13.0 (15.3)
     - 15.1 (18.3)
     - 15.7 (19.6)
     - 13.4 (16.5)
     - 72.2 (87.6)
   * - model, ngspice
     - 10.7 (12.5)
     - 10.1 (11.4)
     - 10.8 (12.6)
     - 13.2 (15.6)
     - 10.6 (12.1)
     - 55.4 (64.1)
   * - model, Icarus
     - 12.3 (1.4)
     - 12.1 (1.3)
     - 12.1 (1.2)
     - 11.9 (1.5)
     - 11.7 (1.2)
     - 60.1 (6.6)
   * - quadrature
     - 20.2 (23.4)
     - 16.9 (20.5)
     - 24.2 (27.4)
     - 27.3 (29.9)
     - 20.1 (22.9)
     - 108.7 (124.2)
   * - duty
     - 3.5 (4.4)
     - 3.1 (4.3)
     - 3.8 (3.9)
     - 5.2 (5.9)
     - 3.6 (4.1)
     - 19.2 (22.5)
   * - fine
     - 6.3 (7.1)
     - 5.9 (7.1)
     - 4.2 (4.4)
     - 6.2 (7.1)
     - 4.9 (5.2)
     - 27.5 (30.0)
   * - logic and reset test (no corner)
     - 0.4 (0.4)
     -
     -
     -
     -
     - 0.4 (0.4)
   * - flow (no corner)
     - 16.4 (15.3)
     -
     -
     -
     -
     - 16.4 (15.3)

The spec check took 61.3 minutes (3679 s) and passed all 27 items. The four
faults then passed in 18.0 minutes (1079 s): fine_control_swapped reran the
fine bench at five corners (4.0 to 5.9 CPU-minutes each), fine_varactor_fins
the model bench at tt (10.8 and 13.1 of Icarus, bandwidth 26.63 MHz; it
ended last, 18.0 minutes after the faults began), band_search_margin the
logic bench (four failures) and flow_repair_skipped the flow (18.5, hold
slack -0.132 ns). ``.ci/run`` exited 0 after 80.3 minutes with SIGNOFF PASS
and used 534 CPU-minutes (user and system time of ``.ci/run``), against the
300 CPU-minutes and 50 minutes that CI must fit on this machine (ci-budget in
signoff/pending).

The same decks cost less on the same machine than in the run of 5f7afc4,
with the same figures: the tuning bench, which no change touched, took 13.0
to 15.7 CPU-minutes against 15.3 to 19.6, so the machine ran the same decks
about a fifth faster that day, and a cut is judged here by time points or
by runs side by side on the same day. The model bench's four locked runs of
2^20 cycles a corner (lock_kept, section 4.1.1) are new in this run. They
add about 10.6 CPU-minutes of Icarus a corner, 60.1 in all against 6.6, and
13.1 to the model fault at tt, whose held runs make it the last fault to end;
standalone on the tree of commit 1fc2a61 the bench's Icarus runs took 10.6
CPU-minutes at ff_hot and 10.7 at tt against 1.2 before them, about 2.4
CPU-minutes a locked run or 0.14 ms a reference cycle. No cut pays for them
yet (ci-budget).

The divider and counter benches of section 3 run outside CI
(``make dividers``). They cost about 15 CPU-minutes a corner: div2 0.7 to 1.1,
div678 1.3 to 2.1, edge_counter 3.9 to 5.5, the recovery run 3.5 to 4.0 and
the restart run 3.1 to 4.0.



2 Oscillator over five corners
==============================

2.1 Ring bias
-------------

bias_ref sets the leg current from two parts whose currents do not follow
vdd, one falling and one rising with temperature, summed into a PMOS diode to
vdd that gives vbias. Each part is filtered by an RC of 4 Mohm and 8 pF,
with its pole between 3.5 and 7.8 kHz (section 4.2), and each has a start-up
device. The legs of bias_array mirror that diode, so their gate-source
voltage stays put as vdd moves. Every
PMOS stack carries eight times the fins on its lower device, which brought
the legs' supply dependence to 0.35 % per 10 mV. The base leg is 7 units and
the switched legs are 1, 2, 4 and 8 units. The unit leg carries 201 uA at
ss_cold to 297 uA at ff and ff_hot (``benches/bias_ref.sp``, schematic).

The ring's own node load of 60 fF a node was removed, which let the top band
reach 4.32 GHz at ss_cold. The trim dummies were kept at mid code, because
cutting them needs the duty and quadrature benches.

2.2 Tuning range
----------------

The tuning bench (``benches/tuning/tuning.py``, the ``tuning`` bench of
sign-off and ``make tuning``) first finds the band ends of every bias code in
one ladder, up the bias codes at the fastest band and back down at the
slowest, in 2.0 ns segments measured over their last 0.9 ns. It then runs
each bias code that touches 3.0 to 4.0 GHz in its own transient from the
operating point, longest first, and steps the medium codes inside it at
fine 0 and fine 64. The fast ends run up the medium codes and the slow ends
back down, so every step but the first and the fine flip moves one medium
code. Medium codes whose band, estimated from its bias code's two ends, lies
wholly outside 2.9 to 4.1 GHz are skipped, with one neighbour kept at each
edge. The band overlap is the smallest over adjacent medium bands of every
bias code that touches 3.0 to 4.0 GHz, and between the slowest band of each
bias code and the fastest band of the next.

A short segment is measured on all eight ring nodes, rising and falling
edges, over 1.4 periods, and the run fails if its window holds fewer than
four whole periods of crossings. It settles for 0.15 ns plus 0.1 ns for each
medium bit beyond the first that the step toggles. A one-code step settles
within 0.01 % in 0.3 ns only when one bit moves: measured over 1.4 periods
at ss_cold the error 0.3 ns after the step was -0.010 % for one bit, -0.026 %
for two and -0.057 to -0.084 % for the four-bit step from 7 to 8. Against
the earlier segments (0.3 ns plus 3.3 periods on p1) the eight-node windows
moved band ends by -0.030 to +0.004 % and overlaps by at most 0.03 points on
a subset deck at ss_cold (bias 7, medium 7 to 13), and by at most 0.011 %
and 0.014 points at ff (bias 0, medium 20 to 26), for 56 % and 90 % of the
CPU.

After the sweep the bench runs the fastest and slowest codes of each of the
ten mismatch seeds of ``benches/mismatch_deck.py`` (the duty bench's seeds)
and of the deck without mismatch, one short transient each on p1, and takes
fmin_ghz and fmax_ghz as the worst over the sweep and the seeds. It prints
each seed's figures and the seed that sets each end. The following table
gives its standalone runs on the resized bias_ref (schematic, one process
each, other runs beside them).

.. list-table::
   :header-rows: 1

   * - corner
     - fmin_ghz
     - fmax_ghz
     - band_overlap_pct
     - margin low, high
     - worst seed low, high
     - mismatch shift slow, fast (3 sigma)
     - CPU (sweep, seeds)
   * - tt
     - 2.094
     - 5.458
     - 0.802
     - 30.2 %, 36.4 %
     - 3, 4
     - 4.49 %, 3.37 %
     - 31.2 min (26.4, 4.7), 3 ps
   * - ss
     - 1.613
     - 4.205
     - 0.629
     - 46.2 %, 5.12 %
     - 3, 4
     - 3.51 %, 2.55 %
     - 24.8 min (20.3, 4.5), 5 ps
   * - ss_cold
     - 1.595
     - 4.341
     - 0.645
     - 46.8 %, 8.53 %
     - 3, 4
     - 4.71 %, 3.63 %
     - 25.1 min (20.4, 4.7), 5 ps
   * - ff
     - 2.816
     - 7.130
     - 1.105
     - 6.13 %, 78.3 %
     - 3, 4
     - 4.88 %, 3.60 %
     - 30.9 min (23.8, 7.1), 2 ps
   * - ff_hot
     - 2.850
     - 6.880
     - 0.930
     - 4.99 %, 72.0 %
     - 3, 4
     - 3.56 %, 2.55 %
     - 32.7 min (27.2, 5.4), 2 ps

The smallest overlaps are all between adjacent medium bands (bias 2 at tt,
bias 6 at ss and ss_cold, bias 0 at ff and ff_hot). At ss_cold the sweep's
fastest code read 4.4003 GHz at 5 ps against 4.4075 GHz on the seed deck
without mismatch at 3 ps (-0.16 %), under a tenth of the margin.

The medium step runs from 0.43 to 0.91 % across corners, against the 0.6 to
0.8 % of the plan. The first bias step is 8.5 to 9.5 % and the span over the
bias codes 2.07 to 2.2 times in frequency (3.14 times in current), from the
tuning tables of ss_cold, ss and ff_hot. The tuning curves at the two
extreme corners are ``doc/plots/tuning_ss_cold.png`` and
``doc/plots/tuning_ff_hot.png``, made by the tuning bench with ``--plot``.

2.3 Supply and temperature
--------------------------

The DCO bench (``benches/dco/dco.py``, the ``dco`` bench of sign-off) holds
the codes nearest 3.5 GHz at medium 16 and fine 32, and measures the DC
supply sensitivity from a 10 mV step, the sensitivity to a 100 MHz ripple on
vdd from the instantaneous frequency on a ring node, and the temperature
coefficient from runs either side of the corner's temperature. It also
starts the ring from its latched state at bias 0 and bias 15. These are
targets of the plan (at most 0.3 per volt at DC, 0.6 per volt at 100 MHz and
0.03 % per degree), not rows of the specification, so the bench runs outside
CI (``make dco``) to spare its 5 to 19 CPU-minutes a corner. The following
table gives its figures from standalone runs at the five corners on the
resized bias_ref of section 2.5, one process each (schematic). The supply
current is the whole dco's, bias_ref included.

.. list-table::
   :header-rows: 1

   * - corner
     - bias code, frequency
     - DC (/V)
     - 100 MHz (/V)
     - temperature (%/C)
     - latched starts
     - vring
     - supply current
     - CPU
   * - tt
     - 6, 3.489 GHz
     - 0.230
     - 0.123
     - -0.0075
     - 2 of 2
     - 0.372 V
     - 14.5 mA
     - 6.4 min
   * - ss
     - 13, 3.533 GHz
     - 0.242
     - 0.188
     - -0.0297
     - 2 of 2
     - 0.406 V
     - 14.0 mA
     - 5.5 min
   * - ss_cold
     - 12, 3.515 GHz
     - 0.353 (miss)
     - 0.187
     - -0.0181
     - 2 of 2
     - 0.419 V
     - 13.5 mA
     - 6.9 min
   * - ff
     - 2, 3.586 GHz
     - 0.210
     - 0.113
     - +0.0164
     - 2 of 2
     - 0.348 V
     - 16.6 mA
     - 9.0 min
   * - ff_hot
     - 2, 3.602 GHz
     - 0.209
     - 0.120
     - -0.0048
     - 2 of 2
     - 0.316 V
     - 17.1 mA
     - 6.1 min

At ff every run stalls at 3 ps and is repeated at 2 ps (section 1.2), which
is why it costs the most. With the earlier 14 kohm core the temperature
coefficient at ss was -0.0435 % per degree and the DC sensitivity at
ss_cold 0.428 per volt. The resized core brings the temperature
coefficient within the plan's 0.03 % per degree at every corner, while the
DC sensitivity at ss_cold still misses the plan's 0.3 per volt
(dco-supply-dc in signoff/pending).

2.4 Fine bank
-------------

The complementary cell is single-ended on its control lines: the channel of
its moving half carries the node swing into en_b, so a cell driven through
the decoder latch's output resistance (4.6 to 5.8 kohm, measured on the
two-fin latch in ``benches/fine_cv.sp``) stepped 0.0289 % where ideal levels
gave 0.0407 %. The cell now holds en_b as a local AC ground with an 8-fin
sink, gated by en, and 60 fF of decoupling, so its step no longer depends on
the logic's output stage, and its moving half is 53 fins (52 net). Every
bench drives the fine lines the same way, through 5 kohm from 0 and vdd
(``benches/tuning/deck.py``, used by the tuning, fine, model, DCO, duty and
quadrature benches, and the loop bench's bridges).

Decoupling alone did not serve. The inversion capacitance of the 76-fin half
is about 6 fF small-signal, and with 80 fF on en_b the step through 5 kohm
was still 93 % of ideal at tt (scratch cell probe). With the sink, scratch
dco sweeps at tt (bias 6, medium 12, codes 0 to 16, ideal mean step
0.0283 %) gave the following mean steps through 5 kohm.

.. list-table::
   :header-rows: 1

   * - Cdec
     - mean step through 5 kohm
     - against ideal
   * - 30 fF
     - 0.02922 %
     - 3.3 % high, the overlap couples the node into en_b in the off state
   * - 60 fF
     - 0.02835 %
     - 0.2 % high
   * - 100 fF
     - 0.02803 %
     - 1.0 % low, and slower to turn off

``benches/fine_cv.sp`` at tt gives 0.5639 fF a cell driven against 0.5650 fF
ideal, with 8.3 mV of ripple on en_b in both states. A 32-cell step down
settled within 1.4 % in 1.8 ns and a step up in 1.1 ns (scratch run of the
fine deck at tt, 5 kohm), both inside the 4 ns reference cycle. The cell adds
64 devices to every deck that holds the dco, about 11 % of CPU in a scratch
settle deck.

The fine bench (``benches/fine/fine.py``, the ``fine`` bench of sign-off and
``make fine``) walks the bias codes from a power-law guess taken from bias 7
to the band nearest 3.5 GHz, one 2.5 ns run a code measured over its last
1.5 ns, and steps five medium codes in 2 ns segments. It then steps all 65
fine codes inside one transient on the dco with its clock buffers, in the
decoder's row and column order, after a 7 ns warm-up, in 1.4 ns segments
measured over their last 0.9 ns, with each crossing placed on a cubic
through four samples. The drift margin is the fine half range less half a
medium step and one count (0.13 %), which must stay at least 0.3 %.

Each cut was measured at tt against the earlier bench (1.5 ns segments over
1.0 ns, 3 ps, 10.6 CPU-minutes). A 0.9 ns window after the same 0.5 ns of
settling moved no step by more than 0.00025 % at tt and 0.00011 % at ff, a
0.4 ns settle moved steps by up to 0.0014 %, and a 7 ns warm-up raised the
step from code 0 by 0.0006 % (6 ns raised it by 0.0019 %). Over the whole
sweep the largest change of a step was 0.0013 %, against a tenth of the
margins of 0.0021 % (fine_step), 0.0026 % (fine_monotonic) and 0.013 %
(drift margin). Medium segments of 1.5 ns read the medium step 1.9 % high
against a 4 ns reference run (0.6167 % at tt), so they stay 2 ns.

The following table gives the bench's standalone runs on the resized
bias_ref (schematic, one process each, with other runs beside them).

.. list-table::
   :header-rows: 1

   * - corner
     - bias, medium
     - step_max_pct
     - step_min_pct
     - drift margin
     - CPU
   * - tt
     - 6, 15
     - 0.0289
     - 0.0264
     - 0.434 %
     - 7.5 min
   * - ss
     - 13, 17
     - 0.0286
     - 0.0254
     - 0.395 %
     - 6.7 min
   * - ss_cold
     - 12, 16
     - 0.0269
     - 0.0244
     - 0.308 %
     - 7.3 min
   * - ff
     - 2, 20
     - 0.0315
     - 0.0299
     - 0.537 %
     - 11.3 min
   * - ff_hot
     - 2, 21
     - 0.0290
     - 0.0271
     - 0.519 %
     - 9.2 min

No code steps backwards at any corner. The drift margin at ss_cold is
0.308 %, close to the 0.3 % of the plan, and it rests on a near tie: medium
codes 16 and 17 lie almost equally far from 3.5 GHz there, the bench picks
16, whose medium step is 0.759 %, and code 17 (0.624 %) would give about
0.376 % (an estimate from a medium run, not run whole). Medium steps vary by
0.62 to 0.78 % between neighbouring codes, so every drift margin depends on
which code such a tie picks. With the driven cell the tuning bench's band
overlap fell from 1.317 % to 0.660 % at ss_cold and from 1.544 % to 0.943 %
at ff_hot (standalone runs on the earlier bias_ref), because the ideal drive
had overstated the fine range.

The fine step at the tt codes is plotted in ``doc/plots/fine_tt.png``, made
by the fine bench with ``--plot``.

2.5 Mismatch in bias_ref, power-up and the settle switches
----------------------------------------------------------

With the specification's mismatch on every device, bias_ref's threshold and
proportional cores (16 and 128 fins in weak inversion) moved the ring by -16
to +21 % at fixed codes, because the output sinks mirror their gates at about
20 per volt. A sensitivity run at tt put Nvt alone at 12.3 % of leg current
per sigma and all devices together at 19.7 %. The seeds were drawn as in the
duty bench (``benches/mismatch_deck.py``), and the tuning bench now runs the
fastest and slowest codes of ten seeds in one short transient each, on p1,
and takes fmin and fmax as the worst over the sweep and the seeds
(section 2.2).

Four resized cores were tried on the dco with one leg as load (schematic,
tt), each scaled so that every node voltage stayed where it was. The
following table gives the sigma of leg current over the ten seeds.

.. list-table::
   :header-rows: 1

   * - attempt
     - sizing
     - leg current sigma
     - outcome
   * - 1
     - cores at 64 times current and fins, output stage 12 times
     - 2.18 %
     - above the 1.67 % that +-5 % at 3 sigma allows
   * - 2
     - as 1, core pmos mirrors at four times the fins again
     - 1.92 %
     - temperature balance moved to +2 % over 0 to 100 C, refitted
   * - 3
     - Nvt, its sink and the proportional core at a quarter of the density
     - 1.58 %
     - rejected: drift of -3 to -5 % over temperature, kick node at 119 mV
       at ff_hot
   * - 4
     - cores at 128 times, Rset 109 ohm, Rptat 55 ohm, sinks refitted
     - 1.61 %
     - met: ring shift 2.55 to 4.86 % (3 sigma) at fixed codes over five
       corners, coverage margin at least 3.26 % (ss) for every seed

Attempt 4 (commit 6d25aa9, schematic, ten seeds at five corners) also held
the leg current's temperature change within -0.02 to +0.43 % and its supply
rejection at 0.35 to 0.59 per volt, and with 16-fin settle switches across
both filter resistors a power-up bench (``make powerup``, vdd ramped in
100 ns with the switches closed) brought a unit leg within 0.5 % of its final
current 2 to 32 ns after vdd was valid at five corners, settled a bias step
within 1.05 ns, and moved the leg by under 0.1 % when the switches opened.
The following table gives ``make powerup`` on the tree's core at five
corners (standalone, schematic, rerun at commit ea3094a with the same
figures at 2.0 to 4.0 CPU-seconds a corner): vdd ramped in 100 ns with the switches
closed, the array's bias code stepped from 0 to 15 at 4 us and back at
5 us, the switches opened at 6 us.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ss_cold
     - ff
     - ff_hot
   * - leg within 0.5 % after vdd, ns
     - 4
     - 21
     - 32
     - 2
     - 2
   * - bias step 0 to 15, ns
     - 0.46
     - 0.59
     - 0.53
     - 0.39
     - 0.43
   * - bias step 15 to 0, ns
     - 0.70
     - 1.05
     - 0.80
     - 0.53
     - 0.69
   * - leg step at switch release, %
     - -0.056
     - -0.033
     - -0.039
     - -0.092
     - -0.075
   * - drift over 3.95 us after release, %
     - -0.010
     - -0.017
     - -0.011
     - -0.002
     - -0.018
   * - CPU-seconds
     - 6.6
     - 5.1
     - 6.6
     - 6.4
     - 4.5

The shortest reset after vdd is valid is therefore about 32 ns at ss_cold,
and the 125-cycle bias-settle step (0.5 us) leaves a wide margin over the
1.05 ns a bias step needs.

This core is the tree's bias_ref. It draws 10.9 mA at tt (the dco 14.5 mA
instead of 3.8 mA with the first core), which the power row allows, and its
lower noise lowers the detector's rms input error from 2.79 to 1.33 ps
(model bench at tt, with the jitter budget's noise). The bang-bang loop's
gain therefore doubles, and the model's bandwidth at the earlier reset gains
(Kp 1/2 LSB, Ki 2^-6) rose to 33.4 MHz, against bandwidth_max (25 MHz) and
bandwidth_nominal (2.5 to 10 MHz at tt). The register's reset tracking gains
were moved with the core, after the following study.

A gain study on the model with the resized core's fitted tt and ss
parameters (model only, the model bench's own runs with the tracking gains
written after release, standalone) gave the following figures. At Kp 1/2 the
measured bandwidth sits at the slew limit of the bench's own test tone
(Kp times 1.12 ps a cycle against 2 pi f sigma/2 per 4 ns, 32.7 MHz at x14),
so no Ki brings it down. At Kp 1/8 the proportional step (0.14 ps a cycle) is
below the DCO's own wander of 0.59 ps a cycle and cold starts fail to settle.

.. list-table::
   :header-rows: 1

   * - corner, Kp, Ki
     - bandwidth_mhz
     - detector noise
     - rj_rms_ps
     - lock_time_us
   * - tt, 1/2, 2^-6
     - 33.38
     - 1.335 ps
     - 1.27
     - 7.98
   * - tt, 1/2, 2^-8
     - 32.49
     - 1.380 ps
     - 1.32
     - 10.11
   * - tt, 1/4, 2^-6
     - 6.99
     - 1.695 ps
     - 1.65
     - 8.29
   * - tt, 1/4, 2^-7
     - 6.06
     - 1.755 ps
     - 1.71
     - 11.30
   * - tt, 1/4, 2^-8
     - 5.40
     - 2.056 ps
     - 2.01
     - 13.45
   * - tt, 1/8, 2^-6
     - 3.83 (x12 did not lock)
     - 3.468 ps
     - 3.44
     - no lock in 7 of 12
   * - ss, 1/2, 2^-6
     - 38.39
     - 1.267 ps
     - 1.22
     - 7.42
   * - ss, 1/4, 2^-6
     - 10.11
     - 1.463 ps
     - 1.43
     - 7.71
   * - ss, 1/4, 2^-7
     - 7.56
     - 1.442 ps
     - 1.41
     - 7.72

Kp 1/4 LSB with Ki 2^-6 is the only set tried that meets bandwidth_max,
bandwidth_nominal and lock_time together at tt, at the cost of 2.1 dB of
jitter-transfer peaking near 2 MHz. GAIN now resets to kp_sel 1 and
ki_shift 6 (0x1431, acquire fields unchanged), and the model bench under
``signoff sim`` at five corners gave the following figures at those gains
(block runs schematic, figures model, standalone runs before the CI run of
section 1.3).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ss_cold
     - ff
     - ff_hot
   * - bandwidth_mhz, largest ratio (smallest)
     - 8.42 (6.68)
     - 10.52 (7.98)
     - 9.57 (8.59)
     - 10.11 (7.63)
     - 8.21 (7.55)
   * - lock_time_us
     - 7.75
     - 7.71
     - 8.34
     - 7.55
     - 7.78
   * - rj_rms_ps (estimate)
     - 1.58
     - 1.38
     - 1.40
     - 1.59
     - 1.54
   * - detector rms input error, ps
     - 1.63
     - 1.41
     - 1.45
     - 1.64
     - 1.57

bandwidth_nominal is a row at tt only. With the earlier gains the same
bench read 33.4 MHz at tt. A noise-free cycle model puts a whole-loop run
at these gains at 44 cycles or more from a 10 ps step, so the loop bench's
substitute serves at every corner (section 5.1).

With the first 14 kohm core the settle switches could not be used: closed,
they put Cfilter on node set inside the threshold loop, and after a bias
step at tt the ring swung between 2.36 and 3.47 GHz with a period of about
30 ns and was still swinging 76 ns later (scratch run of the model bench's
bias-step deck with 4-fin switches). The resized core, at 109 ohm, holds the
loop, and its switches settle a bias step within 1.05 ns.

3 Dividers and counter
======================

div678 now returns to its main cycle from every illegal state. Started from
each of them by ``benches/dividers/recovery.py`` at all five corners, it
rejoined within 4 cycles at divide-by-6 and 5 cycles at divide-by-7 and 8,
the same at every corner.

div2 and the edge counter were run at 8 GHz at the five corners, clocked
through a clkbuf from a sine that stands in for ring node p1
(``benches/div2.sp`` and ``benches/edge_counter.sp``). div2 held a period
ratio of 1.996 to 1.999 and toggled at 10, 12 and 14 GHz at ff_hot in scratch
runs. The counter counted 50 of 50 edges at every corner, and held its count
through a 16 ns restart with its enable keeper (enable_b within 0.03 mV of
vdd). The fastest band of the ring is 6.80 GHz at ff_hot (tuning bench), so
8 GHz holds a margin of 18 %.

The divider restart latency, from the div_restart crossing to the first div
rising edge with the DCO at the ratio's frequency, was measured by
``benches/dividers/restart.py`` over eight DCO phases at five corners. The
following table gives its range in nanoseconds (schematic).

.. list-table::
   :header-rows: 1

   * - corner
     - x12 (3.0 GHz)
     - x14 (3.5 GHz)
     - x16 (4.0 GHz)
     - landing, early and late
   * - tt
     - 2.047 to 2.429
     - 1.760 to 2.087
     - 1.546 to 1.832
     - -0.454, +0.429
   * - ss
     - 2.068 to 2.449
     - 1.778 to 2.107
     - 1.567 to 1.851
     - -0.433, +0.449
   * - ss_cold
     - 2.064 to 2.445
     - 1.774 to 2.103
     - 1.563 to 1.847
     - -0.437, +0.445
   * - ff
     - 2.034 to 2.415
     - 1.749 to 2.074
     - 1.535 to 1.819
     - -0.465, +0.415
   * - ff_hot
     - 2.037 to 2.418
     - 1.752 to 2.077
     - 1.537 to 1.822
     - -0.463, +0.418

Released on the falling edge of ref_clk, 2 ns before the rising edge that div
must meet, the first div edge lands within 0.5 ns of it at every ratio and
corner. The logic's own delay from that edge to div_restart adds to the late
side, and must stay under 51 ps at ss, 55 ps at ss_cold and 72 ps at tt. The routed
logic puts 271.78 ps there at the slow Liberty corner (section 4.4).

4 Loop logic and model
======================

rhoquad_ctrl holds the register block, the start-up sequencer, the PI filter
with its first-order modulator, the fine decoder, the lock detector, the
edge-count readout, the divider release and the quadrature trim. Its
registers are given in doc/register_map.rst. It is lint-clean under
``verilator -Wall`` and synthesises in Yosys to 421 flip-flops with no latch.

One rule was added to the plan's sequence. After the band step and after the
trim step, the acquire step hands over to the tracking gains only when the
last 16 decisions hold no run longer than 4 and differ by at most 4, or after
1024 further cycles. Without it a reacquire that started 0.27 ns off handed
an unsettled integrator to the tracking gains, and cold starts at x12 and x16
locked after about 17 us in the model instead of 7.3 us. A warm start runs
exactly the length in its register.

The block models in model/ are real-number SystemVerilog wrapped around the
real rhoquad_ctrl. The DCO model integrates phase from its frequency and
gives the divider edges and the count directly, so a 10 us case runs in
seconds. Its parameters per corner are in model/params/, written by
model/fit_params.py from the tables that the tuning, fine and DCO benches write (tuning.csv, fine.csv and dco.csv of their standalone runs), with the restart latencies of section 3. Each generated file names the runs it was fitted from; ff was fitted last, from the standalone tuning run at ff made after the bench's solver change (section 2.2).

The logic bench (``benches/logic/logic.py``, the ``logic`` bench of sign-off)
runs 52 self-checking cases and the Icarus reset test. With the refitted
parameter sets it reports no failure and no unknown output after reset. With
the first-cut sets two cases failed, one_step_residual (the fine half range was
about the band residual) and supply_step (3.65 per volt of DC supply
sensitivity), which is what the second revision of the oscillator set out to
mend. With the reset gains of Kp 1/4 LSB and Ki 2^-6 and the parameter sets
refitted on the resized bias_ref, cold starts lock with the trim settled in
7.38 us at x12, 7.35 us at x14 and 7.75 us at x16 in the model at tt
(standalone ``make logic`` at commit f011689, no noise, the worst of the
three cases of each ratio), and the first div edge lands 0.24, -0.08 and
-0.31 ns from a reference edge. The fault band_search_margin, which
drops the two-count margin of the bias search, fails the cases
count_rounding_tt, count_rounding_ss, count_margin_tt and top_of_bias_step.

The third revision added a bias-settle step, acquire gains in registers and a
lock output qualified by the trim. The sequencer's output bias_settle is set
by reset and stays high through the bias step, whose length is the SETTLE
register (reset 125 cycles, 0.5 us), and through the bias half of the band
search. It falls one cycle after the medium half begins, five cycles before
the first medium count. A bias_settled flag (STATUS bit 8) is set at the end
of the bias step and cleared by reset, and a warm start with the flag clear
runs the bias step with its override codes before it acquires. The acquire
step takes its gains from GAIN[10:8] and GAIN[14:11] (reset Kp 4 LSB, Ki
2^-2) instead of fixed values. Lock reaches the pin and STATUS only in a
track step after the trim, after a warm start, or with the trim skipped.
bias_settle drives the dco's settle port, which drives no device yet
(section 2.5).

The logic bench now runs 46 cases and the reset test. Every case fails on a
lock edge between the start of a band step and the end of its trim. The
cases added are lock_after_trim (lock 77 cycles into the track step after
the trim), settle_sequence (bias_settle high for all 128 cycles of the bias
counts and low for all 640 of the medium counts), warm_short_reset (a
4-cycle reset and then a warm start, which ran the 125-cycle bias step with
bias_settle high and locked 1.091 us after the warm start), and
supply_step_ss, supply_step_ss_cold, temperature_ramp_ss and
temperature_ramp_ss_cold with those corners' parameter sets, each bounded to
6000 cycles. The temperature ramps leave the fine range, raise loss_of_lock
and relock (two band searches at ss, one at ss_cold). The 10 mV supply steps
stay inside it (fine code 34.4 at ss and 16.3 at ss_cold), so those cases
require lock to hold. With the earlier lock wiring restored in a scratch copy
the cases cold_x14_a, lock_after_trim and warm_restart fail.

The lock detector judges each 64-cycle count window of the track step, one
every 76 reference cycles with the count's clear and read. A window fails
when its early and late decisions differ by more than 56 or a run of equal
decisions has exceeded 80 since the window before. Lock rises at a passed
window whose count lies within two of its target. It falls on the eighth
failed window in a row, at once on a count more than two from its target (a
slip), and at once on a run of more than 200 equal decisions. The limits
come from the locked loop's own decisions under the DCO's noise (section
4.1.1). A loop that does not follow a frequency error of 0.1 % decides one
way on every edge, so its run clears lock 201 decisions after it begins.

Four cases of the logic bench run with the DCO's noise, a 65536-cycle
timing series that the bench synthesises from the jitter budget's L(f) at
ff_hot (the largest jitter a reference cycle of the five corners, 0.62 ps)
and adds, negated, to the reference edges, with 0.066 ps rms at the
detector. noisy_hold_x14 (tt set) and noisy_hold_x16_ff_hot hold lock for
2048 cycles after a cold start. slip_from_lock steps the ring 1/30 fast
from lock, and lock clears 91 cycles later and loss_of_lock is set after
168. frequency_error makes eight steps of 0.1 % of the ring's frequency, up
and back in turn, 0, 9, ... 63 cycles after a lock window's result, and
lock clears 200 to 204 cycles after each step and returns 3.9 to 7.2 us
after it cleared, with no slip, loss_of_lock or band search. long_run
forces 210 equal decisions, and lock clears 203 cycles into them and
returns 13.4 us after them (standalone ``make logic`` on commit 8aed240,
model). The unit
bench of rhoquad_ctrl's blocks holds lock through seven failed windows in a
row and clears it on the eighth, fails a window on a run of 81 and not on a
run of 80, and clears lock at once on a run of 201 and not on one of 200;
test_rtl.py plants each of the four limits one or two steps off, and one
failed window clearing lock, in a copy, and the unit bench fails on each.

4.1 Model bench
---------------

The model bench (``benches/model/model.py``, the ``model`` bench of sign-off
and ``make model``) takes its parameters fresh at each corner. It runs bias
codes 0, 1, 2, 4 and 8 and the held-out codes 6 and 15 one to a transient,
and steps the medium bits, the fine ends and the trim ends at the bias code
nearest 3.5 GHz, each fine line driven through 5 kohm. model/fit_blocks.py
fits a power law in leg units through the bias codes and the loads of the
other banks, and writes the parameter include into the run folder, so the
committed sets of model/params/ are not compiled. The restart latency and the
bbpd's flip are measured on the divider chain, and the quadrature detector
on ideal clocks, as described below. The slowest band of each bias run
(medium 31, fine 64) is held at trim 16, as the fit assumes. Until this
revision that segment ran at trim 0.

From the bias fit and the stepped run the bench takes the codes of 3.0, 3.5
and 4.0 GHz as the band search takes them: the lowest bias code whose band at
medium 0 and fine 32 passes the target by the search's margin of two counts,
then the medium code nearest the target at fine 32. At each of the three code
sets a 14 ns run holds the codes with 10 mV of 100 MHz ripple on vdd from
3 ns on, and its window from 2 to 3 ns gives the nominal frequency. A 3 ns
run of the same deck at vdd plus 10 mV gives the DC sensitivity, and two
more at 10 C either side give the temperature coefficient at the 3.5 GHz
codes. The decks are identical up to 3 ns apart from the supply or the
temperature, so the compared runs step alike. At tt and bias 6, medium 16,
fine 32 this shared nominal run read 0.2299 (df/f)/V at DC and 0.1247 at
100 MHz, where separate 4 ns static runs had read 0.2309 and 0.1247 (scratch
run on the ``signoff sim`` run of e84bba1, schematic). The jitter budget of
section 4.2 then measures the DCO's phase noise by source and the reference
path's jitter at the 3.5 GHz codes.

The model runs a quiet lock with 2 mV of ripple at 100 MHz at each ratio, the
DCO model taking that ratio's own 100 MHz sensitivity, and supply_jitter_pp_ps
is the largest of the three. Every other case runs with the budget's noise in
the loop. The DCO's noise enters as a seeded timing series of 65536
reference cycles, synthesised from the DCO's phase noise over 100 kHz to
125 MHz and added, negated, to the reference edges, so that the detector sees
the same phase error as with a noisy DCO. The DCO's own time error is then
the model's less that series. The reference path's noise is white at the
detector. Three noise runs (one a ratio) give rj_rms_ps, the rms of the
DCO's time error over 100 kHz to 125 MHz, and the rms phase error at the
detector. Each noise run also writes its lock windows, and the longest run
and widest balance of those after its settled lock are printed
(lock_window_run_max, lock_window_balance_max). Twenty-four cold starts
(three ratios, two series seeds, four start phases and release delays for
each) give lock_time_us, the worst of them. After each settled lock the
lock pin is watched for 500 cycles, and each start at x14 goes on to MODE
writes to x16 and then x12, each timed from the edge that takes the write
to the settled lock after the trim and watched for 500 cycles as well. The
falls of the pin over all the watches are lock_drops, which the project's
row lock_held holds at zero, and the worst MODE write is relock_time_us. A
jitter transfer at each ratio gives the bandwidth. The
reference phase is modulated at nine tones from 0.25 to 64 MHz, with half the
detector's rms phase error as amplitude from 4 MHz up and an amplitude
growing as 1/f below, and the -3 dB point is interpolated in log frequency.
The budget's sources are also shaped by the measured response (\|H\| for the
reference, \|1 - H\| for the DCO) as a cross-check and to name the largest
source.

The quadrature detector (spice/qec_detect.sp) is run alone on ideal clocks
at 3.5 GHz with 20 ps edges. Six copies hold Q late by -4, 0 and +4 degrees,
three with chop low and three with chop high, and each XOR output is averaged
over the third period. The XOR outputs load their RC averages, so an XOR
output's mean moves while its averages charge (about 10 ns). With the
averages starting from the operating point and chop turned in mid-run, the
slope read 7.13 to 7.39 mV a degree at tt and still rose with the settling
time. Each copy therefore starts with its averages at the ideal XOR means of
its own phase error and chop state, and every clock source starts in its
running state, because a source held low until its first edge moved the
skew by up to 0.19 degrees. The slope then read 8.04 to 8.11 mV a degree and
the offset 0.019 to 0.020 degrees for windows after 2 to 8 periods (scratch
runs at tt, schematic). The comparator's offset comes from copies that each
decide once on the quadrature bench's offset deck, first 2 mV apart and then
six across the bracket. Because the nominal comparator is symmetric, no copy
is given exactly zero input. Such a copy stayed balanced at ff and ran for
minutes in ever smaller steps.

Chop turns the slope over. The part of the XOR difference that chop does not
turn over, less the comparator's offset and divided by the slope, is the
detector's offset in degrees (qec_offset_deg), which the chopped trim
cancels. The part that turns over with the slope is a skew (qec_skew_deg),
which the trim cannot tell from a phase error. model/qec_model.sv adds both
to the case's own error and offset, and the model's trim step still comes
from the lags of the stepped run (qec_deg_per_lsb). The detector runs cost 4
to 6 CPU-seconds a corner.

The following table gives the bench under ``signoff sim signoff/rhoquad.toml
model --corner C`` at tt and ff at commit 47375d3 and at ss_cold at c06b7b2,
whose only difference is the comparator offset's grid (block runs and noise
schematic, figures model, every jitter figure an estimate). The other corners
were not run on this revision.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff
   * - lock_time_us (limit 10)
     - 8.31
     - 7.48
     - 7.84
   * - supply_jitter_pp_ps, worst ratio (limit 12)
     - 3.25
     - 3.35
     - 3.26
   * - supply jitter at x12, x14 and x16, ps pp
     - 2.53, 3.03, 3.25
     - 3.35, 2.92, 3.16
     - 3.16, 2.42, 3.26
   * - codes (bias, medium) of 3.0, 3.5 and 4.0 GHz, fine 32
     - 3, 11; 5, 7; 7, 3
     - 6, 3; 9, 1; 13, 4
     - 0, 15; 1, 5; 3, 9
   * - supply sensitivity at DC, (df/f)/V, x12, x14, x16
     - 0.238, 0.233, 0.228
     - 0.362, 0.355, 0.351
     - 0.224, 0.257, 0.251
   * - supply sensitivity at 100 MHz, (df/f)/V, x12, x14, x16
     - 0.122, 0.122, 0.123
     - 0.177, 0.179, 0.189
     - 0.112, 0.112, 0.114
   * - rj_rms_ps (limit 5, estimate)
     - 1.64
     - 1.52
     - 1.52
   * - bandwidth_mhz, largest ratio (limit 25, tt 2.5 to 10)
     - 7.89
     - 8.49
     - 10.79
   * - bandwidth, smallest ratio, MHz
     - 6.47
     - 7.12
     - 9.12
   * - detector phase error with noise, ps rms
     - 1.68
     - 1.56
     - 1.56
   * - budget through the measured response, ps (estimate)
     - 1.34
     - 1.26
     - 1.31
   * - quadrature detector slope, mV a degree
     - 8.07
     - 7.79
     - 8.39
   * - quadrature detector offset, degrees
     - -0.001
     - +0.016
     - +0.002
   * - quadrature detector skew, degrees
     - -0.120
     - -0.196
     - -0.046
   * - bbpd offset, ps (flip midpoint)
     - 0.38
     - 1.13
     - 0.15
   * - bias_settle_ns
     - 0.215
     - 0.216
     - 0.163
   * - largest held-out fit error, %
     - 0.73
     - 0.76
     - 0.87
   * - CPU-minutes (ngspice, with the jitter budget)
     - 7.77
     - 7.78
     - 10.50
   * - CPU-minutes (Icarus)
     - 0.88
     - 0.88
     - 0.89

Every model row is met at the three corners. The largest supply jitter
comes from the 4.0 GHz codes at tt and ff and from the 3.0 GHz codes at
ss_cold. The three sensitivities at a corner differ by at most 7 %, so the
spread of the three figures (up to 0.43 ps at ss_cold) comes from the loop
locked at each ratio and from the bang-bang model's scatter of 5 to 10 % for
negligible changes of its inputs. At ss, runs of the bench before and after
source stepping went first (schematic block runs, model figures, fitted
parameters moved in the fifth digit) read 10.52 and 9.97 MHz, and 3.56 and
3.23 ps of supply jitter. At ff a run that stalls repeats at a 2 ps step, so
a repeated ripple run no longer steps alike with a supply run that did not
stall. That was the case for the x12 DC figure at ff. The lock times of
the table came from the lock detector's earlier limits, under which failed
lock windows spread the cold starts of one ratio by up to 0.92 us (section
4.1.1 gives the present figures).

The reset gains were first chosen with the first bias_ref's noise in the model
(section 7): at Kp 1/4 LSB that loop could not follow the DCO's wander from
0.1 to 1 MHz (4.7 ps rms at the detector, a 3 MHz bandwidth and 20 us cold
starts at tt), and at 1 LSB the bandwidth was 38 MHz, so GAIN reset to Kp 1/2
LSB. The resized bias_ref halved the detector's rms input error, and GAIN now
resets to Kp 1/4 LSB with Ki 2^-6 (section 2.5). With the first core the power
law left 7.5 % error on held-out codes at ss_cold.

Among its block runs the model bench steps the bias code from 8 to 4 at
medium 0 and fine 32 with settle held high, as the band search's first trials
have it, on the dco deck (3 ns before and 6 ns after the step, 41 to 69
CPU-seconds), and the DCO model follows a bias change with the first-order
time constant fitted to it (bias_settle_ns, measure/ring_settling.py). On
the resized core of section 2.5 it was 0.215 ns at tt, 0.359 ns at ss,
0.216 ns at ss_cold, 0.163 ns at ff and 0.159 ns at ff_hot (model bench
under ``signoff sim`` at the new reset gains, schematic), and 0.247 ns at
tt with the switches open (an earlier standalone run). The committed corner
sets carry 0.381 ns. Cold starts at x12 and x16 write
MODE two cycles after release; that write first cut the bias step short, and
now leaves a running bias step alone, so lock_time_us counts the whole
125-cycle step from reset released.

Under sign-off the bench runs one ngspice process at a time, the jitter
budget's runs included, and logs the CPU time of each group of runs. The
following table gives those groups in CPU-minutes for the runs above and for
the same command at tt on commit e84bba1, before the runs at three output
frequencies, the detector run and the cuts below (schematic, one bench on an
otherwise shared machine).

.. list-table::
   :header-rows: 1

   * - group of runs
     - tt, e84bba1
     - tt
     - ss_cold
     - ff
   * - bias runs (7)
     - 1.15
     - 1.18
     - 1.16
     - 2.14
   * - bias step
     - 0.28
     - 0.28
     - 0.27
     - 0.50
   * - bbpd in the loop's context (2)
     - 1.21
     - 1.25
     - 1.32
     - 1.23
   * - divider chain (3)
     - 0.94
     - 0.53
     - 0.52
     - 0.55
   * - quadrature detector (3)
     -
     - 0.07
     - 0.08
     - 0.10
   * - stepped run
     - 0.70
     - 0.68
     - 0.72
     - 0.96
   * - supply and temperature (4 before, 8 now)
     - 0.94
     - 1.80
     - 1.73
     - 2.86
   * - jitter budget kick transient
     - 2.80
     - 1.81
     - 1.83
     - 1.99
   * - jitter budget noise runs (34)
     - 0.15
     - 0.16
     - 0.16
     - 0.16
   * - total (``cpu_minutes``)
     - 8.19
     - 7.77
     - 7.78
     - 10.50

Two cuts were measured before they were taken. The kick transient holds 16
kicks in place of 32 (section 4.2), which saved 65 of 173 CPU-seconds at
tt. The divider chain runs at a 2 ps step in place of 1 ps, which took the
x12 run at tt from 18.5 to 10.2 CPU-seconds and moved its restart latency
bounds by 0.4 ps at most. The supply and temperature runs share one deck form
(above), which saved the separate nominal run and shortened the supply and
temperature runs from 4 to 3 ns. Together they pay for the runs at 3.0 and
4.0 GHz and the detector run, and the bench at tt costs 5 % less than
before. At ff every deck form stalls once at a 3 ps step and repeats at 2 ps,
which accounts for most of the 2.7 CPU-minutes by which ff exceeds tt. In the
CI run of d725972 the bench cost 18.7 to 22.0 CPU-minutes, 2.4 times its
cost in the runs above, so these cuts alone do not bring it to the plan's
15 CPU-minutes under sign-off.

The model-row fault fine_varactor_fins (tests/faults) enters the fine cell's
switched varactor Non with 105 fins in place of 53. On a patched copy of the
tree before the divider step cut, ``signoff sim signoff/rhoquad.toml model
--corner tt`` fitted a fine step of 0.0636 % a cell against 0.0324 % without
the patch, and read bandwidth_mhz 33.6 MHz (26.3 MHz at the smallest ratio)
against 7.89 MHz at 47375d3, so bandwidth_nominal and bandwidth_max both
fail (schematic block runs, model figures). The patch also slowed every
band by about 4 % (bias 6 at medium 0 read 3.771 in place of 3.929 GHz).
The run cost 8.26 CPU-minutes of ngspice.

4.1.1 Lock under the DCO's noise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the reset tracking gains (Kp 1/4 LSB, Ki 2^-6) the proportional path
moves the phase by about 0.3 ps a reference cycle, while the DCO's noise
walks it by 0.5 to 0.6 ps a cycle, most of it from bias_ref at offsets
below 1 MHz. A locked loop therefore makes long runs of equal decisions and
windows whose early and late counts lie far apart, with its count exactly
on target. The lock detector's limits are set from those decisions.

``make lock-spread CORNER=C`` (benches/model/spread.py) takes the fitted
parameter set and the jitter budget of a model bench run at the corner and
runs no ngspice. On four noise series (seeds 11 to 14, which no bench uses)
it runs a 65536-cycle noise run at each ratio and 40 cold starts a ratio,
each watched for 500 cycles after its settled lock, the x14 starts with MODE
writes to x16 and x12 as in the model bench, and on eight more (seeds 41 to
48) a locked run of 2^20 cycles at x12 each, and it counts the lock windows
judged while the lock pin was high. ``--held-only`` runs the locked runs
alone and ``--noise-db`` raises the DCO's noise in every run
(``SPREAD_FLAGS`` in the Makefile). The following table gives that run on
commit 3bac623, before the locked runs existed, with the detector of that
commit, from the model bench runs of ``signoff sim signoff/rhoquad.toml
model`` on commit 4d8ce45 at five corners (schematic block runs and noise,
model figures, every noise figure an estimate, 4.5 to 6.7 CPU-minutes a
corner).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ss_cold
     - ff
     - ff_hot
   * - windows judged with lock high
     - 11 580
     - 11 580
     - 11 580
     - 11 580
     - 11 580
   * - longest run (limit 80)
     - 56
     - 52
     - 53
     - 55
     - 58
   * - windows with a run over 48, over 56
     - 15, 0
     - 7, 0
     - 3, 0
     - 14, 0
     - 28, 3
   * - widest early-late balance (limit 56)
     - 48
     - 38
     - 40
     - 48
     - 50
   * - windows with a balance over 40, over 48
     - 6, 0
     - 0, 0
     - 0, 0
     - 5, 0
     - 11, 1
   * - cold starts, reset release to lock, us
     - 6.74 to 7.41
     - 6.74 to 7.42
     - 6.74 to 7.61
     - 6.79 to 7.53
     - 6.81 to 8.34
   * - MODE writes to x16 and x12, write to lock, us
     - 6.26 to 6.91
     - 6.28 to 6.93
     - 6.27 to 6.92
     - 6.28 to 7.04
     - 6.29 to 6.60
   * - falls of the lock pin in the watches
     - 0
     - 0
     - 0
     - 0
     - 0

Over the five corners, 600 cold starts and 400 MODE writes, no window
judged with lock high failed and the lock pin never fell. Runs that short
judge about 12 000 windows a corner, too few to show how often a locked
loop fails one, while a locked loop judges 3.3 million windows a second.
Locked runs of 2^20 reference cycles after a settled cold start show it:
the model's held case counts every fall of the lock pin, and its window
table holds every window. At ff_hot, eight such runs at x12 on seeds 41 to
48 (``make lock-spread SPREAD_FLAGS=--held-only`` on commit 1fc2a61, from
a model bench run at ff_hot on the same day) judged 110 376 windows, of
which 9 failed, each alone, and the lock pin never fell; runs reached 94 and
balances 64. A failed window comes when the DCO's slow wander outruns the
integrator, and the windows after it pass. After the trim the lock pin
does not act on the loop, so the rule of eight windows sees the same
decisions. The ratio x12 has the widest tails: in two locked runs at ff_hot
on seeds 41 and 42 at each ratio, runs of more than 40 equal decisions
numbered 356 at x12 against 176 at x14 and 213 at x16, and windows with a
balance over 40 numbered 47 against 24 and 27 (the held case with detector
seeds 341 and 342, its decisions written out with +decisions and counted). The following table gives the
four locked runs a corner of the model bench's lock_kept row (seeds 31 to
34, ``signoff sim`` on commit 21bbf91, model).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ss_cold
     - ff
     - ff_hot
   * - windows judged after the settled lock
     - 55 188
     - 55 188
     - 55 188
     - 55 188
     - 55 188
   * - failed windows (each alone)
     - 0
     - 0
     - 0
     - 1
     - 1
   * - longest run of equal decisions (window fails over 80)
     - 64
     - 57
     - 57
     - 78
     - 76
   * - widest early-late balance (window fails over 56)
     - 54
     - 52
     - 44
     - 60
     - 64
   * - falls of the lock pin (lock_kept, at most 0)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - lock_time_us, worst of the bench's 24 cold starts
     - 7.42
     - 7.11
     - 7.76
     - 6.94
     - 8.04
   * - Icarus CPU-minutes of the bench, five corners side by side
     - 11.2
     - 10.9
     - 11.3
     - 11.2
     - 10.7

The failed windows are counted from the runs' window tables, and the other
figures are the bench's. Every run held its count on target, with no slip
and no loss_of_lock.

Lock therefore falls on the eighth failed window in a row, on a slip at
once, and at once on a run of more than 200 equal decisions, which bounds
the time to clear lock on a frequency error that the loop does not follow.
The margin was taken with the DCO's noise raised in the same locked runs at
ff_hot (seeds 41 to 44, ``--noise-db``, model). 3 dB higher, 456 of 55 188
windows failed, in stretches of one (288 times), two (65), three (11) and
five (1), and runs reached 144 (commit 1fc2a61, whose rule of four windows
fell once at the stretch of five); with the rule of eight the four runs kept
lock (the same runs on commit 21bbf91, 9.0 CPU-minutes). 6 dB higher, 6 655
windows failed, in stretches of up to 15 (29 of eight or more, counted from
the runs' window tables), and runs reached 266, so the loop at the reset
tracking gains no longer holds its phase there and the pin falls: 308 times
in those runs on commit 1fc2a61 under the rule of four. Under the earlier
rule, which cleared lock on one failed window or one run over 80, the four
runs of lock_kept at ff_hot dropped lock once (section 7).

The model bench's own cases under ``signoff sim`` on commit 4d8ce45 gave the
following lock figures (24 cold starts and 16 MODE writes a corner, model).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ss_cold
     - ff
     - ff_hot
   * - lock_time_us, worst (limit 10)
     - 7.42
     - 7.11
     - 7.76
     - 6.94
     - 8.04
   * - quickest cold start, us
     - 6.74
     - 6.74
     - 6.74
     - 6.80
     - 6.81
   * - relock_time_us, worst, and quickest
     - 6.62, 6.27
     - 6.90, 6.29
     - 6.92, 6.27
     - 6.46, 6.29
     - 7.06, 6.30
   * - lock_drops (lock_held, at most 0)
     - 0
     - 0
     - 0
     - 0
     - 0

The same runs moved figures that depend on where a case stands in its
noise series when it locks, since lock now comes one or more windows
earlier: bandwidth_mhz read 8.87 MHz at tt (8.06 in the CI run of 5ec2d27)
and 13.26 MHz at ff (12.71), rj_rms_ps 1.43 to 1.62 ps and
supply_jitter_pp_ps 3.14 to 3.38 ps.

Each cold start reads its noise series one sample a reference edge, from
model/noise_series.sv. Loading the whole 65536-sample series up front had
cost a cold start at tt 2.86 G instructions against 1.70 G now (callgrind,
identical noise and transfer tables), so the bench's Icarus runs, with 24
starts, 16 MODE writes and 500-cycle watches in place of 12 starts, took
1.77 CPU-minutes at tt against 2.27 before (standalone, same machine).

4.2 Random jitter estimate
--------------------------

model/jitter_budget.py (``make jitter``) estimates random jitter, and every
figure it gives is an estimate. ngspice has no periodic noise analysis, so the
impulse sensitivity function comes from 16 charge kicks of 2 fC on p0 and two
of 20 fC on vring in one transient of about 112 cycles at 200 steps a cycle,
each shift fitted from the crossings of the eight ring nodes 1.5 cycles
either side of the kick. The kicks are placed in cycles of the output
frequency that the codes were chosen for, and a ring more than 5 % from it
fails the run. Device noise comes from .noise (default solver) at 16 phases of
one settled cycle, with the ring nodes and vring held by sources. The white
part of each source is weighted by the cycle average of the squared
sensitivity and the flicker part by the squared cycle average of the
sensitivity times the noise amplitude. The reference path's jitter comes from
.noise of refrx and bbpd. Inside the model bench (section 4.1) the budget runs
at the 3.5 GHz codes that the bench's own block runs chose, and the model's
loop does the shaping. ``make jitter`` finds the codes of 3.0, 3.5 and
4.0 GHz at the corner from the bias runs and the stepped run of the model
bench, runs the budget at each, and shapes each with the jitter transfer of
the model bench at the same ratio where ``make model`` has run at that
corner, or else with a first-order 5 MHz stand-in.

The kick transient held 32 kicks until this revision. At tt (bias 6,
medium 16, fine 32, schematic) 16 kicks took the kick run from 173 to 109
CPU-seconds and moved the phase noise at 1 MHz from -85.02 to -85.03 dBc/Hz,
the DCO's jitter a reference cycle from 0.584 to 0.584 ps and the budget
through a first-order 5 MHz loop from 2.112 to 2.109 ps. The cycle average of
the sensitivity moved from -96.0 to -89.8 fs/fC and its rms from 175.2 to
173.6 fs/fC, and the doubled kick's linearity check read -1.7 % in place of
-0.5 %.

With the first filter of bias_ref (1 Mohm with 0.5 pF, a pole near 0.3 MHz)
the estimate through a first-order 5 MHz stand-in was 19.9 to 39.5 ps at five
corners, almost all of it the thermal noise of the two filter resistors
(about 7.5 nA/rtHz into vring at 100 kHz at tt). Below its pole an RC passes
4kTR, and above it 4kTR (fp/f)^2, that is 1/(R C^2 f^2). A loop with an
integral path follows the DCO's wander well below its bandwidth, so the noise
that counts lies between the filter's pole and the loop's bandwidth, and it
falls with R C^2. The following table gives the scratch runs at tt that chose
the filter: the jitter budget's DCO noise at bias 8, medium 28, fine 32 with
each filter, then the model (parameters of the CI run of eb43d01) locked with
that noise at the reset gains of the time (Kp 1/4 LSB, Ki 2^-6) and at
Kp 1/2 LSB. All are schematic and estimates, and all ran on the first
14 kohm core of bias_ref, before the resizing of section 2.5.

.. list-table::
   :header-rows: 1

   * - filter
     - L at 1 MHz, dBc/Hz
     - rj, stand-in 5 MHz, ps
     - model rj, Kp 1/4, ps
     - model rj, Kp 1/2, ps
   * - 1 Mohm, 0.5 pF (first cut)
     - -58.4
     - 31.2
     -
     -
   * - 10 kohm, 0.5 pF
     - -65.4
     - 17.7
     -
     -
   * - 100 kohm, 0.5 pF
     - -58.0
     - 29.0
     -
     -
   * - 4 Mohm, 0.5 pF
     - -64.0
     - 23.1
     -
     -
   * - 1 Mohm, 2 pF
     - -69.7
     - 11.9
     -
     -
   * - 0.5 Mohm, 4 pF
     - -72.5
     - 8.7
     -
     -
   * - 1 Mohm, 4 pF
     - -75.1
     - 6.7
     -
     - 5.9, 11.3 us cold starts
   * - 2 Mohm, 4 pF
     - -77.4
     - 5.1
     -
     -
   * - 4 Mohm, 4 pF
     - -79.3
     - 4.0
     - 6.0, 20 us cold starts
     -
   * - 4 Mohm, 8 pF (in the tree)
     - -81.6
     - 2.9
     - 4.8, 20 us cold starts
     - 2.6

With the filter left out (1 ohm) the bias wandered by 0.15 V on vring in the
kick transient and no sensitivity could be fitted. With 10 kohm the
reference's own devices came through instead (0.8 nA/rtHz into vring from
Nvt, the source and diode mirrors and the proportional branch). The tree
holds 4 Mohm with 8 pF. Its time constant of 32 us at tt (46 us at ss) is
shorted by the settle switches through reset, the bias-settle step and the
bias half of the band search (section 2.5). The phase noise by source,
shaped by the loop at x14, is doc/plots/phase_noise_tt.png,
phase_noise_ss_cold.png and phase_noise_ff_hot.png (the ``make jitter`` runs
below). The doubled
kicks that check linearity missed by -33 % at ss_cold and -17 % at ff_hot
with the first filter, because they land on the steep edge of the
sensitivity, where the 32 samples of that
revision interpolated poorly.

The following table gives ``make jitter`` at five corners (commit c06b7b2,
``make jitter CORNER=C``, schematic, every figure an estimate). At tt,
ss_cold and ff the noise is shaped by the jitter transfer of a ``signoff
sim`` run of the model bench at the same corner and ratio (tt on the tree
before the 16-kick cut, ss_cold at c06b7b2, ff at 47375d3). ss and ff_hot had no such run, so their
figures use the first-order 5 MHz stand-in, which is slower than the model's
loop at every corner run and gives the larger figure. Every figure meets the 5 ps limit
and the 3.5 ps stretch goal. The code search (five bias runs and one stepped
run) cost 1.5 to 1.7 CPU-minutes and the budget about 2 CPU-minutes a ratio,
except the 4.0 GHz kick runs, which stalled under KLU and the default solver
at every corner and ended under the tight charge tolerance, so that ratio
cost 3.2 to 3.4 CPU-minutes (8.8 to 10.1 CPU-minutes a corner in all, the
most at ff, where the code search also stalled).

.. list-table::
   :header-rows: 1

   * - corner and ratio
     - codes (bias, medium, fine)
     - carrier, GHz
     - L at 1 MHz, dBc/Hz
     - DCO jitter a reference cycle, ps
     - bias_ref in loop, ps
     - rj_rms_ps
   * - tt x12
     - 3, 11, 32
     - 3.008
     - -86.0
     - 0.620
     - 0.75
     - 1.35
   * - tt x14
     - 5, 7, 32
     - 3.511
     - -84.9
     - 0.597
     - 0.74
     - 1.35
   * - tt x16
     - 7, 3, 32
     - 4.007
     - -84.1
     - 0.519
     - 0.70
     - 1.20
   * - ss_cold x12
     - 6, 3, 32
     - 3.001
     - -87.1
     - 0.591
     - 0.71
     - 1.29
   * - ss_cold x14
     - 9, 1, 32
     - 3.515
     - -86.0
     - 0.557
     - 0.68
     - 1.26
   * - ss_cold x16
     - 13, 4, 32
     - 3.983
     - -85.6
     - 0.473
     - 0.66
     - 1.14
   * - ff x12
     - 0, 15, 32
     - 3.004
     - -84.0
     - 0.586
     - 0.84
     - 1.27
   * - ff x14
     - 1, 5, 32
     - 3.513
     - -82.7
     - 0.599
     - 0.75
     - 1.22
   * - ff x16
     - 3, 9, 32
     - 4.021
     - -81.8
     - 0.556
     - 0.74
     - 1.21
   * - ss x12 (stand-in loop)
     - 7, 7, 32
     - 3.016
     - -87.6
     - 0.611
     - 1.25
     - 1.75
   * - ss x14 (stand-in loop)
     - 10, 4, 32
     - 3.494
     - -87.2
     - 0.506
     - 1.19
     - 1.60
   * - ss x16 (stand-in loop)
     - 14, 4, 32
     - 3.977
     - -86.5
     - 0.456
     - 1.14
     - 1.52
   * - ff_hot x12 (stand-in loop)
     - 0, 18, 32
     - 3.007
     - -85.3
     - 0.638
     - 2.13
     - 2.41
   * - ff_hot x14 (stand-in loop)
     - 1, 7, 32
     - 3.506
     - -84.2
     - 0.603
     - 2.07
     - 2.35
   * - ff_hot x16 (stand-in loop)
     - 3, 9, 32
     - 4.018
     - -83.0
     - 0.604
     - 2.03
     - 2.34

The 3.0 GHz codes give the largest figure at every corner, 0.001 to 0.15 ps
above the 3.5 GHz codes at which the sign-off figure is taken (the most at
ss), and the 4.0 GHz codes the smallest. No figure misses. An earlier ``make jitter`` at ff_hot placed the kicks in
cycles of 3.5 GHz at every ratio, so at 3.0 GHz they did not walk the cycle
evenly and the sensitivity's rms read 246 in place of 277 fs/fC. Placing them
in cycles of each output frequency, with the 5 % check, came from that run.

4.3 Start-up and divide-ratio switching
---------------------------------------

After rst_n rises, the logic releases its own reset through two ref_clk
flip-flops and starts a cold sequence by itself, so the reset ratio (MODE 1,
x14) needs no register write. Another ratio can be written to MODE from the
third ref_clk edge after the release to the end of the bias step, and such a
write only sets the ratio of the band search to come. The bias step holds
bias 8 with the settle switches closed for the 125 cycles of the SETTLE
register (0.5 us). The band search takes 878 cycles (3.51 us), of
which 178 go to the bias half with 32-cycle counts and bias_settle high, and
700 to the medium half with 128-cycle counts. The acquire step restarts and
aligns the divider and pulls the fine loop in at the acquire gains for 262
cycles, and the track step detects the first lock, which is not reported.
The quadrature trim takes 192 cycles (0.77 us) for its two chopped passes.
A second acquire and track step follow, and lock is asserted on the pin and
in STATUS at the end of a fresh 64-cycle window. At tt without noise the
cold start takes 6.74 us at x14 from the release of rst_n, 6.77 us at x12
and 6.89 us at x16.

The ratio is switched by a write to MODE (0 for x12, 1 for x14, 2 for x16).
div_sel follows on the ref_clk edge that takes the write, and on the next
edge the sequencer drops lock and restarts from the band search, with
bias_settle high again through its bias half. The bias and medium codes are
searched afresh and the trim runs again. Without noise the relock takes
6.26 us to x12, 6.23 us to x14 and 6.34 to 6.36 us to x16 at tt, and with
the DCO's noise it moves with the noise (section 4.1.1).
loss_of_lock is not set by a ratio switch. The clock outputs are not gated
while lock is low, and they run at the trial frequencies of the band search,
3.47 to 4.29 GHz in the x14 to x16 run below. The PHY must therefore hold off
its clock users from the MODE write until lock is asserted again.

The following table gives the events of a cold start at x14 and of a switch
from x14 to x16 in the model at tt, with the RTL of rhoquad_ctrl. Times of
the start-up are counted from the release of rst_n, and times of the switch
from the ref_clk edge that takes the MODE write. The edge columns count the
ref_clk rising edges since that origin. The run is ``make timing`` at commit
13099db (model, the recorded parameter set model/params/tt.svh, no noise, a
quadrature error of 2.3 degrees before the trim). It took 4.0 CPU-seconds.

.. list-table::
   :header-rows: 1

   * - event
     - start-up (us)
     - edge
     - switch (us)
     - edge
     - codes (start-up, switch)
   * - reset released
     - 0.000
     - 0
     -
     -
     -
   * - MODE write, x14 to x16
     -
     -
     - 0.000
     - 0
     -
   * - lock deasserted
     -
     -
     - 0.004
     - 1
     -
   * - bias step begins
     - 0.015
     - 4
     -
     -
     -
   * - band search begins
     - 0.514
     - 129
     - 0.004
     - 1
     -
   * - medium half begins, bias_settle low
     - 1.226
     - 307
     - 0.716
     - 179
     -
   * - band found, acquire begins
     - 4.027
     - 1007
     - 3.516
     - 879
     - bias 5 medium 7, bias 7 medium 3
   * - track begins
     - 5.075
     - 1269
     - 4.564
     - 1141
     -
   * - first lock, trim begins
     - 5.386
     - 1347
     - 4.876
     - 1219
     - fine 37.53, fine 35.50
   * - trim done, acquire begins
     - 6.155
     - 1539
     - 5.644
     - 1411
     - trim 20, trim 20
   * - track begins
     - 6.434
     - 1609
     - 6.048
     - 1512
     -
   * - lock asserted
     - 6.742
     - 1686
     - 6.356
     - 1589
     - -134 ppm, -166 ppm

The ppm figures are the DCO's frequency error on the edge where lock is
asserted. The cold starts at x12 and x16 and the other five switches come
from ``python3 benches/timing/timing.py --start A --switch B --dir DIR`` at
the same commit, one run for each pair (model, same parameter set). The
relock times of two switches to x12 or to x14 agree to the nanosecond, those
to x16 within 12 ns, and the band search found bias 3 medium 11 for x12, bias 5 medium 7 for x14 and
bias 7 medium 3 for x16.

These lock times are from a run without noise on the recorded parameter set,
so they differ from the lock_time_us row of the model bench, which is the
worst of 24 cold starts with the DCO's noise on the parameters fitted in
that run.

.. figure:: plots/startup_timing.png

   Cold start at x14, model at tt with the RTL (``make timing``, commit
   13099db)

.. figure:: plots/ratio_switch.png

   MODE write from x14 to x16 and relock, model at tt with the RTL (``make
   timing``, commit 13099db)

4.4 Layout flow of the logic
----------------------------

rhoquad_ctrl is placed and routed by the stock OpenROAD-flow-scripts in
``$FLOW_HOME`` on the asap7 platform. ``flow/config.mk`` and
``flow/constraint.sdc`` set the flow up. ``flow/flow.py`` copies the CTRL_RTL
sources and the flow files into a run folder (``build/flow``, or
``$SIGNOFF_DIR`` under sign-off), runs the flow to its finish with four
OpenROAD threads (``NUM_CORES=4``) and then times the routed design in a
separate single-threaded OpenROAD session (``flow/report.tcl``). The flow is
the last bench run that sign-off starts, and the flow_repair_skipped fault
reruns it after the spec check, so it runs while the other runs drain and
cores fall idle. On four threads the pin access and the detailed router
gave a routed DEF identical to that of one thread and the same figures
(setup 0.2843 ns, hold 0.0150 ns, restart delay 269.12 ps, 0.6359 mW), the
router took 2.9 minutes of wall time against 9.6, and the flow 7.1 minutes
against 15.3 for 16.9 CPU-minutes against 15.3 (standalone runs of the tree
of ec1bc39 side by side, schematic logic, routed). The sign-off bench ``flow`` runs it once, with
no transistor corner, and ``make flow`` runs it standalone.

Synthesis reads the sources with slang, which takes the escaped ``medium``
port, and maps them at the slow Liberty corner (``CORNER = WC``). The logic
uses the kit's low-threshold cells, like the rest of the IP. Placement, the
clock tree and global routing repair timing against the slow and fast Liberty
sets together (``CORNERS = slow fast``), with hold repaired to 20 ps because
the repair before routing only estimates the parasitics. The core is placed at
40 % utilization and a density of 0.60.

The following table gives the Liberty sets of the kit that the flow and the
timing use.

.. list-table::
   :header-rows: 1

   * - corner
     - Liberty
     - supply
     - temperature
     - used for
   * - slow
     - SS, LVT, NLDM
     - 0.63 V
     - 100 C
     - synthesis, repair, setup and hold
   * - fast
     - FF, LVT, NLDM
     - 0.77 V
     - 0 C
     - repair, setup and hold
   * - typical
     - TT, LVT, NLDM
     - 0.70 V
     - 25 C
     - power

Constraints
~~~~~~~~~~~

The SDC is in ps and fF. ref_clk is 250 MHz (4000 ps) with 20 ps of
uncertainty, and every delay is derated by 5 % (``set_timing_derate -early
0.95 -late 1.05``) on clock and data paths alike. Every data input is driven
by a BUFx2 cell, and every output carries 4 fF. The following table gives the
port budgets.

.. list-table::
   :header-rows: 1

   * - ports
     - reference
     - max, ps
     - min, ps
     - captured on
   * - pd_early, qec_out
     - ref_clk rise
     - 1000
     - 20
     - falling edge (pd_capture)
   * - count[11:0]
     - ref_clk rise
     - 1000
     - 20
     - falling edge (edge_count)
   * - rst_n, reg_write, reg_addr, reg_wdata
     - ref_clk rise
     - 800
     - 20
     - rising edge
   * - every output
     - ref_clk rise
     - 800
     - 0
     - the next rising edge outside

The detector and the quadrature comparator decide after ref_clk rises and are
valid 1 ns later, and the logic samples them half a cycle after the rise. The
counter bits change just after ref_clk rises and are sampled on every falling
edge, but edge_count takes the sample only after count_enable has been low
for four cycles, so a four-cycle multicycle path would be valid. The plain
half-cycle budget of the decisions is kept instead, because it is met and is
the tighter of the two. Reset and the register port come from registers of
the PHY on ref_clk, and the codes and status are taken on the next rising
edge, so each output leaves a fifth of the period to its wire and receiver.
The SDC holds no exception.

Timing and power of the routed design
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``flow/report.tcl`` reads the routed database (``6_final.odb``), the
parasitics that OpenRCX extracted from it (``6_final.spef``), the three
Liberty sets and the project's SDC, propagates the clock and turns on
recovery and removal checks. It takes the worst setup and hold slack over
every path group at the slow and at the fast corner, and flow.py prints the
worse of the two. It also counts every register data pin and output that has
no setup or no hold path at either corner (pins driven by tie cells excepted),
and the script fails if one is found. The router's violations are those left
by the last iteration of the detailed router.

The following table gives the figures of ``signoff sim signoff/rhoquad.toml
flow`` on commit cb1565e (routed, with extracted parasitics). ``make flow``
on the same commit gave the same figures.

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - fast
     - typical
     - limit
   * - worst setup slack, ns
     - 0.1073
     - 1.0118
     -
     - at least 0
   * - worst hold slack, ns
     - 0.0535
     - 0.0181
     -
     - at least 0
   * - route_violations
     - 0
     -
     -
     - 0
   * - restart_delay_ps
     - 271.78
     -
     -
     - below 51 (analog)
   * - power_mw
     -
     -
     - 0.3963
     -

The bench prints setup_slack_ns = 0.1073, hold_slack_ns = 0.0181 and
route_violations = 0, so the rows logic_setup_slack, logic_hold_slack and
logic_route are met. check_antennas found no violation on the routed wires.
The synthesized netlist holds 3447 instances with 415 flip-flops (441 um2),
and the routed block is 37.2 um square with 506 um2 of cells (46 %). The
flow added 417 tie cells for the set pins of the flip-flops, 140 port buffers
and 383 hold buffers, and the clock tree has 26 buffers, three on every
path, with 55 ps of setup skew. The detailed router needed four iterations (920, 108, 79
and 0 violations).

The worst setup path runs from the falling-edge capture of pd_early through
the PI filter, the modulator and the fine decoder into a fine_en register on
the next rising edge. It has half a cycle, and its 1.85 ns from clock pin to
data pin at the slow corner leave 107 ps. The worst hold path, at the fast
corner, has 18 ps against the 20 ps that the repair aimed for.

The restart delay is the latest arrival at div_restart of a path launched by
ref_clk's falling edge, less that edge's time, at the slow corner with the
late derate. It is made of the clock tree (136 ps to the clock pin of
restart_fall, its own clock inverter included), the flip-flop's clock to
output (63 ps), the release select (39 ps) and the output buffer with its
wire (34 ps).
The clock to output of one flip-flop at the slow corner exceeds the 51 ps that
the divider restart's 0.5 ns landing needs, so the flow cannot meet it, and
div_restart keeps the common output budget. The figure stands on the pending
list.

Power is that of the routed design at the typical Liberty set with the
extracted parasitics. pd_early, qec_out and the count bits toggle with an
activity of 0.5 a ref_clk cycle (the decisions of a locked bang-bang
detector), reset and the register port are held, and OpenSTA propagates
these activities through the logic. Of the 0.3963 mW, 0.104 mW is the clock
tree and 0.004 mW leakage.

The run took 14.02 CPU-minutes on one core, of which the detailed router took
10.0 and global routing with its repair 1.4, and ``make flow`` took 15.10
beside another flow run. The bench's time-out is 40 minutes. A scratch run at
55 % utilization with hold repaired to 10 ps inserted 212 hold buffers instead
of 383 but took 13.92 CPU-minutes and left 7.8 ps of hold slack, so the
configuration above was kept. The budget of the flow bench is 10 CPU-minutes,
so its cost stands on the pending list.

The figures above are those of commit cb1565e. With the lock detector of
commit 21bbf91 (an 8-bit run counter and a 3-bit count of failed windows in
a row), ``make flow`` gave setup slack 0.101 ns (slow) and 1.008 ns (fast),
hold slack 0.055 ns (slow) and 0.018 ns (fast), no router violation, a
restart delay of 271.29 ps and 0.552 mW at the typical corner, from a
synthesised netlist of 3377 cells with 421 flip-flops on a die 37.0 um
square (routed, extracted, 14.9 CPU-minutes beside the model runs). The
vectorless power read 0.396 mW on cb1565e, 0.636 mW on commit 4d8ce45 and
0.385 mW on commit 1fc2a61, with 3447, 3383 and 3350 cells; the cause of
that spread is not traced.

Layout fault
~~~~~~~~~~~~

The fault flow_repair_skipped (``tests/faults/flow_repair_skipped.patch``)
sets ``SKIP_CTS_REPAIR_TIMING`` and ``SKIP_INCREMENTAL_REPAIR`` in
``flow/config.mk``, which ORFS offers to shorten early runs. No hold buffer is
then inserted after the clock tree is built, while the SDC and the timing
stay as they are. The patch was applied with ``git apply`` to an export of
commit cb1565e and ``python3 flow/flow.py`` was run there once. It gave
setup_slack_ns = 0.0655, hold_slack_ns = -0.1315 (slow corner, -0.0769 at the
fast one) and route_violations = 0 in 13.06 CPU-minutes, so logic_hold_slack
fails. The fault was not run through ``signoff run``, because ``--only``
takes groups of checks and not a bench, and the whole faults group reruns
every fault.

A scratch copy of the tree at commit 140a130 with 0.272 ns added to every
restart latency of the tt, ss and ss_cold parameter sets stands for that
delay in the model. The logic bench then still locked every cold start
(7.68 us at x12, 7.05 us at x14 and 7.35 us at x16 at tt, no noise), and
its own landing check failed the three x12 cases only, with the first div
edge 0.510 ns from a reference edge against 0.5 ns. The timing bench locked
in 7.07 us and relocked to x16 in 6.23 us. The delay therefore costs the
landing bound at x12 and not the lock, in the model. The analog side is
where it can be absorbed, in div678's restart latency or a release retimed
by the reference, and that is not built.

5 Closed loop
=============

5.1 Runs
--------

The loop bench (``benches/loop/loop.py``, the ``loop`` bench of sign-off and
``make loop``) runs at each corner with its ratio (14 at tt, 16 at ss and
ss_cold, 12 at ff and ff_hot). It makes four kinds of run, each on the
corner's header and netlist from sign-off.

1. Oscillator trials find the locked codes on the dco with its buffers. Each
   bias code runs in its own 5 ns transient from the operating point in a
   binary search, and the medium and fine codes are stepped inside one
   transient. Every trial is measured on ring node p1 at vring/2.
2. The level run holds the locked codes on the whole rhoquad level with the
   logic in reset and measures the frequency on p1 over 14 ns. Its error
   against the target, in fine steps, is ``preset_error_lsb``, and the fine
   preset of the next runs is corrected by it.
3. The whole-loop run is the whole rhoquad level on transistors with
   rhoquad_ctrl co-simulated from the RTL in warm start, without a divider
   restart, from the corrected fine preset and 10 ps off. It writes GAIN
   0x3131, Kp 1/4 LSB and Ki 2^-6 in both the acquire and the track step
   (the register's reset tracking gains), and SETTLE to one cycle, and the logic's
   bias_settle drives the level's settle port from the first loop edge. The
   run ends 21 cycles after the logic's decision first reverses, and
   ``hold_error_ps`` is taken over the 20 cycles after the measured zero
   crossing. A run that never crosses fails. Before it starts, the bench
   estimates its cost from a noise-free cycle model of the PI filter and the
   level run's CPU-seconds per nanosecond, and above 25 CPU-minutes the
   substitute serves.
4. The specification's two-run substitute (also ``make loop-substitute``)
   runs at the same gains. Its settling run closes the loop with the
   oscillator and the dividers as behavioural models fitted to the trials
   and the receiver, the detector and rhoquad_ctrl on transistors and RTL.
   It ends 21 cycles after its decision first reverses (at most 64 cycles),
   and gives ``hold_error_ps`` over the 20 cycles after its own zero
   crossing. Its transistor step run is the whole level from the same start,
   ended four cycles after the decision reverses (at most 44 cycles, with at
   least three cycles after the measured crossing), and gives
   ``count_errors``, ``sign_errors`` and ``settle_mismatch_pct``. Each figure names its run in the bench's output.
5. The model's step case starts from reset with the transistor run's codes,
   fine preset, gains and first phase error, and takes its parameters only
   from the loop bench's own runs: the fine step from the trials, the
   divider's high time from the level run, and the detector's offset from
   one detector run. The transistor run's phase error is measured about the
   flip of its own detector's decisions, because a loop settles there and
   not at zero (0.84 to 1.06 ps at tt, 1.75 ps at ss_cold, 0.52 ps at ff),
   and the model's about its offset parameter. Both correction times are
   taken at the interpolated crossing, and ``settle_mismatch_pct`` is their
   difference over the transistor time.
6. At tt power is also taken on the whole level held at the 4.0 GHz codes
   for 6 ns, measured over 2 to 6 ns, and ``power_mw`` is the larger of that
   and the lock run. Every 4 ns window from 2 to 10 ns read 10.397 to
   10.400 mW at tt.

The oscillator trials try bias 15 only when the search ends there, and the
medium codes at 0, 8, 16, 24 and 31 and then beside the interpolated code;
both tt runs before and after that cut found the same codes (bias 5,
medium 7, fine 38.18).

At the earlier reset gains (Kp 1/2 LSB) a whole-loop run from 10 ps at tt
needed 43 cycles (the decision reversed at cycle 21) and 31.8 CPU-minutes at
a 3 ps step, against 25 (standalone, schematic). At 4 and 5 ps the closed
level stalled within 6 ns, and at 3 ps it costs 10.1 CPU-seconds per
nanosecond against 13.7 at 2 ps. At Kp 1/4 LSB the cycle model crosses a
10 ps step at 21.5 to 21.9 cycles and the transistor step runs crossed at
23.5 to 26.4, so a whole-loop run needs 43 cycles or more (about 29
CPU-minutes at tt) and the substitute serves at every corner
(loop-whole-budget in signoff/pending). The level run takes the frequency at
11 to 13 ns, after the ring has slowed with a time constant near 3 ns.

The following table gives the loop bench's runs at Kp 1/4 LSB and Ki 2^-6
on the resized bias_ref (schematic, one process, standalone except the
``signoff sim`` run; hold error from the substitute's model settling run,
power at ss_cold and ff from the step run alone).

.. list-table::
   :header-rows: 1

   * - item
     - tt
     - tt, ``signoff sim``
     - ss_cold
     - ff (2 ps)
   * - preset_error_lsb
     - 0.097
     - 0.097
     - 0.094
     - 0.101
   * - hold_error_ps
     - 3.18
     - 3.18
     - 2.82
     - 2.50
   * - count and sign errors
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - zero crossing, cycle (model)
     - 25.47 (22.76)
     - 25.47
     - 26.38 (26.30)
     - 23.50 (22.86)
   * - settle_mismatch_pct
     - 10.65
     - 10.65
     - 0.31
     - 2.71
   * - power_mw
     - 10.40
     - 10.40
     - 9.18
     - 11.77
   * - step run, settling run cycles
     - 31, 48
     - 31, 48
     - 32, 50
     - 29, 46
   * - CPU-minutes (step run)
     - 32.0 (20.1)
     - 36.8 (22.5)
     - 33.2 (22.5)
     - 44.6 (29.0)

Before the settling run was cut to end after its held window, ``hold_error_ps``
at tt was 1.62 ps over the last 20 of 200 cycles (37.6 CPU-minutes in all).
Over the 20 cycles after the crossing it reads 3.18 ps, because the
integrator still overshoots there. At ss_cold the step run's first error was
14.3 ps against the 10 ps placed, because refrx's delay differs between the
level run and the step run, which start from different reference phases;
the check allows 5 to 20 ps and the model takes the measured error. At ff
every trial stalls at 3 ps (section 1.2), so the level and step runs go at
2 ps.

Every fine control line of the loop decks is driven through 5 kohm, the
decoder latch's output resistance that the fine and model benches also use.

The reference of every loop deck is a smooth source through 50 ohm, 0.4 V
peak to peak with 32 ps edges, in place of a PULSE source. The whole level
had stalled at a 2 ps step exactly at the start of a reference rise at ss,
ss_cold and ff (18.6 to 19.3 ns), and still did so with the band, trim and
divide lines held by DC sources; with a source that sets no breakpoints the
same deck ran through. The level run at tt gave the same frequency with either
source (3.50023 GHz).

5.2 Results
-----------

The following table gives the loop bench's results in the CI run of
section 1.3 (commit 84d2dcf, schematic, the model step model), at the reset tracking gains
of Kp 1/4 LSB and Ki 2^-6 in both steps. At every corner the lock figures
come from the specification's two-run substitute: the counts, the signs and
model_agreement from the transistor step run, the hold error from the
settling run.

.. list-table::
   :header-rows: 1

   * - item
     - tt (x14)
     - ss (x16)
     - ss_cold (x16)
     - ff (x12)
     - ff_hot (x12)
   * - preset_error_lsb (level run, limit 2)
     - 0.338
     - 0.326
     - 0.238
     - 0.107
     - 0.080
   * - hold_error_ps (settling run, limit 20)
     - 1.97
     - 2.89
     - 4.24
     - 3.20
     - 3.53
   * - count_errors, sign_errors (step run)
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - early and late decisions (step run)
     - 3, 27
     - 5, 29
     - 5, 29
     - 5, 26
     - 5, 26
   * - step run cycles
     - 30
     - 34
     - 34
     - 31
     - 31
   * - zero crossing, transistor step run, cycle
     - 24.91
     - 28.50
     - 27.97
     - 25.50
     - 25.50
   * - correction time, model step, cycles
     - 22.601
     - 25.769
     - 25.757
     - 22.252
     - 23.164
   * - settle_mismatch_pct (limit 20)
     - 9.28
     - 9.58
     - 7.93
     - 12.74
     - 9.16
   * - power_mw, analog supply
     - 10.45
     - 9.55
     - 9.21
     - 11.85
     - 12.26
   * - CPU of the bench, min
     - 16.4
     - 16.5
     - 30.0
     - 20.6
     - 15.4


No decision opposed an error above 2 ps, so lock_sign is met at every
corner. The earlier whole-loop runs at Kp 1 LSB and Ki 2^-3 (CI run of
9c2b425) held 3.46 to 5.91 ps and agreed with the model within 0.92 to
2.45 %, because an 8-cycle acquire at Kp 4 settles almost by construction;
at the reset gains the correction takes 24.9 to 28.5 cycles and the model
agrees within 7.93 to 12.74 % (CI run of 84d2dcf); section 6.1 gives how the
clock buffers' slicer moved that agreement.

In an earlier CI run the level run at ff failed at every rung of the step
ladder: its operating point under KLU held NaN at every node (ff, 0 C), while
at 25 C, at 0.70 V or with the default solver it converged. A run whose
operating point fails under KLU is repeated on KLU with nodesets from the
operating point of the same deck with a 1e10 shunt, and with the default
solver only if that fails too (section 1.2).

5.3 Detector zero
-----------------

In the CI run of commit 84dbed3, before the data nodes of bbpd had their gate
load, the transistor run's decision after a lag of 2.2 ps at ss, and after a
lag of 2.0 ps at ss_cold, was early, so lock_sign failed there by one cycle
each. Over the five corners the decisions flipped between lags of 0.5 and
3.9 ps, which put the detector's zero in the loop about 2 to 3 ps late. The bbpd bench centred the decision on the crossing
of div with div_b from matched drivers with 30 to 40 ps edges. The detector
bench (benches/detector, ``make detector``, outside CI) runs refrx, clkbuf,
div2, div678 and bbpd alone, with the reference through 50 ohm as in the loop
deck and the clock drifting 0.5 ps a reference cycle against it from 10 ps
ahead. With the inverters alone it put the decision's flip at a lag of 1.80
to 2.34 ps at tt (x14), 2.07 to 2.63 ps at ss and 1.25 to 1.79 ps at ff_hot
(x16 and x12), on div's own crossing; div_b fell 0.9 to 1.1 ps after div rose,
so the skew of div678's outputs explains less than a picosecond of it.

Three changes were tried in that bench (schematic, scratch copies of bbpd):

.. list-table::
   :header-rows: 1

   * - data delay
     - tt
     - ss
     - ss_cold
     - ff
     - ff_hot
   * - 2-fin inverters (before)
     - 1.80 to 2.34
     - 2.07 to 2.63
     -
     -
     - 1.25 to 1.79
   * - 1-fin inverters
     - 1.27 to 1.81
     - 0.95 to 1.48
     - 0.98 to 1.50
     - 0.84 to 1.40
     -
   * - 2-fin inverters, 2-fin gate load of each type (in the tree)
     - 0.21 to 0.73
     - 0.45 to 0.97
     - 0.45 to 0.98
     - -0.22 to 0.31
     - -0.20 to 0.32
   * - 2-fin inverters, 4-fin gate load of each type
     -
     - -1.07 to -0.57
     -
     -
     -

Each entry is the largest lag decided early to the smallest decided late, in
ps; the row in the tree was rerun with the committed bench at every corner
(6.3 to 7.2 CPU-minutes a corner). With that gate load the loop bench at ss
and ss_cold, run standalone, gave no sign error: errors 17.5 17.2 9.3 1.1
-7.4 -17.7 -11.8 -6.5 -1.1 4.5 ps with decisions 0000111110 at ss, and 17.9
17.1 10.9 2.4 -6.4 -17.1 -11.6 -5.4 -0.7 5.8 ps with 0000111110 at ss_cold
(transistor runs, schematic). The CI run of 381c6e4 gave the same errors
and decisions at ss and ss_cold.

The bbpd block deck (benches/bbpd.sp, matched kit inverters driving ref_clk,
div and div_b with 30 to 40 ps edges, not run in CI) still decides a 2 ps
lead early and a 2 ps lag late at tt, ss, ss_cold and ff with the gate load,
but at ff_hot it now decides the 2 ps lead late, as its drivers put the
detector's zero more than 2 ps earlier than refrx and div678 do. The zero is
set in the loop's context, and the block deck's miss at ff_hot is listed in
signoff/pending (bbpd-block-deck).

5.4 Power by block
------------------

The analog supply is split by block on the whole rhoquad level held at the
4.0 GHz codes, the same run from which the loop bench takes its power at tt.
``make power CORNER=...`` (``benches/power/power.py``) runs the loop bench's
oscillator trials at the corner and takes the codes as its power run does
(bias from the bias trials, medium from the medium trials' ratios, fine 32,
trim 16). It then copies dco.sp and rhoquad.sp into the run folder with a
zero-volt source in the supply pin of every block instance, and runs one
transient of the whole level with rhoquad_ctrl co-simulated and held in
reset, as in the loop bench's power run. Each block's power is averaged over
2 to 6 ns, one reference period, the window of that run. The bench fails when
the blocks' sum misses the supply source's total by more than 0.5 %, when a
block draws clearly negative power (below -0.05 % of the total), and when a
block instance on the supply has no source of its own. The sources are placed
in the run folder only, never in spice/.

The ring stages draw from vring, which the bias array sources from avdd, so
one source on the array's supply gives the ring core (array and stages
together). A first version also placed sources on vring between the array and
the stages. Its run at tt cost 6.53 CPU-minutes against 0.55 without them,
because the stages' switching currents then had to converge as well, and it
showed the array keeping -0.0005 mW of the 2.414 mW it passed to the ring
(commit 77632d5, schematic).

The following table gives the power by block at the five corners (commit
3f63feb, ``make power CORNER=<corner> BUILD=/work/runs/power/build``,
schematic, one ngspice process at a time, standalone, two corners side by side
except tt).

.. list-table::
   :header-rows: 1

   * - block, mW
     - instances
     - tt
     - ss
     - ss_cold
     - ff
     - ff_hot
   * - bias_ref
     - Xdco.Xref
     - 7.6451
     - 6.2703
     - 6.1135
     - 9.8985
     - 10.1447
   * - ring core
     - Xdco.Xbias and the four ring stages behind it
     - 2.4135
     - 2.9007
     - 2.7482
     - 2.2450
     - 2.2561
   * - trim dummies
     - Xdco.Xtrim_d1 to d4
     - 0.0000
     - 0.0000
     - 0.0000
     - 0.0000
     - 0.0000
   * - clock buffers, I Q IB QB
     - Xbuf_i, Xbuf_q, Xbuf_ib, Xbuf_qb
     - 0.2929
     - 0.2875
     - 0.2765
     - 0.3040
     - 0.3711
   * - clock buffer to the divider
     - Xbuf_dv
     - 0.0185
     - 0.0150
     - 0.0120
     - 0.0259
     - 0.0446
   * - dummy clock buffers
     - Xbuf_d1 to d3
     - 0.0548
     - 0.0466
     - 0.0374
     - 0.0773
     - 0.1322
   * - div2
     - Xdiv2
     - 0.0039
     - 0.0036
     - 0.0035
     - 0.0046
     - 0.0049
   * - div678
     - Xdiv
     - 0.0017
     - 0.0019
     - 0.0015
     - 0.0018
     - 0.0024
   * - edge_counter
     - Xcount
     - 0.0002
     - 0.0003
     - 0.0002
     - 0.0017
     - 0.0006
   * - refrx
     - Xrx
     - 0.0026
     - 0.0021
     - 0.0019
     - 0.0040
     - 0.0050
   * - bbpd
     - Xpd
     - 0.0003
     - 0.0003
     - 0.0003
     - 0.0003
     - 0.0004
   * - qec_detect
     - Xqec
     - 0.0164
     - 0.0152
     - 0.0124
     - 0.0195
     - 0.0226
   * - total, supply source
     - Vdd
     - 10.4499
     - 9.5437
     - 9.2072
     - 12.5826
     - 12.9844
   * - sum of the blocks against the total
     -
     - -4e-8 %
     - -6e-8 %
     - -6e-8 %
     - -6e-8 %
     - -5e-8 %
   * - codes held (bias, medium)
     -
     - 7, 0
     - 14, 3
     - 13, 3
     - 3, 8
     - 3, 8
   * - frequency on p1, GHz
     -
     - 4.0707
     - 3.9885
     - 3.9941
     - 4.0237
     - 4.0169
   * - maximum step
     -
     - 3 ps
     - 3 ps
     - 3 ps
     - 1 ps
     - 3 ps
   * - CPU-minutes, trials and power run
     -
     - 2.34, 0.55
     - 2.03, 0.55
     - 2.20, 0.65
     - 3.09, 2.17
     - 2.16, 0.75

bias_ref takes 66 to 78 % of the analog supply, because its reference cores
carry 128 times the current of the first cut to hold mismatch (section 2.5).
Its 7.65 mW at tt is the 10.9 mA that the DCO bench measured at 0.7 V. The
ring core takes 17 to 30 %, most at the slow corners, where the 4.0 GHz codes
switch on more legs. The eight clock buffers take 3.2 to 4.2 %, and the
dividers, the counter, both detectors and the receiver together at most
0.036 mW, far below the 0.5 mW for dividers and counter and the 1 mW for
logic and detector that the architecture's budget (Rhoquad architecture,
section 6) sets. At tt the split puts the DCO at 10.06 mW against its 5 mW
budget and the buffers at 0.37 mW against 1.5 mW.

The sum matches the total within 1e-7 % at every corner, since every current
of the supply source passes through one of the sources. The check therefore
catches a block left without a source, a source turned round or a block
missing from the table, not a modelling error. At ff the power run stalled
on the corner's first rung (2 ps maximum step) exactly at its stop time
(6.02 ns) and was repeated whole at 1 ps, which added 0.80 CPU-minutes.

At tt the total of 10.450 mW is the sign-off power row's 10.45 mW (at most
20 mW) of the CI run of 84d2dcf, whose circuits are those of this run, where
the row is the larger of the transistor step run and the power run at the
4.0 GHz codes. The loop bench's own power deck at the same codes, run from a
copy of the tt run folder with the levels of spice/ and without the sources,
read 10.4498 mW (one ngspice process, 0.59 CPU-minutes, schematic), so the
sources move the total by under 0.001 %. At
ss and ss_cold, where the loop bench locks at 4.0 GHz as well, that CI run's
step runs read 9.55 and 9.21 mW against 9.544 and 9.207 mW here. At ff and
ff_hot its step runs lock at 3.0 GHz and read 11.85 and 12.26 mW, below the
12.58 and 12.98 mW at 4.0 GHz here. The sign-off row judges tt alone, and the
largest total at any corner (12.98 mW, ff_hot) is within the 20 mW limit. The
logic's power is not included, since rhoquad_ctrl is co-simulated from the
RTL and has no supply in these runs.

6 Clock quality
===============

The duty and quadrature benches (``make duty``, ``make quadrature``) give
every device of the simulated blocks a threshold offset drawn from a seeded
generator with a sigma of vt_sigma_1fin over the square root of its fin count
(measure/mismatch.py). Each instance gets its own copy of its subcircuit and
its own draws. In a short run at tt a one-fin nmos moved from 6.60 to 8.77 uA
at +25 mV, and a buffer run twice on one seed gave identical waveforms.

Mismatch in bias_ref moves the ring current, and at fixed codes one seed ran
at 4.30 GHz against 3.49 GHz for another (tt). Each seed therefore runs a 3 ns
frequency trial, and a seed more than 5 % from 3.5 GHz repeats it at its own
bias code (five of ten at tt, seven at ff). Each clkbuf input settles with a
time constant of 2.8 ns (tt, seed 1, 14 ns run), its xin rising 0.64 mV for
each mV its mean resistor current falls. Both benches read that decay over
the trial's last 1.5 ns, step xin to where it settles and restart from the
trial's node voltages, and duty is measured 0.5 ns later, with 0.010 to
0.029 % drift between its two windows. The following table gives the
standalone runs of the quadrature bench on the tree before the detector and
the clock buffers were resized (ten seeds, fine 32, near 3.5 GHz, schematic,
``quadrature.py --workers 1``). Duty on the present buffers is given in 6.1.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ss_cold
     - ff
     - ff_hot
   * - iq_error_deg after trim (limit 3)
     - 2.51
     - 3.41 (missed)
     - 4.49 (missed)
     - 2.49
     - 2.26
   * - I/Q error untrimmed, deg
     - 2.08
     - 2.09
     - 2.04
     - 2.10
     - 1.96
   * - chosen trim codes
     - 11 to 16
     - 11 to 16
     - 7 to 16
     - 10 to 18
     - 12 to 17
   * - comparator offset, largest, mV
     - 16.0
     - 16.0
     - 16.0
     - 16.0
     - 17.5
   * - quadrature bench CPU-minutes
     - 20.3
     - 18.9
     - 20.8
     - 29.3
     - 19.8

The quadrature rows of the table come from an earlier bench, which swept
trim codes 8 to 24 inside one transient and read each code 0.2 ns after its
step, with the 2-fin detector and the earlier clkbuf. At ss and ss_cold its
trim made the error worse than none, and started 40 ps later at tt one seed
moved from 2.93 to 1.21 deg. Section 6.2 gives the bench that replaced it.
Under ``signoff sim`` at tt the duty bench took 5.0 CPU-minutes.

Neither bench is in sign-off yet. The loop bench now repeats the model's
block runs, and the model bench runs the jitter budget, so CI is near its
90 minutes without them. Their rows stay in signoff/pending with these
figures.

6.1 Duty and the clock buffers
------------------------------

Each ring node drives its own clkbuf. The input stage is a 16 fF coupling
capacitor into an inverter slicer of 12 nmos and 14 pmos fins, self-biased
through 250 kOhm from its own output, so the slicer restores the node's swing
about its own trip point at every bias code and corner. A shape inverter
(6 and 14 fins) and a driver (16 and 24 fins) follow into 25 fF of spine.
The detector nulls the mean of the four edge errors, so a difference between
the I and Q duties leaves 1.8 degrees on the worst edge for each 1 % of
difference. The slicer's threshold offset sets most of that spread, and the
self-bias only halves it.

With a 6 and 7 fin slicer, 8 fF coupling and 500 kOhm the duty sigma was
0.15 to 0.42 % a phase at tt. Three times the slicer fins, with the coupling
and bias resistor scaled to keep 90 % of the node swing at xin and the same
settling, took it to 0.11 to 0.26 %. The mean duty then sat 0.5 to 1.1 % high
at tt, ss, ss_cold and ff, which the sine-driven block bench
(``benches/clkbuf.sp``) did not show, because the ring node's own waveform
moves it. A 14-fin shape
pmos in place of 10 fins moved it 0.4 to 0.7 % lower at those corners. The
following table gives the duty bench on these buffers (``python3
benches/duty/duty.py --corner C --workers 1``, standalone, tree of be4942a,
ten seeds, trim 16, fine 32, near 3.5 GHz, schematic). Every seed ran on the
table's bias code at every corner.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ss_cold
     - ff
     - ff_hot
   * - duty_min_pct (limit 47)
     - 49.51
     - 49.41
     - 49.81
     - 49.54
     - 48.87
   * - duty_max_pct (limit 53)
     - 50.67
     - 50.62
     - 51.05
     - 50.68
     - 49.93
   * - mean duty over seeds and phases, %
     - 50.09
     - 50.01
     - 50.45
     - 50.11
     - 49.39
   * - duty sigma of clk_i, %
     - 0.253
     - 0.286
     - 0.277
     - 0.247
     - 0.252
   * - duty sigma of clk_q, %
     - 0.259
     - 0.295
     - 0.293
     - 0.248
     - 0.241
   * - duty sigma of clk_ib, %
     - 0.106
     - 0.168
     - 0.173
     - 0.096
     - 0.087
   * - duty sigma of clk_qb, %
     - 0.206
     - 0.234
     - 0.228
     - 0.195
     - 0.191
   * - largest I to Q duty difference, % (seed)
     - 0.58 (9)
     - 0.63 (2)
     - 0.63 (2)
     - 0.60 (3)
     - 0.59 (3)
   * - floor on the worst edge, deg
     - 1.04
     - 1.14
     - 1.13
     - 1.07
     - 1.06
   * - drift between the two windows, %
     - 0.028
     - 0.026
     - 0.058
     - 0.010
     - 0.016
   * - CPU-minutes
     - 2.52
     - 2.43
     - 2.57
     - 3.60
     - 2.39

At ff seed 2 stalled at a 3 ps step, and it and every later run took 2 ps
steps with half again as many time points, which costs the extra minute.

The larger slicer loads each ring node with 5.0 fF in place of 1.6 fF (block
bench at tt, from the input current at 3.5 GHz). A 5 ns scratch run of the
tuning bench's oscillator deck without mismatch (schematic) at the fastest
codes (bias 15, medium 0, fine 0) at ss_cold gave 4.4081 GHz with the old
buffers and 4.3797 GHz with these (0.64 % lower), and at the slowest codes
(bias 0, medium 31, fine 64) at ff_hot 2.7812 and 2.7536 GHz (0.99 % lower).
The same runs at ss gave 4.2527 and 4.2244 GHz (0.67 % lower) and at ff
2.7272 and 2.7001 GHz (0.99 % lower). The tuning bench at ss_cold (``python3
benches/tuning/tuning.py --corner ss_cold --processes 1``, standalone, tree
of be4942a, 11.8 CPU-minutes) gave fmin_ghz 1.584, fmax_ghz 4.313 (seed 4)
and band_overlap_pct 0.642, against 1.595, 4.341 and 0.645 in 2.2. At ss
(11.2 CPU-minutes) it gave 1.602, 4.176 (seed 4) and 0.628, against 1.613,
4.205 and 0.629, so the high margin is 4.41 % where 5.12 % was. On the block
bench each buffer draws 96.9 uA at tt against 81.4 uA before, and 127.0
against 87.0 uA at ff_hot, which adds about 0.09 mW to the eight buffers at
tt.

That slicer was not kept. In the CI run of ff7b751 the loop bench's
transistor step run at ff_hot corrected its 10 ps step in 30.4 reference
cycles against 23.5 for the model's step from the same start, so
settle_mismatch_pct read 22.67 % against the 20 % of model_agreement, and at
tt it rose from 10.65 to 15.77 %. The following table gives the loop bench at
ff_hot with four input stages (``python3 benches/loop/loop.py --corner
ff_hot --jobs 1``, standalone scratch copies of the tree, schematic, 8-fin
detector). The settling itself is met in every row; only the model's
agreement moves.

.. list-table::
   :header-rows: 1

   * - input stage (slicer fins, coupling, bias resistor)
     - transistor crossing, cycles
     - model crossing, cycles
     - settle_mismatch_pct
   * - 6 and 7, 8 fF, 500 kOhm, 10-fin shape pmos (first cut)
     - 26.45
     - 22.77
     - 13.91
   * - 18 and 21, 24 fF, 170 kOhm (CI run of ff7b751)
     - 30.41
     - 23.52
     - 22.67
   * - 18 and 21, 12 fF, 340 kOhm
     - 29.43
     - 22.71
     - 22.86
   * - 12 and 14, 16 fF, 250 kOhm (kept)
     - 25.50
     - 23.16
     - 9.16

The coupling capacitor does not set it, the slicer's size does. The cause is
not found. A level run held to 29 ns at ff_hot with the 18-fin slicer still
drifted by -0.12 LSB between its halves, and its preset error read -0.12 LSB
at 27 to 29 ns against -0.02 at 11 to 13 ns, so the ring is still settling
when the step run's loop starts at 9 ns; the first-cut buffers drifted by
-0.13 LSB over 6 to 13 ns as well. With 12 and 14 fins the quadrature bench
gave iq_error_deg 2.23 at ss and 2.43 at ss_cold (standalone, ``--workers
3``, schematic), against 1.91 and 2.04 with 18 and 21 fins.

The following table gives the duty bench on the kept buffers in the CI run of
84d2dcf (``signoff run``, one process a bench run, ten seeds, trim 16, fine
32, near 3.5 GHz, schematic).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ss_cold
     - ff
     - ff_hot
   * - duty_min_pct (limit 47)
     - 49.39
     - 49.29
     - 49.69
     - 49.44
     - 48.75
   * - duty_max_pct (limit 53)
     - 50.75
     - 50.68
     - 51.12
     - 50.78
     - 50.02
   * - duty sigma of clk_i, clk_q, clk_ib, clk_qb, %
     - 0.29 / 0.31 / 0.11 / 0.24
     - 0.32 / 0.34 / 0.16 / 0.27
     - 0.31 / 0.34 / 0.16 / 0.27
     - 0.29 / 0.30 / 0.12 / 0.23
     - 0.29 / 0.29 / 0.10 / 0.23
   * - largest I to Q duty difference, % (seed)
     - 0.68 (3)
     - 0.70 (9)
     - 0.69 (9)
     - 0.74 (3)
     - 0.71 (3)
   * - floor on the worst edge, deg
     - 1.23
     - 1.26
     - 1.24
     - 1.33
     - 1.28
   * - CPU-minutes
     - 2.6
     - 2.5
     - 2.6
     - 3.8
     - 2.6

In qec_detect every series pair of both XOR gates is split into two half-width
pairs with the inputs in opposite orders, so in each chop state an I-type
and a Q-type edge switch the same mix of rail-end and output-end devices.
The XOR devices are 4 fins a pair (8 a position) and the chop pass devices
8 fins. On the block bench (``python3 benches/sim.py benches/qec_detect.sp
--corner C``, standalone, commit 426eb5b) the XOR difference moves by
7.75 mV a degree at tt in both chop states (vdd/90 is 7.78) and by 6.96 at
ss_cold. A 3 fF load on xor_q alone moved the null by +0.64 and -0.67
degrees in the two chop states and by 0.02 in their mean, so the chop
cancels a skew between the two gates. The same load on i_sel and ib_sel
moved it by 3.76 degrees in both states, because a delay common to one input
type is a true phase error at the gate inputs, and no exchange of Q and QB
can remove it. Unloaded, the null sits 0.19 and 0.23 degrees from the phase
at the spines at tt (0.14 and 0.19 with a 1 ps step, 0.15 and 0.23 at
ss_cold), against 0.13 and 0.16 (0.08 and 0.12 with a 1 ps step) for the
earlier single-order gates, so that common offset does not come from the
stack order.

6.2 Quadrature trim
-------------------

The quadrature bench (``make quadrature``) runs the trim search of qec_trim
on transistors for ten mismatch seeds and then measures the code it chooses.
The detector sits on the four spines as in rhoquad, with its comparator
clock held low, so that its XORs and RC averages run while the comparator
stays in reset. Each seed goes through the following steps.

1. The 3 ns frequency trial of section 6 at trim code 16, repeated at the
   seed's own bias code where needed, with each clkbuf input stepped to
   where it settles.
2. Code 16 held for 1.0 ns with chop low and read. This run also gives the
   untrimmed edge errors and the duty of each phase.
3. The comparator offset, found on copies of the seed's detector that each
   decide once from their own input difference.
4. Two passes of successive approximation, the first with chop low and the
   second with chop high, five codes each. Each code the search visits is
   one run, restarted from the saved state at the end of the pass's last
   code (the second pass from step 2, with chop raised at its first step).
   The code is held for 1.0 ns after its register edge, and the XOR outputs
   are then averaged over four whole periods. The decision is their
   difference against the offset, and the next code follows from it.
5. The decisions replayed through rtl/qec_trim.sv in Icarus, which must
   visit the same codes in the same order and end on the same code, or the
   bench fails.
6. The chosen code, reached from the last code of the second pass with
   chop falling, held for 1.0 ns and measured over 3.3 periods on rising and
   falling edges of both pairs (I to Q and IB to QB).

Each restart starts the detector's RC averages where a line through the
codes read so far puts them, since the averages load the XOR outputs. With
the earlier 2-fin XORs and no preset, code 16 read 1.6 mV apart at 1.5 ns
and 1.2 mV apart at 3 ns when it was reached from code 8 and from code 24
(standalone run at tt, seed 2, one-period readings). With the 8-fin XORs an
error of 9 mV in the averages moved the reading by less than 0.2 mV
(standalone runs at tt, seed 2, four-period readings), so the first step away from code 16 leaves
them where code 16 left them. A chop edge kicked the averages by 1 to 10 mV
depending on the ring's phase at the edge, so the second pass reads code 16
in a run of its own. Over one period the XOR difference scattered by
0.18 mV rms with the start of the window, and over four by 0.04 mV
(tt, seed 2, a 3.2 ns hold).

Settling is checked on seeds 1 to 3 (``make quadrature-settling``,
schematic, standalone runs of the tree that holds a 1.0 ns hold, one process
each): code 16 is reached from code 8 and from code 24, each held as the
search holds it, and read at several times after the step. The following
table gives the largest difference between the two readings over the three
seeds. At 1.0 ns, where the search reads, it is 0.12 to 0.30 mV, within the
1 mV required, and it does not fall steadily after that: what is left is the
scatter of a four-period reading, not the coupling still settling. The
checks took 3.8 to 4.9 CPU-minutes a corner. An earlier check at tt (commit
98ca895) read 0.23 mV at 0.5 and 1.0 ns and 0.18 mV at 1.5 ns, where the
search then read, and a hold of 1.0 ns cuts each code run by a sixth (1216
against 1466 time points at ff).

.. list-table::
   :header-rows: 1

   * - time after the step, ns
     - 0.5
     - 1.0
     - 1.5
     - 2.0
     - 2.5
     - 3.0
   * - tt, mV
     - 0.12
     - 0.12
     - 0.16
     - 0.32
     - 0.11
     - 0.18
   * - ss_cold, mV
     - 0.20
     - 0.30
     - 0.14
     - 0.24
     - 0.22
     - 0.09
   * - ff, mV
     - 0.16
     - 0.14
     - 0.15
     - 0.09
     - 0.06
     - 0.05

With the 1.0 ns hold the bench gave iq_error_deg 1.96 at tt (seed 3), 2.23
at ss, 2.43 at ss_cold, 2.04 at ff and 2.09 at ff_hot (standalone, one
process each, five corners side by side, schematic), against 1.88, 2.23,
2.43, 2.03 and 2.08 with 1.5 ns in the CI run of 5ec2d27, and 2.03 at ff in
a standalone run of the same tree with 1.5 ns. The chosen code's edges do
not settle to better than about 0.1 deg either way: seed 3 at tt, its final
run held on to 4.6 ns, read a worst edge of 2.01, 1.96, 1.97, 2.05, 2.09
and 2.07 deg over 3.3 periods from 0.5, 1.0, 1.5, 2.0, 2.5 and 3.0 ns after
the step (scratch run).

The bench prints, at each corner, the XOR difference per degree of the mean
edge error (fitted over each pass's codes, and reported when it lies more
than 10 % from vdd/90), the XOR null (the mean edge error at which the two
passes' fits cross zero, averaged over the passes so that the comparator
drops out), each seed's offset, its untrimmed and trimmed edge errors, its
floor, the trim step and range, and the CPU it used. The floor is half the
spread of the four untrimmed edge errors, the least worst-edge error that
any trim code can leave, because the trim moves every edge alike. For one
pair it is 1.8 deg for each 1 % of I to Q duty difference.

The following table gives the bench at each corner (``python3
benches/quadrature/quadrature.py --corner C --workers 1``, schematic, ten
seeds, commit 98ca895, with the 8-fin qec_detect and the resized
clkbuf).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ss_cold
     - ff
     - ff_hot
   * - iq_error_deg after trim (limit 3), worst seed
     - 1.52 (seed 5)
     - 1.91 (seed 5)
     - 2.04 (seed 5)
     - 1.81 (seed 3)
     - 1.52 (seed 3)
   * - worst untrimmed edge error, deg
     - 1.57
     - 2.00
     - 1.92
     - 1.61
     - 1.53
   * - floor, worst seed, deg
     - 1.49 (seed 3)
     - 1.30 (seed 3)
     - 1.45 (seed 3)
     - 1.55 (seed 3)
     - 1.41 (seed 3)
   * - XOR slope, mV/deg, mean (range)
     - 7.82 (7.51 to 8.09)
     - 7.48 (7.29 to 7.73)
     - 7.53 (7.32 to 7.84)
     - 8.20 (7.92 to 8.35)
     - 8.25 (8.08 to 8.44)
   * - vdd/90, mV/deg
     - 7.78
     - 7.39
     - 7.39
     - 8.17
     - 8.17
   * - XOR null, largest, deg
     - 0.32
     - 0.36
     - 0.43
     - 0.28
     - 0.21
   * - comparator offset, largest, mV
     - 16.0
     - 16.0
     - 16.0
     - 16.0
     - 17.5
   * - trim step, deg/code
     - 0.267
     - 0.416
     - 0.369
     - 0.153
     - 0.215
   * - trim range, codes 0 to 31, deg
     - 8.3
     - 12.9
     - 11.4
     - 4.8
     - 6.7
   * - chosen codes
     - 13 to 17
     - 13 to 17
     - 12 to 17
     - 12 to 19
     - 13 to 18
   * - railed passes
     - 0
     - 0
     - 0
     - 2
     - 0
   * - CPU-minutes
     - 16.8
     - 15.0
     - 20.1
     - 22.2
     - 16.2

Every corner meets the 3 deg limit, and no XOR slope lies more than 10 %
from vdd/90. The floor, set by the duty differences of the resized clkbuf,
reaches 1.55 deg (seed 3 at ff), and the trimmed error exceeds a seed's floor
by at most 0.82 deg (seed 5 at ss_cold). That excess has three parts. The
detector nulls the mean of the four edge errors, which lies up to 0.44 deg
from their midrange, its XOR null still sits 0.10 to 0.18 deg on average
(at most 0.43 deg) beyond the mean, and one code moves the edges by 0.15 to
0.42 deg. Because the untrimmed error is already near the floor, the trim
lowers the worst edge of only four to six seeds in ten, and at ss_cold the
worst trimmed seed (2.04 deg) lies above the worst untrimmed one (1.92 deg).
At ff one code moves the edges by only 0.15 deg, so a 16 mV offset is 13
codes and two passes railed at code 0, where the mean with the rail was
kept. The comparator decides within 26 to 50 ps of clk at every corner.

The bench costs 15.0 to 22.2 CPU-minutes a corner against 12 planned. Each
seed visits ten codes, each a 2.8 ns run of about 7 CPU-seconds (9.8 at ff,
where every run after a stall at 0.24 to 0.50 ns in seed 1 takes a 2 ps
step), so the search alone takes 10.4 to 14.7 CPU-minutes. The comparator
offset runs took 0.9 to 2.2 CPU-minutes, but 4.7 at ss_cold, where seed 8's
pair ran at steps far below their 20 ps (3323 points and 236 CPU-seconds
against about 450 points and 5 CPU-seconds for each other seed). At ss_cold
two frequency trials also stalled at their start under KLU and ran with the
default solver at 2 ps (21 and 30 CPU-seconds against 9).

Started 40 ps later at ss (``make quadrature-later CORNER=ss``, which
compares with the run of the table, schematic, commit 98ca895,
14.6 CPU-minutes), every seed chose the same codes in both passes. The XOR
readings moved by up to 0.85 mV (0.11 deg), each seed's trimmed error by up
to 0.14 deg (seed 7), and iq_error_deg by 0.02 deg (1.91 to 1.89 deg), under
the 0.2 deg required. One code moves the edges by 0.15 to 0.42 deg, so that
margin holds only while no reading lies within about 1 mV of its seed's
offset.

The table above was run on the 18 and 21-fin slicer. The following table
gives the quadrature bench on the kept 12 and 14-fin slicer in the CI run of
84d2dcf (``signoff run``, one process a bench run, ten seeds, schematic).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ss_cold
     - ff
     - ff_hot
   * - iq_error_deg after trim (limit 3), worst seed
     - 1.88 (seed 5)
     - 2.23 (seed 5)
     - 2.43 (seed 5)
     - 2.03 (seed 3)
     - 2.08 (seed 3)
   * - worst untrimmed edge error, deg
     - 1.74
     - 2.02
     - 2.06
     - 1.86
     - 1.69
   * - floor from the I to Q duty difference, deg (seed)
     - 1.73 (3)
     - 1.55 (3)
     - 1.74 (3)
     - 1.85 (3)
     - 1.65 (3)
   * - XOR difference per degree, mV (vdd/90)
     - 7.87 (7.78)
     - 7.47 (7.39)
     - 7.52 (7.39)
     - 8.21 (8.17)
     - 8.22 (8.17)
   * - trim step, deg a code, and range, deg
     - 0.301, 9.3
     - 0.456, 14.1
     - 0.414, 12.8
     - 0.178, 5.5
     - 0.241, 7.5
   * - chosen codes
     - 13 to 17
     - 13 to 16
     - 12 to 16
     - 12 to 19
     - 13 to 17
   * - largest comparator offset, mV
     - 16.0
     - 16.0
     - 16.0
     - 16.0
     - 17.5
   * - railed passes
     - 0
     - 0
     - 0
     - 0
     - 0
   * - CPU-minutes
     - 17.2
     - 15.2
     - 20.2
     - 23.1
     - 16.9


7 Design failures
=================

Each failure below was met while the blocks were designed, with its cause and
the fix that is in the tree. The runs named are block benches in benches/ at
the corner given, or scratch copies of them where that is said. The first
group is from the first cut, the second from the second revision, and the
last rows from the rebuilt quadrature trim, duty and model benches.

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - block
     - failure and cause
     - fix
   * - every deck
     - Runs stopped with "timestep too small" at a clocked node once the
       maximum step was 2 ps or more (benches/edge_counter.sp, div678.sp and
       the rhoquad level at tt). The default charge tolerance of 1e-14 C lets
       steps through that leave one-fin device charges inconsistent.
     - ``chgtol=1e-18`` in every deck of the loop bench. The step then follows
       the truncation error, which sets the cost in section 1.
   * - every deck
     - ngspice reads a node past the 99th of an instance line as a parameter
       when the names match, so the dco's ``vdd`` port was left unconnected and
       the bias array unpowered (vring 15 uV).
     - The supply of the rhoquad level and of the benches is ``avdd``.
   * - every deck
     - A second definition of a subcircuit is ignored without a warning, so
       stand-in cells hid the real ones.
     - Stand-ins live only in scratch folders, never in spice/.
   * - bias_array
     - At bias code 12 the default solver left one leg gate above vdd in the
       operating point under the latched start, with a wrong frequency.
     - KLU for the DCO decks. In the second revision KLU stalled at the
       first time point at bias_ref's sense node, so the tuning, fine and
       DCO decks use the default solver first and retry with KLU.
   * - ring_stage, bias_array
     - Leg current moves 2.1 times between ss and ff, and ideal capacitors move
       20 % against it, so ff could not reach below 3.23 GHz.
     - First fixed by a gate load on every node and a base leg of 4.5 units.
       The second revision removed that load and moved to bias_ref with a
       base leg of 7 units (section 2).
   * - ring_stage
     - At ss the legs ran out of headroom at vring 0.51 V and the top band
       stopped at 3.9 GHz.
     - Main inverters 1.4 times larger, which brings vring to 0.46 V.
   * - medium_bank
     - The step from code 15 to 16 was 0.95 %, above 0.7 of the fine range.
     - LSB of 2.5 fF and a top bit of 39.5 fF, rescaled in the second
       revision (section 2).
   * - fine_cell
     - With a drain on vss the varactor was a live transistor and the step had
       the wrong sign (-0.017 %).
     - Source and drain both on the control line.
   * - fine_cell
     - The kit's devices show no accumulation charge (0.0226 fF a fin, flat),
       so a half meant to move from accumulation to depletion never moves.
     - Two inversion-mode nmos in antiphase, so the node sees their difference
       of 40 fins.
   * - fine_cell
     - Sized for a 200 fF node, the cell stepped only 0.0105 % on the real
       node of about 310 fF.
     - 41 fins on the moving half (0.0188 % at tt), resized in the second
       revision (section 2.4).
   * - trim_cell
     - A switch on the node side lost its gate drive at the top of the swing,
       and a 4-fin switch per 6 fF halved the rising-edge step and turned the
       falling edge the wrong way.
     - Bottom-plate switches of 16 fins per 6 fF.
   * - clkbuf
     - A bias resistor around all three inverters made the chain oscillate at
       full swing with the ring stopped, which would feed false edges to the
       divider.
     - The resistor wraps only the first inverter.
   * - clkbuf
     - The self-biased input halves only the first stage's offset, so 25 mV
       on the slicer moved the duty by 0.96 %.
     - A larger slicer (6 and 7 fins) with its ratio centred over corners.
   * - refrx
     - With 200 fF and 100 kohm the coupled node took 31 ns (tt) to 51 ns (ss)
       to settle from the trip point.
     - 50 fF of coupling, which leaves 35 mV of margin at ff.
   * - div2, edge_counter
     - The operating point failed with the clock stopped, because the state
       node had no defined level.
     - A restart hold device on the state node.
   * - div678
     - Divide-by-8 gave 7, by charge sharing onto the first latch when the
       mode input fell with the clock high.
     - The clocked pmos moved next to the latch node.
   * - div678
     - div and div_b were 8 ps apart, div_b having one more inverter.
     - An always-on transmission gate in the div path (skew under 1 ps).
   * - edge_counter
     - The next bit's clock taken from the slave node opened its master before
       the slave had closed, so the toggle ran round twice.
     - Both taken from a second inverter that also keeps the slave.
   * - edge_counter
     - TSPC bits lose 100 to 250 mV in the 16 ns read wait at ss and 100 C.
     - Static master-slave bits, 17 devices each.
   * - bbpd
     - The StrongARM sampled 11 ps late (18 ps at ss), because its tail node
       must discharge before the pair decides, so +2 ps read as early.
     - An inverter on each data input and an 8-fin tail (offset within
       0.65 ps at three corners).
   * - bbpd
     - In the loop the decision flipped 1.8 to 2.6 ps after the zero of phase
       error (detector bench at tt, ss and ff_hot), so one decision each at
       ss and ss_cold was early against a lag of 2.0 to 2.2 ps. The delay had
       been centred in the bbpd bench with matched drivers of 30 to 40 ps
       edges, not with refrx and div678 driving the detector.
     - Two-fin gate loads of each type on both delayed data nodes (flip -0.2
       to 1.0 ps at five corners; section 5.3).
   * - bbpd
     - At ss a decision near balance reversed 1.1 ns after the edge, as the
       moving input turned off the winning side.
     - An always-on bridge nmos between the pair drains holds the decision.
   * - loop logic
     - ngspice hung in the Icarus shim with one 71-bit d_cosim output, which
       carries at most 32 bits a port.
     - The co-simulated module has outputs of at most 32 bits.
   * - loop logic
     - The co-simulated outputs read zero cells until the logic's first edge,
       so the run started 6 ps away from its phase step.
     - The reset code of the loop logic was a parameter. rhoquad_ctrl's
       wrapper now sends each output exclusive-ORed with its preset (section
       5).
   * - loop bench
     - d_cosim given an absolute path to its module connected nothing and
       said so only in a warning, so the fine cells never moved and the
       settling run drifted 11 ps a cycle with no sign error.
     - The module is copied into each run folder and named there, and
       ``benches/sim.py`` voids a run that shows that warning.
   * - loop bench
     - d_cosim refused its outputs split into several bracketed vectors.
     - One output vector, which fills the module's ports in order.
   * - loop bench
     - An oscillator trial at ff stalled at a ring node even with
       ``chgtol=1e-18`` and a 5 ps step, and the settling run at ff stalled with
       the default tolerance and a 2 ps step.
     - The step ladder of section 1.2.
   * - Makefile
     - The build folder's own rule was named like the ``build`` target, so
       make dropped it as circular. ``yosys -q`` also hid the cell count that
       the check reads, and the co-simulation build script needs bash.
     - The folder is made inside the synthesis rule, the count goes to a file
       through ``tee -q``, and the script runs under bash.
   * - benches
     - In ngspice control blocks ``>`` and ``<`` redirect output, ``eq`` is an
       operator, and a node named ``and`` breaks ``wrdata``.
     - ``gt`` and ``lt`` in tests, and no node or measure named after an
       operator.
   * - bias_ref
     - With an 8-fin follower the sense node rose to vdd, so the reference
       current followed vdd.
     - A 16-fin threshold device, a 32-fin follower and a larger PMOS diode.
   * - bias_ref, bias_array
     - The mirrored current still rose 2.3 % per 40 mV of vdd, from the
       output resistance of the PMOS stacks.
     - Eight times the fins on the lower device of every stack (0.87 % per
       40 mV, legs 0.35 % per 10 mV).
   * - bias_ref
     - A reference whose current falls with temperature alone left the ring
       at -0.094 % per degree at tt.
     - A second part whose current rises with temperature, summed in the
       ratio that holds the leg current within 0.5 % from 0 to 100 C
       (-0.006 % per degree at tt, -0.044 % at ss).
   * - bias_ref, bias_array
     - The leg gates and vbias took 3 to 5 ns to settle after start, because
       1-fin pass switches and a weak diode drove about 1.4 pF of gate.
     - Pass switches of 8 fins a unit and four times the diode current
       (settled within 1 ns).
   * - bias_ref
     - A transient from the zero-current state stalls at the sense node,
       also with 20 fF added there.
     - Start-up is shown by an operating point started from that state
       (``benches/bias_ref.sp``). A transient start-up is listed as open.
   * - bias_array, ring_stage
     - With a flat reference current, ss at 100 C ran slower than ss_cold
       and the top band at ss_cold stayed at 4.007 GHz once the node load
       was gone.
     - Legs 8 % larger, reference current 8 % higher, base leg of 7 units
       (top band 4.32 GHz at ss_cold, 4.18 GHz at ss).
   * - medium_bank
     - With the node load gone the medium steps grew to 0.77 to 1.22 %.
     - Capacitors scaled by 0.615 and the LSB raised against its switch
       parasitics (0.43 to 0.91 % across corners).
   * - fine_cell
     - At 41 fins the step on the lighter node was 0.0179 % at tt and the
       drift margin after the worst residual was negative. A trial at 59 fins
       left 0.21 % of drift margin at ss_cold.
     - 76 fins (section 2.4).
   * - tuning, fine and loop benches
     - Bias codes stepped inside one transient read non-monotonic
       frequencies (bias 0 to 4 at tt: 2.48, 2.47, 2.38, 2.75 and
       2.29 GHz), because switching a leg's gate between vdd and vbias
       disturbs the leg gates, and at one code a 1 ns segment read 40 % slow.
     - Bias codes are run one to a transient from the operating point, and
       only medium and fine codes are stepped. With the settle switches
       closed a bias step settles within 1.05 ns (section 2.5).
   * - tuning and fine benches
     - Slow codes left fewer than three rising edges in a 1 ns window, and
       the tuning bench crashed after about 58 CPU-minutes.
     - Segment lengths adapt to the band ends measured at each bias code.
   * - fine bench
     - After a 3 ns warm-up the first step read 0.025 % against 0.018 % for
       the rest, because the ring was still slowing by 0.017 % from 2 to
       5 ns.
     - An 8 ns warm-up.
   * - fine_cv bench
     - Probes that shared one pair of control lines read a negative step at
       a 0.3 V swing.
     - A driver pair for every probe, as each cell has in the dco.
   * - div678
     - Divide-by-6 kept a 010 to 101 loop and divide-by-8 an eight-state
       loop that only restart cleared.
     - The first stage enables bit3 by the mode or stage2_b and bit4 by the
       mode or stage2. Every illegal state returns within 4, 5 and 5 cycles
       at the three ratios and five corners.
   * - dividers recovery bench
     - Holding the state nodes of ten dividers with ``.ic`` made the
       operating point fail at tt and ss_cold for divide-by-7, and a start
       with no operating point lost states by charge sharing.
     - The run starts with every node touching a state node set to its
       clk-low level, which matched the operating-point results.
   * - clkbuf in block decks
     - The operating point failed at ss_cold when the self-biased input
       started at the trip point (0.3325 V).
     - The divider decks start xin and slice at 0.4 vdd.
   * - benches/sim.py
     - A figure named ``*_error`` voided a good run, because the runner
       treats any line holding "error" as fatal.
     - The counter figures are named ``count_miss``, ``hold_change`` and
       ``rerun_change``.
   * - rhoquad_ctrl
     - ``medium`` is a reserved word of SystemVerilog, so Verilator, Icarus
       and slang rejected the port.
     - The top port is the escaped name ``\medium``, the submodules use
       ``medium_code``.
   * - rhoquad_ctrl
     - The FINE register put the integer code in bits 15 to 9 (read 120.15
       against a mean code of 19.52 in the logic bench).
     - Integer in bits 6 to 0, upper fraction above it.
   * - rhoquad_ctrl
     - A 64-cycle reacquire after the trim step started 0.27 ns off and
       handed an unsettled integrator to the tracking gains, so cold starts
       at x12 and x16 locked after about 17 us in the model.
     - After the band and trim steps the acquire step waits until the last
       16 decisions hold no run over 4 and differ by at most 4, for at most
       1024 further cycles (7.3 us at x12 and x16).
   * - rhoquad_ctrl, models
     - Icarus crashed on an automatic function with an initialised variable
       and a ``return`` inside a ``case``, compared string case items
       wrongly, returned 1 from ``$isunknown`` on a concatenation of known
       ports, and refused to force a variable driven by a port.
     - Plain assignments in functions, an if chain for the corner, each
       code checked on its own, and the model's code nets declared as
       wires.
   * - models
     - The slip monitor counted div edges between reference edges and
       flagged a locked loop whose div edge sat within picoseconds of the
       reference. The counter model took the reset's x-to-0 enable edge as
       the end of a window.
     - The monitor follows the divider phase against a count of reference
       edges. A window closes only after a rising edge of the enable.
   * - loop bench
     - The first transistor run started at -126 ps instead of +20 ps,
       because the level deck held its codes with sources while the loop
       deck drove them through d_cosim, whose outputs default to a 1 ns
       delay.
     - The level run is the transistor deck with the logic held in reset,
       and the d_cosim delay is 10 ps.
   * - loop bench
     - An 8-cycle warm-start acquire drove the integrator about 2 LSB off,
       and the tracking Ki took over 100 cycles to unwind it (31.2 ps hold
       error at tt).
     - A 32-cycle acquire (hold error 2.5 to 3.5 ps at five corners).
   * - loop bench
     - With rhoquad_ctrl driving every control, d_cosim's outputs read low
       at the operating point, so bias and medium were 0 and the dividers
       out of restart, and the operating point failed at ss and ff.
     - The wrapper sends each output exclusive-ORed with its preset, and
       the deck inverts the high ones back.
   * - loop bench
     - The operating point of the whole level still failed at ff and tt,
       with singular nodes at the counter's keeper and latch nodes.
     - ``rshunt=1e11`` on every node of the loop decks. A shunt of 1e9
       moved the ring frequency by up to 2 % in a DCO run, so the level
       run and the trials share the same shunt.
   * - loop bench
     - In a CI run the operating point of the whole level at ff (0 C)
       failed under KLU with NaN at every node, at every rung of the step
       ladder, so the bench stopped. At 25 C, at 0.70 V or with the default
       solver the same deck converged.
     - A run whose operating point fails under KLU is repeated with the
       default solver (the ff level run then took 3.1 CPU-minutes).
   * - loop bench
     - At ss_cold the bench took about twice the CPU of tt (35.8
       CPU-minutes in the CI run of 5ec2d27 against 17.1 to 24.0), because
       the operating point of its level and transistor step runs failed
       under KLU there too, and the default solver's fill-in doubled the
       cost of every time point.
     - The failed operating point is repeated on KLU with nodesets from a
       KLU operating point of the same deck with a 1e10 shunt (section
       1.2); the bench at ss_cold took 21.9 CPU-minutes against 40.3.
   * - CI
     - The clean-clone CI of f90b7ba did not end within the 120 minutes at
       which CI is stopped: its spec check alone took 6314 s on the machine
       that ran it, because the benches were already over the CI budget
       (439 CPU-minutes and 70.1 minutes in the CI of 5ec2d27).
     - The cuts of section 1.3: the loop bench's guided operating point,
       the quadrature bench's 1.0 ns hold and the flow on four threads. The
       CI of 5f7afc4 ended in 80.7 minutes and 539 CPU-minutes, still over
       the budget (ci-budget in signoff/pending).
   * - tuning bench
     - The bench took up to 102 CPU-minutes a corner. The default solver
       spent up to four times the CPU of KLU per iteration at bias codes 4 to
       7, and every code step was given 1.5 ns.
     - KLU at 3 and then 2 ps before the default solver, and segments
       of 0.3 ns plus 3.3 periods for one-code medium steps, ordered so that
       the fine bank flips once per bias code (section 2.2).
   * - tuning bench
     - In a CI run the run of bias codes 10 to 12 at ss and the same run at
       ss_cold stalled late under KLU and again under the default solver at
       3 ps, so each was repeated whole at 2 ps on the default solver.
     - One transient a bias code, longest first, so that no run holds a bias
       step and a stall repeats one code. The standalone run at ss then ran
       every code at 3 ps under KLU with no stall.
   * - loop bench
     - The whole level stalled at a 2 ps step exactly at the start of a
       reference rise at ss, ss_cold and ff, also with the band, trim and
       divide lines held by DC sources: a breakpoint of the PULSE reference.
     - A smooth reference source that sets no breakpoints (section 5.1).
   * - model bench
     - The ripple run ended one 100 MHz period after settling, so the DCO
       edges spanned less than a period and the tone fit refused them.
     - The run ends 1 ns after that period.
   * - model bench
     - Divider trials of 3.0 ns allowed a latency of 2.4 ns, and the latency
       at ss reached 2.49 ns at x12, so no div rise was found.
     - Trials of 3.5 ns.
   * - jitter budget
     - The one doubled kick that checks linearity landed where the
       sensitivity is near zero and read -44 % at tt.
     - Two doubled kicks half a cycle apart, the larger compared; it still
       misses at ss_cold and ff_hot (section 4.2).
   * - duty bench
     - A trim sweep made while the buffers' coupling settled (time constant
       near 2.7 ns) gave XOR averages that did not follow the phase.
     - Duty is measured from 9 ns and the quadrature sweep starts after
       8 ns.
   * - quadrature bench
     - The comparator offset runs stalled at chop_b on the clock edge under
       the default charge tolerance.
     - ``chgtol=1e-18`` in those runs.
   * - quadrature bench
     - In Icarus, $isunknown on an array element indexed by a concatenation
       returned 1 for a known bit, and the trim replay stopped.
     - The replay copies the bit first.
   * - model bench
     - In the warm-start step case the DCO's speed scale was applied before
       the warm start loaded its codes, which moved the phase by about
       200 ps a cycle.
     - The scale is applied once the acquire step is entered.
   * - jitter budget
     - Noise vectors of the bbpd load in the receiver's noise deck were
       refused as unmatched devices.
     - Vectors of devices not listed are passed over, and every listed
       device must be found.
   * - bias_ref
     - The jitter budget put 20 to 40 ps of random jitter on the thermal
       noise of the two 1 Mohm filter resistors with 0.5 pF, under a
       first-order 5 MHz stand-in for the loop (section 4.2). Through a
       loop with an integral path the noise that counts is the part above
       the filter's pole, which falls as 1/(R C^2 f^2). Removing the filter
       let the reference's own devices through (0.8 nA/rtHz into vring),
       and without it the bias wandered in the kick transient.
     - 4 Mohm with 8 pF (section 4.2, scratch runs of the jitter budget and
       the model at tt with 10 k, 100 k, 0.5 to 4 Mohm and 0.5 to 8 pF). The
       DC operating point and every code's frequency are unchanged.
   * - loop logic
     - With the DCO's noise in the model, the register's reset gains
       (Kp 1/4 LSB) left 4.7 ps rms at the detector, a 3 MHz bandwidth and
       20 us cold starts at tt, because the loop could not follow the DCO's
       wander from 0.1 to 1 MHz. Kp 1 LSB gave 38 MHz.
     - The GAIN register resets to Kp 1/2 LSB with Ki 2^-6 (section 4.1).
   * - loop bench
     - At ff the whole-loop run stalls at a 2 ps step at 33.4 ns, six cycles
       in, with the smooth reference; the cause is not found.
     - Not understood. With the fine lines driven through 5 kohm the ff run
       ran through in the CI run of 9c2b425 (section 5.2); the substitute
       still serves wherever a whole-loop run stalls.
   * - loop bench
     - The model's step against the whole-loop run differed by 23.5 % at tt:
       the loop decks drove the fine controls straight from ideal bridges, so
       the transistor fine step was 0.0407 % against the model's 0.029 %,
       fitted through the latch's 5 kohm as the fine bench drives it.
     - Every fine control of the loop decks is driven through 5 kohm. The
       whole-loop run then costs about 31 % more CPU.
   * - model bench
     - The step case restarted the warm start every cycle for eight cycles,
       because it waited on a status value it could not read while writing,
       and the DCO ran at the new codes with the old scale.
     - One register write, codes forced until the first loop edge, the scale
       set at the same moment and the reference placed by the predicted lag.
   * - model bench
     - The step case carried the sigma-delta residue of its own lock into the
       warm start, while the co-simulated logic starts with none, so the
       first fine code differed by one cell (5.1 % at ff).
     - The step case clears the residue at the warm start.
   * - model bench
     - A linear bandwidth loop, with the DCO's wander at the detector fed
       back as detector noise, did not settle: the noise grew from 0.7 to
       7.6 ps and the bandwidth fell from 23 to 2.7 MHz over five passes,
       since the wander from the bias filter falls faster than 1/f^2.
     - The DCO's noise enters the model as a seeded timing series, so the
       bang-bang loop meets it as it is (section 4.1).
   * - model bench
     - With that series on the reference, the transfer read the DCO's time
       error as the loop's output, which follows the series, and gave gains
       of 1.3 at 0.25 MHz and 0.1 at 1 MHz.
     - The transfer's output is the DCO's time error less the edge's series
       value.
   * - model bench
     - A 1/f^2 extension of the DCO's phase noise below 100 kHz put 2 ns rms
       of wander into the series, and no start locked within 20 us.
     - The series holds nothing below 100 kHz (jitter-noise-below-band in
       signoff/pending).
   * - duty bench
     - The 9 to 11 ns window sat about 0.3 % above the settled duty at
       ss_cold (seed 1: 51.004 against 50.671 %), because the clock buffers'
       input coupling had not settled.
     - Each buffer's input is stepped to where its decay over the trial's
       last 1.5 ns settles, and the run restarts from the trial's node
       voltages (0.010 to 0.029 % drift between windows).
   * - duty and quadrature benches
     - Stepping seed 4 from bias 6 to 9 on a restarted run stopped the ring
       for a cycle and left no clean decay to read.
     - A seed off the table's bias code reruns its trial from the operating
       point at its own code.
   * - duty and quadrature benches
     - At ss_cold seed 5's trial failed at its first time point under KLU
       and Gear, and the shared step ladder moved every later trial to the
       default solver (10.9 CPU-minutes).
     - A stall at a run's start moves only that run.
   * - qec_detect
     - The comparator's 32 mV offset at tt put seed 1 below the chop-high XOR
       difference for codes 0 to 16, so that pass ended at code 1.
     - Input pair 24 fins and latch devices 4 fins, offset 16 to 17.5 mV.
   * - quadrature bench
     - At ss and ss_cold the trim made the I/Q error worse (3.41 and 4.49 deg
       against 2.04 to 2.10 deg untrimmed): at ss_cold the chop-high XOR
       difference moves only 5 mV over codes 0 to 12, and at ss the XOR
       null sits about 4 codes from the phase null.
     - Not mended (iq_error, qec-detector-range and qec-xor-null in
       signoff/pending).
   * - bias_ref
     - bias_ref's mismatch moved the ring by -16 to +21 % at fixed codes,
       because the output sinks mirror 16-fin weak-inversion core devices at
       about 20 per volt (Nvt alone 12.3 % of leg current per sigma).
     - A core at 128 times current and fins meets +-5 % at 3 sigma
       (section 2.5). It draws 10.9 mA, and its lower noise raised the
       model's bandwidth at the earlier reset gains to 33.4 MHz, so GAIN now
       resets to Kp 1/4 LSB with Ki 2^-6.
   * - bias_ref
     - Settle switches across the filter resistors of the 14 kohm core made
       the threshold loop oscillate after a bias step (ring 2.36 to
       3.47 GHz, period about 30 ns, tt), because closed they put Cfilter on
       node set inside the loop.
     - Switches only on the resized core (109 ohm Rset), where a closed
       switch leaves the loop stable and a bias step settles in 1.05 ns.
   * - fine_cell
     - The step fell from 0.0407 % with ideal levels to 0.0289 % through the
       latch's 5 kohm, because the varactor channel carries the node swing
       into en_b. 80 fF of decoupling alone still gave 93 % of ideal, and
       30 fF with the sink read 3.3 % high.
     - An 8-fin sink gated by en and 60 fF on en_b, moving half resized to
       53 fins (section 2.4).
   * - tuning bench
     - A segment slower than its window fell back to the whole segment,
       settling included, and read bias 0 at ss_cold 6.5 % fast (2.106
       against 1.977 GHz); the seed deck's slowest codes read 1.607 against a
       settled 1.4875 GHz the same way.
     - The last three edges after the settle are read, and the seed deck's
       slow segment is 3.6 ns with a 2.1 ns window.
   * - rhoquad_ctrl
     - A MODE write two cycles after release cut the bias step short, so the
       band search of cold starts at x12 and x16 began on an unsettled bias.
     - A MODE write leaves a running bias step alone, and the band step after
       it takes the new mode.
   * - rhoquad_ctrl
     - The lock output pulsed for two cycles before the trim, and a warm
       start after a short reset skipped the bias step.
     - Lock qualified by the trim; a bias_settled flag sends a warm start
       through the bias step until it is set.
   * - model bench
     - At the earlier reset gains (Kp 1/2 LSB, Ki 2^-6) the resized
       bias_ref's lower noise raised the bandwidth to 33.4 MHz at tt, at the
       slew limit of the bench's own test tone.
     - GAIN resets to Kp 1/4 LSB with Ki 2^-6: 8.2 to 10.5 MHz at five
       corners (section 2.5).
   * - tuning bench
     - A 0.3 ns settle after a one-code medium step left -0.057 to -0.084 %
       when four medium bits toggled (7 to 8 at ss_cold), measured over
       1.4 periods; the 3.3-period window had averaged it away.
     - The settle grows by 0.1 ns for each toggled bit beyond the first.
   * - fine bench
     - Medium segments of 1.5 ns read the medium step 1.9 % high against a
       4 ns reference run at tt.
     - Medium segments stay 2 ns.
   * - fine bench
     - At a 4 ps step the 11 ns medium run stalled exactly at its stop time
       at tt, ss and ss_cold, after its last window.
     - A stall after the last window keeps the wave that wrdata wrote, and
       the log says so.
   * - every DCO deck at ff and ff_hot
     - Runs stall at a 3 to 5 ps step (singular matrix at BSIM-CMG internal
       nodes) under every option tried (section 1.2).
     - Not mended: the cause is not found, so every step ladder of the DCO
       decks drops its rungs above 2.5 ps at ff and above 3 ps at ff_hot
       (``CORNER_STEP`` in
       benches/tuning/deck.py), a stall late in a stepped run resumes from
       the start of its segment on the next rung (ff-time-step in
       signoff/pending).
   * - model bench and jitter budget
     - Newton and both gmin ladders failed on the clock buffers at tt and
       ff before source stepping found the operating point, about 8 of the
       9 CPU-seconds of a noise run.
     - Source stepping first (``noopiter gminsteps=0``).
   * - loop bench
     - Placing the loop's start inside the step run by stopping, altering
       and resuming ngspice moved refrx's next edges by 19, 5 and 3 ps,
       because of its 5 ns self-bias, and a duty-preserving ramp still
       drifted ref_clk by about 2 ps.
     - Not taken: the level run and the step run stay separate.
   * - loop bench
     - The substitute's settling run stalled at 171 ns at a 5 ps step in
       both standalone runs at tt, and at 5 ps at ff (schematic receiver and
       detector).
     - Repeated at 2 ps by the step ladder; the run now ends 21 cycles after
       its decision reverses, which cut it from 5.9 to 1.8 CPU-minutes at tt.
   * - qec_detect
     - A delay on one input type (3 fF on i_sel and ib_sel, block deck at tt)
       moved the null by 3.76 deg in both chop states, 5.65 deg at ss_cold.
       Such a delay is a real phase error at the gate inputs, and exchanging Q
       with QB cannot remove it. Only a skew between the two XOR gates cancels
       (0.02 deg in the mean).
     - Not mended in the circuit: both stack orders in every XOR keep the
       I-type and Q-type inputs at matched positions, and the I side passes
       through a replica of the chop switch. The residual null is 0.10 to 0.18
       deg on average and 0.43 deg at most (quadrature bench, five corners).
   * - clkbuf
     - Duty sat 0.5 to 1.1 % high in the ring at tt, ss, ss_cold and ff while
       the sine-driven block deck read about 50 %, because the ring node's own
       waveform is not a sine.
     - Shape-stage pmos from 10 to 14 fins, checked on the duty bench (mean
       duty 49.4 to 50.5 % at five corners).
   * - quadrature bench
     - The earlier sweep read each code 0.2 ns after its step while the
       buffers' coupling settles over about 3 ns, so a code's reading depended
       on where the sweep came from.
     - Each visited code is held 1.0 ns after its register edge. Code 16
       reached from code 8 and from code 24 reads at most 0.30 mV apart (tt,
       ss_cold and ff, seeds 1 to 3).
   * - quadrature bench
     - With the 2-fin XORs the RC averages loaded the gates, so a reading 1.5
       ns after a step still held 1.6 mV of the previous code (tt, seed 2).
     - The averages are preset to values predicted from the codes already
       read, and with the 8-fin XORs a 9 mV preset error moves a reading by
       under 0.2 mV.
   * - quadrature bench
     - A chop edge inside a run kicked the averages by 1 to 10 mV, depending
       on the ring's phase at the edge.
     - The chop-high pass starts from a run of its own at code 16.
   * - quadrature bench
     - Averaging the XOR outputs over one period scattered the reading by 0.18
       mV rms, and a sweep started 40 ps later moved iq_error_deg by 0.39 deg
       at tt with two codes changed.
     - Four whole periods a reading (0.04 mV rms). Started 40 ps later at ss,
       no code changed and iq_error_deg moved from 1.91 to 1.89 deg.
   * - quadrature bench
     - The replay logged qec_trim's visits on trim and chop changes, so it
       missed the first visit and counted the final code as one.
     - The replay logs every visit on the clock, and the bench fails unless
       the replay visits the simulated codes in the same order and ends on the
       same code.
   * - model bench
     - The XOR outputs load their RC averages, so the measured detector slope
       kept rising with the settling time (7.13 to 7.39 mV per degree).
     - Each detector copy is held in one chop state and starts with its
       averages at their ideal values.
   * - model bench
     - A comparator copy given exactly zero input stayed balanced at ff and
       ran for more than 8 CPU-minutes.
     - The offset grids hold no copy at zero input.
   * - model bench
     - Kicks placed in cycles of 3.5 GHz at every ratio crashed the kick run
       at tt at x12, and at ff_hot at x12 read the ISF rms as 246 against 277
       fs/fC.
     - Kicks are placed in cycles of each ratio's own frequency, and a ring
       more than 5 % from it fails the run.
   * - model bench
     - The bias runs passed the slow segment's window in as its trim code, so
       that segment ran at trim 0 instead of 16.
     - The window and the trim code are separate arguments.
   * - clkbuf
     - With an 18 and 21-fin slicer the transistor loop corrected a 10 ps step
       in 30.4 cycles at ff_hot against 23.5 in the model, so model_agreement
       read 22.67 % (CI run of ff7b751). The cause is not found (section 6.1).
     - Slicer at 12 and 14 fins with 16 fF and 250 kOhm: 9.16 % at ff_hot in a
       scratch loop run, 7.93 to 12.74 % at five corners in the CI run of
       84d2dcf.
   * - model bench
     - The comparator offset decks of the nominal detector stalled at ff on
       the clock edge at a 20 ps step (singular matrix at a latch device's
       thermal node), so the bench gave no figure at ff (CI run of ff7b751).
     - The offset decks repeat at 10 and 5 ps; the failing deck ran through at
       both with the same decisions.
   * - model bench
     - At ff some block runs (a bias run, the raised-supply run, a temperature
       run) ran at 3 ps while the runs compared with them ran at 2 ps after a
       stall. Putting all at 2 ps moved the supply sensitivity from 0.208 to
       0.255 per volt and the bandwidth from 9.84 to 10.22 MHz (standalone,
       tree of e84bba1).
     - Every DCO deck at ff drops its rungs above 2.5 ps (CORNER_STEP), so
       runs that are compared share their step.
   * - rhoquad_ctrl, flow
     - The routed logic's delay from ref_clk's falling edge to div_restart is
       271.78 ps at the slow Liberty corner against the 51 ps of the
       divider's 0.5 ns landing, because the clock tree (136 ps) and one
       flip-flop's clock to output (63 ps) alone exceed it (flow bench on
       cb1565e, routed, extracted; section 4.4).
     - None in the tree. In the model the delay keeps every cold start
       locked and moves the x12 landing to 0.510 ns. The fix belongs to the
       divider's restart latency or a release retimed by the reference
       (restart-release-delay in signoff/pending).
   * - power bench
     - Zero-volt taps on vring between the bias array and the ring stages
       made the power run at tt cost 6.53 CPU-minutes against 0.55, because
       the stages' switching currents had to converge as well (commit
       77632d5, schematic).
     - One tap on the array's supply holds the array and the stages together
       (section 5.4).
   * - qec_detect, bbpd block decks
     - At the crossings the qec_detect deck stopped with a time step too small
       on its predriver node at ff with the passives at 1.2, and the bbpd
       deck decided a 2 ps lead late at ss with the passives at 0.8 and at
       ff at 0.665 V and 100 C (make crossings on 750e4ea). Both decks fail
       the same way at the plain fast corners, so the failures are not the
       crossings' own. The bbpd deck's matched drivers do not stand for
       refrx and div678, and the cause of the qec_detect stall is not
       found.
     - None in the tree (crossings-qec-deck, crossings-bbpd-deck). The
       detector bench, with refrx and div678 driving bbpd, made no sign error
       at the crossing it ran (section 9.2).
   * - lock_detect
     - Under the DCO's estimated noise the lock pin fell again within 500
       cycles of its first rise in every one of 480 cold starts at five
       corners, and lock time reached 9.90 us (model, RTL of cb74a2c). Runs
       over 16 equal decisions and windows more than 16 apart are common in
       a locked loop, because at Kp 1/4 LSB the proportional path moves the
       phase 0.3 ps a cycle while the DCO wanders 0.5 to 0.6 ps a cycle. The
       model bench stopped at the first lock and the logic bench ran without
       the DCO's noise, so neither saw it.
     - Limits of 80 and 56 from the lock spread run (section 4.1). The model
       bench watches every lock and relock for 500 cycles (lock_held), and
       the logic bench holds a noisy loop and clears lock on a slip and on a
       0.1 % step (section 4).
   * - lock_detect
     - With the limits of 80 and 56 the lock pin still fell on a locked loop
       about every 4 ms at ff_hot (6 falls in eight locked runs of 2^20
       cycles at x12, series seeds 41 to 48, detector seeds 341 to 348,
       model, RTL of 4d8ce45), because one failed window or
       one run over 80 cleared lock, and the DCO's slow wander fails about
       one window in 18 000 there. The 500-cycle watches judged about 260
       windows a corner and the spread run's window statistics left out the
       windows that cleared lock, so neither saw it.
     - Lock falls on the eighth failed window in a row or on a run over 200
       (section 4.1.1). The model bench counts every fall over four locked
       runs of 2^20 cycles a corner (lock_kept).
   * - lock_detect
     - With lock falling on the fourth failed window in a row (commit
       1fc2a61) the pin fell once in four locked runs at ff_hot with the
       DCO's noise 3 dB higher, on a stretch of five failed windows (make
       lock-spread --noise-db 3, model): the wander that fails one window
       can fail several in a row.
     - Eight failed windows in a row (commit 21bbf91); the same runs kept
       lock (section 4.1.1).
   * - logic bench
     - frequency_error's steps after the first fell at about 62, 71, 4, 13,
       22, 31 and 40 cycles into the lock window, not nine apart as its
       comment said, because each was timed from the end of a 256-cycle
       relock hold (commit 21bbf91).
     - Each step waits for a window's result and comes 0, 9, ... 63 cycles
       after it (commit 8aed240); lock clears 200 to 204 cycles after each.

8 Wire-load study
=================

Nothing analog is drawn on this kit, so doubling every stated wire load
stands for the layout. ``make wire-study`` runs every transistor bench at the
five corners with wire = 2 (``signoff sim signoff/rhoquad.toml loop
quadrature tuning model duty fine --corner tt,ss,ff,ss_cold,ff_hot --at
wire=2``) and tabulates each row's margin against a whole sign-off run of the
same tree with ``benches/wire/wire.py``. The run below was made on commit
413e4a0 with five runs side by side (75.8 minutes, 372 CPU-minutes, schematic
unless model). Its wire = 1 figures are those of the CI run of 84d2dcf, whose
circuits and benches are the same (the commits between them change the
mismatch deck's restart writer, with identical duty figures at tt, and
documents). ``signoff sim`` runs every row at all five corners, so rows that
sign-off judges at tt alone (bandwidth_nominal, lock_typical) appear at every
corner here.

The following table gives each figure at wire = 1 and wire = 2, written as
wire 1 / wire 2.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss
     - ss_cold
     - ff
     - ff_hot
   * - model_agreement, %
     - at most 20
     - 9.28 / 20.79
     - 9.58 / 16.07
     - 7.93 / 5.83
     - 12.74 / 1.583
     - 9.16 / 14.02
   * - lock_time, us (model)
     - at most 10
     - 9.61 / 7.719
     - 7.71 / 8.349
     - 8.82 / 10.14
     - 7.72 / 7.545
     - 7.75 / 7.733
   * - bandwidth, MHz (model)
     - 2.5 to 10 at tt, at most 25
     - 8.06 / 7.747
     - 8.88 / 9.788
     - 8.91 / 9.494
     - 12.71 / 13.24
     - 8.34 / 7.886
   * - supply_jitter, ps pp (model)
     - at most 12
     - 2.77 / 3.456
     - 3.43 / 3.455
     - 3.23 / 4.256
     - 3.36 / 3.286
     - 2.75 / 3.653
   * - rj, ps rms (model, estimate)
     - at most 5
     - 1.58 / 1.592
     - 1.5 / 1.488
     - 1.43 / 1.396
     - 1.42 / 1.408
     - 1.62 / 1.597
   * - hold_error, ps
     - at most 20
     - 1.97 / 2.119
     - 2.89 / 2.396
     - 4.24 / 2.403
     - 3.2 / 2.289
     - 3.53 / 3.749
   * - preset_error, LSB
     - at most 2
     - 0.338 / 0.2735
     - 0.326 / 0.3015
     - 0.238 / 0.2442
     - 0.107 / 0.1114
     - 0.08 / 0.0639
   * - power, mW
     - at most 20
     - 10.45 / 10.47
     - 9.55 / 9.579
     - 9.21 / 9.24
     - 11.85 / 11.86
     - 12.26 / 12.28
   * - fmin, GHz
     - at most 3.0
     - 2.085 / 2.077
     - 1.608 / 1.601
     - 1.589 / 1.582
     - 2.802 / 2.793
     - 2.836 / 2.827
   * - fmax, GHz
     - at least 4.0
     - 5.436 / 5.393
     - 4.191 / 4.152
     - 4.327 / 4.287
     - 7.097 / 7.051
     - 6.848 / 6.804
   * - band_overlap, %
     - at least 0
     - 0.798 / 0.764
     - 0.627 / 0.576
     - 0.636 / 0.606
     - 1.102 / 1.093
     - 0.924 / 0.88
   * - fine step_max, %
     - at most 0.05
     - 0.029 / 0.02931
     - 0.0277 / 0.02785
     - 0.027 / 0.02697
     - 0.0315 / 0.03159
     - 0.0292 / 0.02918
   * - fine step_min, %
     - at least 0
     - 0.0257 / 0.02633
     - 0.0254 / 0.02543
     - 0.0243 / 0.02415
     - 0.0299 / 0.0298
     - 0.0269 / 0.02702
   * - duty_min, %
     - at least 47
     - 49.39 / 49.36
     - 49.29 / 49.22
     - 49.69 / 49.61
     - 49.44 / 49.39
     - 48.75 / 48.73
   * - duty_max, %
     - at most 53
     - 50.75 / 50.68
     - 50.68 / 50.62
     - 51.12 / 51.05
     - 50.78 / 50.74
     - 50.02 / 49.99
   * - iq_error, deg
     - at most 3
     - 1.88 / 1.917
     - 2.23 / 2.256
     - 2.43 / not measured
     - 2.03 / 1.976
     - 2.08 / 2.140

Two rows miss at wire = 2. model_agreement reads 20.79 % at tt against
9.28 % at wire = 1 (16.07 % at ss), so the transistor loop and the model part
further on the time to correct the 10 ps step as the loads grow; the model's
parameters are fitted from block runs at the same wire load, so the
difference lies in what the step case does not model. lock_time reads
10.145 us at ss_cold against 8.82 us, one cold start of twelve over the
10 us limit. The model's bandwidth at tt moves from 8.06 to 7.75 MHz and
stays within bandwidth_nominal; at ff it is 13.24 MHz, a corner that row does
not judge. supply_jitter grows by 0.1 to 1.0 ps, the largest at ss_cold
(4.26 ps against 12). The range, overlap, fine step, duty and hold figures
move by less than 6 % of their margins.

The quadrature bench at ss_cold failed at wire = 2: the fine-code run of
seed 8 stopped with a time step too small at 34.8 ps (node vib, the
comparator's bias source), under both solvers, so iq_error was not measured
there. At the other four corners it moved by -0.05 to +0.06 degrees.

These misses are recorded here and in signoff/pending (wire-load-misses);
wire = 2 is a study, not a sign-off corner.

9 Corner crossings
==================

The five corners of the locked limits hold each range at its ends. Before
the corners count as closed, each block's shortest bench was run once,
outside CI, at the crossings that the ranges allow. Slow and cold is the
ss_cold corner. The other three crossings are run by ``make crossings``
(``benches/crossings/crossings.py``), which starts every bench standalone at
a base corner of the locked limits and replaces some of its values with
``--set`` (``corners.corner(name, **overrides)``). The header keeps the base
corner's name, so a bench's tables by corner (time-step ladders, the codes
near 3.5 GHz, the detector's divide ratio) follow the base corner. Each run
is one ngspice process at a time, and three runs go side by side.

The following table gives the three crossings.

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - vdd, V
     - temperature, C
     - rfac
     - cfac
     - wire
     - base corner
   * - ff_hot_low_vdd
     - ff
     - 0.665
     - 100
     - 0.8
     - 0.8
     - 1
     - ff_hot
   * - ss_low_rc
     - ss
     - 0.665
     - 100
     - 0.8
     - 0.8
     - 1
     - ss
   * - ff_high_rc
     - ff
     - 0.735
     - 0
     - 1.2
     - 1.2
     - 1
     - ff

9.1 Benches and criteria
------------------------

Each figure is judged against its row of the locked limits where one
applies, and otherwise against the bench's own criterion, which the script
holds. A run that stops, or a judged figure that is missing or not a number,
fails. The following table gives the benches run and their criteria.

.. list-table::
   :header-rows: 1

   * - bench
     - blocks
     - criterion
     - crossings
   * - tuning (``benches/tuning``, sweep and ten seeds)
     - ring_stage, bias_array, medium_bank, fine_cell
     - rows range_low, range_high and band_overlap
     - all three
   * - fine (``benches/fine``)
     - fine_cell on the dco
     - rows fine_step and fine_monotonic, drift margin at least 0.3 % (plan)
     - all three
   * - detector (``benches/detector``)
     - bbpd driven by refrx and div678, as in the level
     - no decision against a phase error above 2 ps (the lock_sign row's threshold)
     - ss_low_rc
   * - edge_counter.sp
     - edge_counter
     - every edge counted, count held through the restart and with the gate closed
     - all three
   * - div678.sp
     - div678
     - period of 6, 7 and 8 clocks within 1 %
     - all three
   * - div2.sp
     - div2
     - period of 2 clocks within 1 %, after both restarts
     - all three
   * - qec_detect.sp
     - qec_detect
     - all four decisions right (two signs in both chop states)
     - all three
   * - powerup (``benches/powerup``)
     - bias_ref, bias_array
     - bias steps settled within the 0.5 us bias-settle step
     - all three
   * - clkbuf.sp
     - clkbuf
     - duty 47 to 53 % (the duty rows' limits on one buffer), under 100 mV of swing with the ring stopped
     - all three
   * - refrx.sp
     - refrx
     - coupled input crosses its trip point (positive margin)
     - all three
   * - bbpd.sp
     - bbpd, driven by matched kit inverters
     - a 2 ps lead decided early and a 2 ps lag decided late
     - all three
   * - bias_ref.sp
     - bias_ref
     - none, the leg current and its supply sensitivity are reported
     - all three

The whole run was held to 90 CPU-minutes. One bench at one crossing was
measured first (ff_hot_low_vdd, scratch runs before the commit, same
circuits): the block decks took 6.1 CPU-minutes together, the fine bench
4.5, the detector bench 4.9 and the tuning bench's sweep alone 10.6. The
following benches were therefore not run at the crossings.

.. list-table::
   :header-rows: 1

   * - bench
     - reason
   * - duty (ten seeds)
     - 2.5 to 3.8 CPU-minutes a corner; clkbuf.sp stands for clkbuf alone
   * - quadrature
     - 15 to 23 CPU-minutes a corner; it is trim_cell's only bench, so trim_cell is not run at the crossings
   * - dco
     - 5 to 19 CPU-minutes a corner; its figures are not rows of the specification
   * - model, loop
     - level benches of 8 to 30 CPU-minutes a corner, not block benches
   * - divider recovery and restart
     - 3.1 to 4.0 CPU-minutes each a corner; div2.sp and div678.sp are those blocks' shortest benches
   * - detector at ff_hot_low_vdd and ff_high_rc
     - the bbpd block deck decides right at ff_high_rc, and at ff_hot_low_vdd it misjudges as it does at ff and ff_hot
   * - logic
     - no transistor corner

9.2 Run
-------

The run below was made on commit 750e4ea with ``make crossings`` (the build
folder given outside the tree, schematic, three runs side by side on a
machine shared with other runs). Its 34 runs took 84.0 CPU-minutes and 28
minutes of wall time, the three tuning runs 45.5 of them. The script wrote
the same tables as text and reStructuredText, and exited 2 because three
runs stopped. Every other criterion was met.

The bbpd block deck stopped at ff_hot_low_vdd and ss_low_rc. It decided the
2 ps lead late (pd_early under 0.11 mV and pd_late at 665 mV at both), so the later
measures of its output delay found no edge and ngspice reported errors. The
same deck at the base corners on the same commit decided right at tt, ss and
ss_cold and stopped the same way at ff and ff_hot, the case that
bbpd-block-deck in ``signoff/pending`` records, where its matched drivers do
not stand for refrx and div678. At ss it is new to the crossing. The
detector bench at ss_low_rc, with refrx and div678 driving bbpd, made no
sign error beyond 2 ps, and its decision flipped between 0.05 ps (last
early) and 0.60 ps (first late). A scratch detector run at ff_hot_low_vdd
before the commit (same circuits, 4.9 CPU-minutes) flipped between -0.27
and 0.28 ps with no sign error.

The qec_detect block deck stopped at ff_high_rc with a time step too small
at 3.08 ns on i_mid, the bench's own predriver node, in its first transient,
so none of its decisions was measured. The same deck on the same commit
stopped on the same node at 3.08 ns at ff, and at 3.08 and 3.09 ns at ff with
rfac or cfac alone at 1.2, and a scratch copy at a 2 ps maximum step stopped
at 1.91 ns on the clock source. The stall therefore belongs to the deck at ff, as in ff-time-step
of ``signoff/pending``, and not to the crossing. At ff_hot_low_vdd and
ss_low_rc all four decisions were right.

bias_ref's leg current follows rfac. It was 326.8 uA at ss_low_rc against
208.3 uA at ss, and 193.9 uA at ff_high_rc against 304.1 uA at ff
(bias_ref.sp), and its supply sensitivity rose to 0.787 per volt at
ss_low_rc against 0.437 at ss. The ring's range moves with it, so the
crossings of passives against transistors set ends that no corner sets. At
ss_low_rc the slowest code reached only 2.742 GHz (8.59 % below 3.0 GHz, worst
of the sweep and the seeds), and at ff_high_rc the fastest reached only
4.457 GHz (11.4 % above 4.0 GHz), against 1.608 and 7.097 GHz at ss and ff in
the CI run of 84d2dcf. Both keep more than the 3 % that the plan asks of
every seed. At ff_hot_low_vdd the slowest code read 2.792 GHz (6.93 %),
against 2.836 GHz at ff_hot. The fine bench found codes within 0.25 % of
3.5 GHz at every crossing, and its steps and drift margin held.

9.3 Crossing ff_hot_low_vdd
---------------------------

The following table gives the runs at ff at 0.665 V and 100 C with the passives of ff_hot, rfac = cfac = 0.8 (11 runs, 24.3 CPU-minutes).

.. list-table::
   :header-rows: 1

   * - bench
     - figure
     - value
     - limit
     - status
     - CPU-min
   * - tuning
     - fmin_ghz
     - 2.792
     - at most 3
     - met
     - 13.27
   * -
     - fmax_ghz
     - 6.75
     - at least 4
     - met
     -
   * -
     - band_overlap_pct
     - 0.916
     - at least 0
     - met
     -
   * -
     - margin_low_pct
     - 6.93
     -
     -
     -
   * -
     - margin_high_pct
     - 68.75
     -
     -
     -
   * - fine
     - step_max_pct
     - 0.02912
     - at most 0.05
     - met
     - 4.72
   * -
     - step_min_pct
     - 0.02703
     - at least 0
     - met
     -
   * -
     - drift_margin_pct
     - 0.5162
     - at least 0.3
     - met
     -
   * -
     - freq_ghz
     - 3.508
     -
     -
     -
   * - edge_counter
     - count_miss
     - 0
     - 0
     - met
     - 2.57
   * -
     - hold_change
     - 0
     - 0
     - met
     -
   * -
     - rerun_change
     - 0
     - 0
     - met
     -
   * - div678
     - period_ratio_6
     - 6
     - 5.94 to 6.06
     - met
     - 1.09
   * -
     - period_ratio_7
     - 7
     - 6.93 to 7.07
     - met
     -
   * -
     - period_ratio_8
     - 8
     - 7.92 to 8.08
     - met
     -
   * - div2
     - period_ratio_first
     - 1.998
     - 1.98 to 2.02
     - met
     - 0.57
   * -
     - period_ratio_second
     - 1.996
     - 1.98 to 2.02
     - met
     -
   * - qec_detect
     - qec_ok
     - 1
     - 1
     - met
     - 1.73
   * - powerup
     - bias_step_up_ns
     - 0.45
     - at most 500
     - met
     - 0.04
   * -
     - bias_step_down_ns
     - 0.77
     - at most 500
     - met
     -
   * - clkbuf
     - duty_pct
     - 49.22
     - 47 to 53
     - met
     - 0.05
   * -
     - stopped_swing_mv
     - 1e-07
     - at most 100
     - met
     -
   * - refrx
     - xin_margin_mv
     - 51.92
     - at least 0
     - met
     - 0.03
   * - bbpd
     - early_ok
     -
     - 1
     - run failed
     - 0.21
   * -
     - late_ok
     -
     - 1
     - run failed
     -
   * - bias_ref
     - leg_ua
     - 296.5
     -
     -
     - 0.00
   * -
     - leg_per_volt
     - 0.4463
     -
     -
     -

9.4 Crossing ss_low_rc
----------------------

The following table gives the runs at ss at 0.665 V and 100 C with rfac = cfac = 0.8 (12 runs, 26.6 CPU-minutes).

.. list-table::
   :header-rows: 1

   * - bench
     - figure
     - value
     - limit
     - status
     - CPU-min
   * - tuning
     - fmin_ghz
     - 2.742
     - at most 3
     - met
     - 10.35
   * -
     - fmax_ghz
     - 6.328
     - at least 4
     - met
     -
   * -
     - band_overlap_pct
     - 0.906
     - at least 0
     - met
     -
   * -
     - margin_low_pct
     - 8.59
     -
     -
     -
   * -
     - margin_high_pct
     - 58.21
     -
     -
     -
   * - fine
     - step_max_pct
     - 0.02893
     - at most 0.05
     - met
     - 4.96
   * -
     - step_min_pct
     - 0.02729
     - at least 0
     - met
     -
   * -
     - drift_margin_pct
     - 0.4754
     - at least 0.3
     - met
     -
   * -
     - freq_ghz
     - 3.494
     -
     -
     -
   * - detector
     - sign_errors
     - 0
     - 0
     - met
     - 5.07
   * -
     - flip_last_early_ps
     - 0.053
     -
     -
     -
   * -
     - flip_first_late_ps
     - 0.601
     -
     -
     -
   * - edge_counter
     - count_miss
     - 0
     - 0
     - met
     - 2.56
   * -
     - hold_change
     - 0
     - 0
     - met
     -
   * -
     - rerun_change
     - 0
     - 0
     - met
     -
   * - div678
     - period_ratio_6
     - 6
     - 5.94 to 6.06
     - met
     - 1.10
   * -
     - period_ratio_7
     - 7
     - 6.93 to 7.07
     - met
     -
   * -
     - period_ratio_8
     - 8
     - 7.92 to 8.08
     - met
     -
   * - div2
     - period_ratio_first
     - 1.998
     - 1.98 to 2.02
     - met
     - 0.60
   * -
     - period_ratio_second
     - 1.996
     - 1.98 to 2.02
     - met
     -
   * - qec_detect
     - qec_ok
     - 1
     - 1
     - met
     - 1.66
   * - powerup
     - bias_step_up_ns
     - 0.43
     - at most 500
     - met
     - 0.05
   * -
     - bias_step_down_ns
     - 1.04
     - at most 500
     - met
     -
   * - clkbuf
     - duty_pct
     - 49.53
     - 47 to 53
     - met
     - 0.05
   * -
     - stopped_swing_mv
     - 0
     - at most 100
     - met
     -
   * - refrx
     - xin_margin_mv
     - 50.87
     - at least 0
     - met
     - 0.04
   * - bbpd
     - early_ok
     -
     - 1
     - run failed
     - 0.16
   * -
     - late_ok
     -
     - 1
     - run failed
     -
   * - bias_ref
     - leg_ua
     - 326.8
     -
     -
     - 0.00
   * -
     - leg_per_volt
     - 0.7866
     -
     -
     -

9.5 Crossing ff_high_rc
-----------------------

The following table gives the runs at ff at 0.735 V and 0 C with rfac = cfac = 1.2 (11 runs, 33.1 CPU-minutes).

.. list-table::
   :header-rows: 1

   * - bench
     - figure
     - value
     - limit
     - status
     - CPU-min
   * - tuning
     - fmin_ghz
     - 1.611
     - at most 3
     - met
     - 21.92
   * -
     - fmax_ghz
     - 4.457
     - at least 4
     - met
     -
   * -
     - band_overlap_pct
     - 0.816
     - at least 0
     - met
     -
   * -
     - margin_low_pct
     - 46.3
     -
     -
     -
   * -
     - margin_high_pct
     - 11.42
     -
     -
     -
   * - fine
     - step_max_pct
     - 0.03082
     - at most 0.05
     - met
     - 5.14
   * -
     - step_min_pct
     - 0.02754
     - at least 0
     - met
     -
   * -
     - drift_margin_pct
     - 0.435
     - at least 0.3
     - met
     -
   * -
     - freq_ghz
     - 3.508
     -
     -
     -
   * - edge_counter
     - count_miss
     - 0
     - 0
     - met
     - 2.70
   * -
     - hold_change
     - 0
     - 0
     - met
     -
   * -
     - rerun_change
     - 0
     - 0
     - met
     -
   * - div678
     - period_ratio_6
     - 6
     - 5.94 to 6.06
     - met
     - 1.05
   * -
     - period_ratio_7
     - 7
     - 6.93 to 7.07
     - met
     -
   * -
     - period_ratio_8
     - 8
     - 7.92 to 8.08
     - met
     -
   * - div2
     - period_ratio_first
     - 1.999
     - 1.98 to 2.02
     - met
     - 0.60
   * -
     - period_ratio_second
     - 1.997
     - 1.98 to 2.02
     - met
     -
   * - qec_detect
     - qec_ok
     -
     - 1
     - run failed
     - 1.36
   * - powerup
     - bias_step_up_ns
     - 0.5
     - at most 500
     - met
     - 0.05
   * -
     - bias_step_down_ns
     - 0.56
     - at most 500
     - met
     -
   * - clkbuf
     - duty_pct
     - 49.45
     - 47 to 53
     - met
     - 0.05
   * -
     - stopped_swing_mv
     - 4.4e-08
     - at most 100
     - met
     -
   * - refrx
     - xin_margin_mv
     - 116.7
     - at least 0
     - met
     - 0.06
   * - bbpd
     - early_ok
     - 1
     - 1
     - met
     - 0.13
   * -
     - late_ok
     - 1
     - 1
     - met
     -
   * - bias_ref
     - leg_ua
     - 193.9
     -
     -
     - 0.01
   * -
     - leg_per_volt
     - 0.3646
     -
     -
     -
