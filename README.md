# Rhoquad

Rhoquad is a 3.0 to 4.0 GHz quadrature clock generator for the PHY of a wide
stacked-memory interface. It is a bang-bang digital PLL built as hard IP on
ASAP7 low-threshold FinFETs at 0.7 V. A 250 MHz reference is multiplied by 12,
14 or 16, and the four phases I, Q, IB and QB are taken from alternate stages of
a four-stage pseudo-differential inverter ring. The ring's supply current comes
from a bias reference, filtered below 10 kHz. At fixed codes the ring's
frequency still moves with vdd by 0.209 to 0.353 of itself per volt at DC and
with temperature by -0.030 to +0.016 % per °C (datasheet sections 1 and 7),
and after lock the fine bank follows that drift. The design is pre-layout, on
the kit's predictive models.

The oscillator's fine tuning is a bank of 64 complementary varactor cells. In
each cell one device moves towards inversion while the other moves away from it,
so only their difference loads the ring node, and a row and column thermometer
decoder rotates the cells through the eight nodes so that no two node loads
differ by more than one cell. A first-order sigma-delta modulator lets the
proportional gain of the loop filter be a fraction of one cell.

## 1 Block diagram

```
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
```

## 2 Results

The following table gives the figures of a CI run of `.ci/run` on a clean
clone of commit b4d8b03, in which `signoff run signoff/rhoquad.toml` ran
every bench at the five corners, each figure with the bench and run that made
it. All are schematic simulations on transistors unless the table says model,
and the flow's figures are of the routed logic with extracted parasitics.
Every jitter figure is an estimate. `.ci/run` exited 0 after 80.3 minutes
(534 CPU-minutes on eight cores) with SIGNOFF PASS. The spec check took
61.3 minutes and passed all 27 items, and the four faults were all caught in
18.0 minutes. That is over the 50 minutes and 300 CPU-minutes that CI must
fit (ci-budget in `signoff/pending`).

| figure | tt | ss | ss_cold | ff | ff_hot | limit | bench, source |
|---|---|---|---|---|---|---|---|
| fmin_ghz | 2.085 | 1.608 | 1.589 | 2.802 | 2.836 | at most 3.0 | tuning, worst of the sweep and ten mismatch seeds |
| fmax_ghz | 5.436 | 4.191 | 4.327 | 7.097 | 6.848 | at least 4.0 | tuning, worst of the sweep and ten mismatch seeds |
| band_overlap_pct | 0.798 | 0.627 | 0.636 | 1.102 | 0.924 | at least 0 | tuning |
| fine step_max_pct | 0.0290 | 0.0277 | 0.0270 | 0.0315 | 0.0292 | at most 0.05 | fine |
| fine step_min_pct | 0.0257 | 0.0254 | 0.0243 | 0.0299 | 0.0269 | at least 0 | fine |
| fine drift margin, % | 0.433 | 0.393 | 0.310 | 0.571 | 0.463 | at least 0.3 (plan) | fine |
| preset_error_lsb | 0.338 | 0.326 | 0.235 | 0.107 | 0.080 | at most 2 | loop, level run |
| hold_error_ps | 1.97 | 2.89 | 4.25 | 3.20 | 3.53 | at most 20 | loop, substitute's settling run, 20 cycles after its crossing (model oscillator and dividers, transistor receiver and detector, RTL) |
| count_errors | 0 | 0 | 0 | 0 | 0 | 0 | loop, transistor step run |
| sign_errors | 0 | 0 | 0 | 0 | 0 | 0 | loop, transistor step run |
| zero crossing, cycle | 24.9 | 28.5 | 28.5 | 25.5 | 25.5 |  | loop, transistor step run from 10 ps |
| settle_mismatch_pct | 9.28 | 9.58 | 7.52 | 12.74 | 9.16 | at most 20 | loop, model's step against the transistor step run (model and schematic) |
| power_mw, analog supply | 10.45 | 9.55 | 9.21 | 11.85 | 12.26 | at most 20 at tt | loop, step run; at tt the larger of it and the level held at 4.0 GHz |
| lock_time_us | 7.42 | 7.11 | 7.76 | 6.94 | 8.04 | at most 10 | model bench, worst of 24 cold starts with the DCO's noise (model) |
| lock_drops | 0 | 0 | 0 | 0 | 0 | 0 (project row lock_held) | model bench, falls of the lock pin within 500 cycles of 24 locks and 16 relocks (model) |
| held_lock_drops | 0 | 0 | 0 | 0 | 0 | 0 (project row lock_kept) | model bench, falls of the lock pin over four locked runs of 2^20 cycles at 12 (model) |
| relock_time_us | 6.62 | 6.90 | 6.92 | 6.46 | 7.06 |  | model bench, worst MODE write 14 to 16 and 16 to 12 with the noise (model) |
| supply_jitter_pp_ps | 3.20 | 3.38 | 3.35 | 3.35 | 3.14 | at most 12 | model bench, 2 mV at 100 MHz, worst of 3.0, 3.5 and 4.0 GHz (model) |
| rj_rms_ps | 1.59 | 1.51 | 1.43 | 1.43 | 1.62 | at most 5 (stretch 3.5) | model bench, locked with the jitter budget's noise (model, estimate) |
| bandwidth_mhz | 8.87 | 7.47 | 8.70 | 13.26 | 8.94 | at most 25, 2.5 to 10 at tt | model bench, jitter transfer with the noise (model) |
| iq_error_deg | 1.96 | 2.23 | 2.43 | 2.04 | 2.09 | at most 3 | quadrature, after the replayed trim, both edges of both pairs, worst of ten seeds |
| I/Q error untrimmed, deg | 1.73 | 2.04 | 1.94 | 1.86 | 1.70 |  | quadrature, code 16, both edges of both pairs |
| duty_min_pct | 49.39 | 49.29 | 49.69 | 49.44 | 48.75 | at least 47 | duty, no trim, worst of ten seeds |
| duty_max_pct | 50.75 | 50.68 | 51.12 | 50.78 | 50.02 | at most 53 | duty, no trim, worst of ten seeds |
| setup_slack_ns | 0.101 | | | | | at least 0 | flow, routed, worst of the slow and fast Liberty corners with a 5 % derate |
| hold_slack_ns | 0.018 | | | | | at least 0 | flow, routed, worst of the slow and fast Liberty corners with a 5 % derate |
| route_violations | 0 | | | | | 0 | flow, detailed router's last iteration |

The lock rows come from the specification's two-run substitute at every
corner, at the register's reset tracking gains (Kp 1/4 LSB and Ki 2^-6 in
both the acquire and the track step). Its transistor step run is the whole
rhoquad level with rhoquad_ctrl co-simulated from the RTL in warm start,
placed 10 ps off and ended four cycles after the detector's decision first
reverses, and gives the counts, the signs and model_agreement. Its settling
run closes the loop with the oscillator and dividers modelled, ends 21 cycles
after its decision first reverses, and gives hold_error_ps over the 20 cycles
after its zero crossing. A whole-loop run on transistors at these gains needs
43 cycles or more, about 29 CPU-minutes at tt against the 25 allowed
(loop-whole-budget in `signoff/pending`). Random jitter is dominated by the
thermal noise of bias_ref's filter resistors and the bias array
(`doc/plots/phase_noise_tt.png`).

The logic bench (model, no corner) runs 52 cases and the reset test with no
failure and no unknown output after reset. Every case fails on a lock edge
before its trim ends, and a warm start after a 4-cycle reset passes through
the counted bias-settle step. Four cases run with the DCO's noise: a locked
loop keeps lock for 2048 cycles at two corners' parameter sets, a slip
clears lock within two lock windows, and eight 0.1 % frequency steps clear
it within 204 cycles.

A lock window fails on a run of more than 80 equal decisions or on early and
late more than 56 apart in its 64 cycles. Lock falls on the eighth failed
window in a row, at once on a slip, and at once on a run of more than 200
equal decisions. These limits are set from the decisions of the loop locked
with the DCO's estimated noise, which fails a single window now and then at
ff and ff_hot. Four locked runs of 2^20 reference cycles a corner (the row
lock_kept, `signoff sim` on commit 21bbf91, model) and eight more at ff_hot
(`make lock-spread` on commit 1fc2a61, whose rule of four failed windows
cleared lock more readily) counted every fall of the lock pin and found
none, and four runs at ff_hot with the DCO's noise 3 dB higher kept lock
too (commit 21bbf91). `make lock-spread` at five corners (commit 3bac623,
model) judged 11 580 windows a corner with lock high, with
runs of at most 58 and balances of at most 50, and 600 cold starts and 400
MODE writes on noise seeds that no bench uses kept lock through every
watch, locking 6.74 to 8.34 µs after reset release.

bias_ref's reference cores carry 128 times the current and fins of the first
cut, so mismatch moves the ring by at most 4.9 % (3 sigma, ten seeds,
standalone tuning runs at five corners, transistors) and the tuning bench
judges range_low and range_high as the worst over its sweep and the fastest
and slowest codes of every seed. Settle switches across its
filter resistors, closed through reset, the bias-settle step and the bias
half of the band search, bring a leg within 0.5 % of its final current 2 to
32 ns after vdd is valid (standalone `make powerup` runs at five corners,
transistors). The core draws 10.9 mA at tt (DCO bench, transistors), most of
the analog power. The fine cell holds its control
terminal at a local AC ground, so its step is the same through the decoder
latch's 5 kohm as from ideal levels, and every bench drives the fine lines
the same way.

The duty and quadrature benches run ten mismatch seeds each. In qec_detect
every XOR holds both stack orders, and the chop cancels a skew between its
two XOR gates as well as the comparator's offset, and the trim search's decisions are replayed
through the real qec_trim, whose passes keep the mean with a railed pass at
its rail and report it in STATUS. The clock buffers' 12 and 14-fin slicer
sets the I to Q duty difference behind most of the residual error (floor
1.55 to 1.85 deg on the worst edge in that run); an 18 and 21-fin slicer gave
a lower floor but put model_agreement at 22.67 % at ff_hot (design notes,
section 6.1).

The tuning curves at the slowest and fastest corners are
`doc/plots/tuning_ss_cold.png` and `doc/plots/tuning_ff_hot.png` (standalone
tuning runs with the driven fine cell, before the clock buffers' resizing), the fine steps at tt
`doc/plots/fine_tt.png` (before the fine cell's change), the lock transient at
tt `doc/plots/lock_tt.png` (a standalone loop bench run at the reset gains:
the substitute's settling run, its transistor step run and the model's step),
and the phase noise by source at tt `doc/plots/phase_noise_tt.png`, each made
by its script with `--plot`.

![Tuning at ss_cold](doc/plots/tuning_ss_cold.png)

The start-up and ratio-switch timing diagrams,
`doc/plots/startup_timing.png` and `doc/plots/ratio_switch.png`, come from
`make timing` at commit 13099db (model at tt with the RTL, no noise): a cold
start locks 6.74 µs after reset release at x14, and a MODE write from x14 to
x16 relocks in 6.36 µs. The routed logic is `doc/plots/logic_layout.png`
(`make flow` at commit 35eec42, the flow's own routing image). Its delay from
ref_clk's falling edge to div_restart is 271.29 ps at the slow Liberty corner
(flow bench in the CI run above, routed, extracted) against the 51 ps
that the divider's 0.5 ns landing needs (restart-release-delay in
`signoff/pending`). `make power` at commit 3f63feb splits the analog supply
by block at the 4.0 GHz codes (transistors): bias_ref takes 7.65 of the
10.45 mW at tt, and the logic adds 0.55 mW at the typical Liberty corner
(flow bench in the CI run above, routed, vectorless).

Two studies stand outside CI. `make wire-study` at commit 413e4a0 ran every
transistor bench with every wire load doubled, where model_agreement reads
20.79 % at tt (transistors against the model) and one cold start of twelve
at ss_cold takes 10.145 µs (model) (wire-load-misses). `make crossings` at
commit 750e4ea ran each block's shortest bench on transistors at fast and
hot at low supply and with the passives against the transistors, where the
range holds with 8.6 % and 11.4 % margin at its ends and two block decks
stop as they do at the fast corners.

Every figure of the specification that is not met yet, and every part that is
not built yet, is listed in `signoff/pending`, which CI prints. The datasheet
(`doc/datasheet.rst`) gives the IP as a user needs it, the design notes
(`doc/design_notes.rst`) the runs in full, with their CPU times, and the
register map is in `doc/register_map.rst`.

## 3 Use

The test command, which CI runs, builds the logic from source, runs the
measurement and logic tests, and runs the sign-off whole:

    make check

Single benches at one corner, standalone:

| target | bench |
|---|---|
| `make tuning CORNER=tt` | tuning range and band overlap, with the tuning plot |
| `make fine CORNER=tt` | fine steps, with the fine plot |
| `make dco CORNER=tt` | supply sensitivity, temperature coefficient, latched start |
| `make coverage CORNER=tt` | the tuning bench without its plot: range over the sweep and ten mismatch seeds, band overlap |
| `make powerup CORNER=tt` | bias_ref and the bias array from a vdd ramp with reset asserted |
| `make loop CORNER=tt` | closed loop, with the lock transient plot |
| `make loop-substitute CORNER=ss` | the specification's two-run substitute of the closed loop |
| `make logic` | the logic bench's cases and the reset test on the RTL and the model |
| `make model CORNER=tt` | block runs, the model fitted to them, lock time, lock held and relock, supply jitter and bandwidth of the model |
| `make lock-spread CORNER=tt` | 120 cold starts, 80 MODE writes and locked noise runs of the model on unused noise seeds, with the lock windows' statistics, from the last `make model` at the corner |
| `make duty CORNER=tt` | untrimmed duty of the four phases over ten mismatch seeds |
| `make quadrature CORNER=tt` | I/Q error after the replayed trim search over ten mismatch seeds |
| `make dividers CORNER=tt` | div2 and counter at 8 GHz, div678 recovery and restart latency |
| `make detector CORNER=tt` | decision flip of the detector against phase error, in the loop's context |
| `make jitter CORNER=tt` | random-jitter estimate from the ISF and device noise at 3.0, 3.5 and 4.0 GHz, with the phase-noise plot |
| `make cost` | cost of one BSIM-CMG device step in ngspice |
| `make flow` | the logic through the OpenROAD flow: slack at the slow and fast Liberty corners, router violations, restart delay, power and the layout plot |
| `make timing` | cold start at x14 and a MODE write to x16 in the model at tt, with the event table and the timing plots |
| `make power CORNER=tt` | analog power by block at the 4.0 GHz codes |
| `make crossings` | each block's shortest bench at the three corner crossings |
| `make wire-study` | every transistor bench at the five corners with every wire load doubled, tabulated against the last sign-off run |

## 4 Tools

The project needs `signoff`, the sign-off command of this machine. Only its last
line, `SIGNOFF PASS`, counts as signed off. `SIGNOFF OPEN` means that everything
that failed is on the pending list. It also needs ngspice 45 with XSPICE and
OSDI, Icarus Verilog, Verilator, Yosys with read_slang, OpenROAD and KLayout,
OpenROAD-flow-scripts with its asap7 platform under `$FLOW_HOME`, the ASAP7
kit under `$PDK_ROOT`, and Python 3.11 with numpy, pytest and matplotlib,
which `.ci/run` installs.

The configuration holds four faults, and CI runs all of them:
fine_control_swapped (the fine cell's control lines exchanged, which must fail
fine_monotonic), band_search_margin (the bias search's two-count margin
dropped, which must fail logic_bench) and fine_varactor_fins (the fine cell's
switched varactor at twice its fins, which must fail bandwidth_nominal through
the model bench at tt) and flow_repair_skipped (the flow's timing repair
after the clock tree and after global routing skipped, which must fail
logic_hold_slack).
`signoff run signoff/rhoquad.toml` ends in SIGNOFF PASS, and every row
of the specification is met. `signoff run signoff/rhoquad.toml --release`,
run once on a clone of commit 5ec2d27 (eight cores, 71.8 minutes), also
ended in SIGNOFF PASS with 25 of 25 spec items and 4 of 4 faults. The rows
of `signoff/pending` are the project's own open items (plan targets missed,
benches not run at every code or crossing, studies with misses, bench
methods and costs), which that command does not judge. The datasheet's last
section names the rows that bear on the use of the IP.

## 5 Layout of the tree

| folder | contents |
|---|---|
| spice/ | one transistor subcircuit per block, and the levels dco and rhoquad |
| benches/ | block decks, and one folder per bench (tuning, fine, dco, loop, model, logic, duty, quadrature, detector, powerup, timing, power, crossings, wire) with its script and decks; benches/dividers holds the divider recovery and restart runs |
| flow/ | OpenROAD flow setup and SDC of rhoquad_ctrl, the flow script and its timing and power report |
| rtl/ | synthesisable SystemVerilog of rhoquad_ctrl |
| model/ | real-number block models around rhoquad_ctrl, the fits of their parameters from block runs, recorded parameter sets for the logic bench, and the random-jitter budget |
| tb/ | the logic's unit bench, the self-checking logic bench and the reset test |
| measure/ | edge, segment, tuning, fine, phase, hold, slip, power, transfer, clock, mismatch, ISF, phase-noise and lock-window measurement |
| tests/ | tests of the measurement code, the logic and the bench scripts, with their inputs and the planted faults |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, register map and plots |
