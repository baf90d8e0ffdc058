# ==============================================================================
# test_loop.py        Tests of the loop checks
# ==============================================================================
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from measure import loop  # noqa: E402

REF_PERIOD = 4e-9
DCO_PERIOD = REF_PERIOD / 14
VDD        = 0.7

REF_EDGES = 1e-9 + REF_PERIOD * np.arange(10)


# phase_errors

@pytest.mark.parametrize("offset", [12e-12, -7e-12])
def test_phase_errors_sign(offset):
    errors = loop.phase_errors(REF_EDGES, REF_EDGES + offset, REF_PERIOD)
    np.testing.assert_allclose(errors, offset, atol=1e-18)
    assert errors.size == REF_EDGES.size


def test_phase_errors_known_ramp():
    offsets = np.linspace(-30e-12, 60e-12, REF_EDGES.size)
    np.testing.assert_allclose(loop.phase_errors(REF_EDGES, REF_EDGES + offsets, REF_PERIOD),
                               offsets, atol=1e-18)


def test_phase_errors_drops_ends():
    divider = REF_EDGES[3:7] + 5e-12
    errors = loop.phase_errors(REF_EDGES, divider, REF_PERIOD)
    np.testing.assert_allclose(errors, 5e-12, atol=1e-18)
    assert errors.size == 4


def test_phase_errors_missing_divider_edge():
    divider = np.delete(REF_EDGES, 5) + 5e-12
    with pytest.raises(ValueError):
        loop.phase_errors(REF_EDGES, divider, REF_PERIOD)


def test_phase_errors_divider_too_far():
    divider = REF_EDGES.copy()
    divider[4] += 0.6 * REF_PERIOD
    with pytest.raises(ValueError):
        loop.phase_errors(REF_EDGES, divider, REF_PERIOD)


@pytest.mark.parametrize("ref, div, period", [([], REF_EDGES, REF_PERIOD),
                                              (REF_EDGES, [], REF_PERIOD),
                                              (REF_EDGES, REF_EDGES, 0.0),
                                              (REF_EDGES[::-1], REF_EDGES, REF_PERIOD),
                                              ([np.nan], REF_EDGES, REF_PERIOD)])
def test_phase_errors_bad_input(ref, div, period):
    with pytest.raises(ValueError):
        loop.phase_errors(ref, div, period)


# hold_error

@pytest.mark.parametrize("errors, expected", [([9.0, 4.0, 1.0, 2.0], 4.0),
                                              ([9.0, 1.0, 2.0, 4.0], 4.0),
                                              ([9.0, 1.0, -6.0, 2.0], 6.0),
                                              ([0.0, -1.0, 3.0, -5.0], 5.0)])
def test_hold_error_worst(errors, expected):
    assert loop.hold_error(np.array(errors) * 1e-12, last=3) == pytest.approx(expected * 1e-12)


def test_hold_error_too_few():
    with pytest.raises(ValueError):
        loop.hold_error(np.zeros(19))


# hold_window

def test_hold_window_starts_after_the_crossing():
    errors = np.array([10.0, 6.0, 2.0, -2.0, -7.0, 1.0, -1.0, 3.0]) * 1e-12
    # crossing at 2.5: the window is cycles 3 to 5, and -7 ps is its worst
    assert loop.hold_window(errors, 2.5, last=3) == (3, pytest.approx(7e-12))
    # the same values in the other order give the same worst
    swapped = np.concatenate([errors[:3], errors[3:6][::-1], errors[6:]])
    assert loop.hold_window(swapped, 2.5, last=3) == (3, pytest.approx(7e-12))
    # a later crossing drops the early cycles from the window
    assert loop.hold_window(errors, 4.2, last=3) == (5, pytest.approx(3e-12))


@pytest.mark.parametrize("errors, crossing, last", [
    (np.zeros(22), 1.5, 20),               # 20 cycles from cycle 2 need 22 errors, 22 - 2 = 20 fit
    (np.zeros(22), 2.5, 20),               # one short
    (np.zeros(22), -0.5, 3),
    (np.zeros(22), 30.0, 3),
    (np.zeros(22), float("nan"), 3),
    (np.array([1.0, np.nan, 2.0, 3.0]), 0.5, 2),
])
def test_hold_window_refuses(errors, crossing, last):
    if crossing == 1.5:
        assert loop.hold_window(errors, crossing, last)[0] == 2
        return
    with pytest.raises(ValueError):
        loop.hold_window(errors, crossing, last)


# count_errors

def dco_run(count):
    return 0.3e-12 + DCO_PERIOD * np.arange(count)


def test_count_errors_clean():
    dco = dco_run(14 * 6)
    assert loop.count_errors(dco[::14], dco, 14) == 0
    assert loop.count_errors(dco[::14], dco, 12) == 5
    assert loop.count_errors(dco[::14], dco, 7) == 5


@pytest.mark.parametrize("change", ["drop", "add"])
def test_count_errors_slip(change):
    dco = dco_run(14 * 6)
    divider = dco[::14] + 5e-12
    if change == "drop":
        dco = np.delete(dco, 30)
    else:
        dco = np.sort(np.append(dco, dco[30] + DCO_PERIOD / 2))
    assert loop.count_errors(divider, dco, 14) == 1


def test_count_errors_edge_on_divider_edge():
    # An edge at a divider edge counts in the later period, so 14 each.
    dco = np.arange(28.0)
    assert loop.count_errors([0.0, 14.0, 28.0], dco, 14) == 0
    assert loop.count_errors([0.0, 14.0, 28.0], dco[1:], 14) == 1


@pytest.mark.parametrize("divider, dco", [([], dco_run(30)),
                                         ([1e-9], dco_run(30)),
                                         ([2e-9, 1e-9], dco_run(30)),
                                         ([0.0, 1e-9], [0.2e-9, np.nan]),
                                         ([0.0, 1e-9], [0.5e-9, 0.2e-9])])
def test_count_errors_bad_input(divider, dco):
    with pytest.raises(ValueError):
        loop.count_errors(divider, dco, 14)


# decisions

def pd_wave():
    time = np.array([0.0, 1.0, 1.1, 3.0, 3.1, 6.0, 6.1, 8.0]) * 1e-9
    level = np.array([0.0, 0.0, 0.7, 0.7, 0.0, 0.0, 0.7, 0.7])
    return time, level


def test_decisions_known():
    time, level = pd_wave()
    np.testing.assert_array_equal(loop.decisions([0.5e-9, 2e-9, 4e-9, 7e-9], time, level, VDD),
                                  [0, 1, 0, 1])


def test_decisions_undecided():
    time, level = pd_wave()
    with pytest.raises(ValueError):
        loop.decisions([2e-9, 3.05e-9], time, level, VDD)


@pytest.mark.parametrize("falls", [[2e-9, 9e-9], [], [4e-9, 2e-9]])
def test_decisions_bad_edges(falls):
    time, level = pd_wave()
    with pytest.raises(ValueError):
        loop.decisions(falls, time, level, VDD)


# sign_errors

def test_sign_errors_convention():
    errors = np.array([5e-12, -5e-12, 5e-12, 1e-12, -3e-12])
    decided = np.array([0, 1, 1, 1, 1])
    assert loop.sign_errors(errors, decided) == 1
    assert loop.sign_errors(errors, 1 - decided) == 3
    assert loop.sign_errors(errors, 1 - decided, threshold=4e-12) == 2
    assert loop.sign_errors(errors, decided, threshold=6e-12) == 0


@pytest.mark.parametrize("errors, decided", [([1e-11, 2e-11], [0]),
                                             ([], []),
                                             ([1e-11], [2])])
def test_sign_errors_bad_input(errors, decided):
    with pytest.raises(ValueError):
        loop.sign_errors(errors, decided)


# flip_interval

def test_flip_interval_known_sweep():
    errors = np.arange(-10, 11) * 0.5e-12
    decided = (errors < 2.1e-12).astype(int)
    early, late = loop.flip_interval(errors, decided)
    assert early == pytest.approx(2.0e-12)
    assert late == pytest.approx(2.5e-12)


def test_flip_interval_order_and_sign():
    errors = np.array([3e-12, -1e-12, 1e-12, -3e-12])
    decided = np.array([0, 1, 0, 1])
    assert loop.flip_interval(errors, decided) == pytest.approx((-1e-12, 1e-12))
    assert loop.flip_interval(errors[::-1], decided[::-1]) == pytest.approx((-1e-12, 1e-12))
    # decisions of the wrong sign put the early side above the late side
    assert loop.flip_interval(errors, 1 - decided) == pytest.approx((3e-12, -3e-12))


@pytest.mark.parametrize("errors, decided", [([1e-12, 2e-12], [1, 1]),
                                             ([1e-12, 2e-12], [0, 0]),
                                             ([1e-12], [0, 1]),
                                             ([], []),
                                             ([np.nan, 1e-12], [1, 0]),
                                             ([1e-12, 2e-12], [1, 2])])
def test_flip_interval_bad_input(errors, decided):
    with pytest.raises(ValueError):
        loop.flip_interval(errors, decided)


# frequency_error_lsb

@pytest.mark.parametrize("frequency, expected", [(3.5e9 * (1 + 2.6e-4), 1.0),
                                                 (3.5e9 * (1 - 5.2e-4), -2.0)])
def test_frequency_error_lsb_sign_and_size(frequency, expected):
    assert loop.frequency_error_lsb(frequency, 3.5e9, 2.6e-4) == pytest.approx(expected)


def test_frequency_error_lsb_scales_with_step():
    fast = 3.5e9 * (1 + 5.2e-4)
    assert loop.frequency_error_lsb(fast, 3.5e9, 2.6e-4) == pytest.approx(2.0)
    assert loop.frequency_error_lsb(fast, 3.5e9, 5.2e-4) == pytest.approx(1.0)


@pytest.mark.parametrize("frequency, target, step", [(3.5e9, 3.5e9, 0.0),
                                                     (3.5e9, 3.5e9, -2.6e-4),
                                                     (np.nan, 3.5e9, 2.6e-4),
                                                     (3.5e9, 0.0, 2.6e-4),
                                                     (-3.5e9, 3.5e9, 2.6e-4)])
def test_frequency_error_lsb_bad_input(frequency, target, step):
    with pytest.raises(ValueError):
        loop.frequency_error_lsb(frequency, target, step)


# settling_cycles

def test_settling_cycles_known_ringdown():
    errors = np.array([20, 14, 6, -3, 5, -2, 1, -1, 2, -1]) * 1e-12
    assert loop.settling_cycles(errors, 5.5e-12) == 3
    assert loop.settling_cycles(errors, 4e-12) == 5
    assert loop.settling_cycles(errors, 1.5e-12) == 9
    assert loop.settling_cycles(errors, 25e-12) == 0


def test_settling_cycles_counts_either_sign():
    rising = np.array([-20, -10, -1, 1, -1]) * 1e-12
    falling = -rising
    assert loop.settling_cycles(rising, 5e-12) == loop.settling_cycles(falling, 5e-12) == 2


def test_settling_cycles_late_excursion():
    errors = np.array([1, 1, 1, 1, 9, 1]) * 1e-12
    assert loop.settling_cycles(errors, 5e-12) == 5
    assert loop.settling_cycles(errors[:5], 5e-12) == 5


@pytest.mark.parametrize("errors, bound", [([], 5e-12), ([1e-12, np.nan], 5e-12),
                                           ([[1e-12]], 5e-12), ([1e-12], 0.0),
                                           ([1e-12], -5e-12)])
def test_settling_cycles_bad_input(errors, bound):
    with pytest.raises(ValueError):
        loop.settling_cycles(errors, bound)


# register burst of the co-simulated rhoquad_ctrl

CTRL_BENCH = """
`timescale 1ns / 1ps
module burst_tb;
  logic rst_n = 0, burst = 0, ref_clk = 0, pd_early = 0;
  int cycle_count = 0;
  logic [31:0] raw_high, raw_low, high, low;
  logic [29:0] raw_controls, controls;
  ctrl_cosim #(.MODE(2), .BIAS(5), .MEDIUM(13), .FINE(27), .FRACTION(1400), .TRIM(11),
               .GAIN(GAIN_WORD), .ACQUIRE(8), .SETTLE(1), .HOLD(3), .RESET_CODE(30)) wrapper (
    .inputs({rst_n, burst, ref_clk, pd_early, 1'b0, 1'b1, 12'd0}),
    .cells_high(raw_high), .cells_low(raw_low), .controls(raw_controls));
  // outputs leave exclusive-ORed with their presets
  assign {high, low} = {raw_high, raw_low} ^ ((64'd1 << 30) - 64'd1);
  assign controls = raw_controls ^ {10'd0, 4'b0101, 2'd2, 5'd11, 5'd13, 4'd5};
  always #2 ref_clk = ~ref_clk;
  initial begin
    #11; $display("preset %0d %0d %0d %0d %0d", controls[23], controls[3:0],
                  $countones({high, low}), controls[16], controls[28]);
    $display("raw %0d %0d %0d", raw_controls, raw_high, raw_low);
    #1.1 rst_n = 1;
    #0.1 repeat (12) begin burst = 1; #0.05 burst = 0; #0.07; end
    repeat (12) begin
      @(posedge ref_clk); #0.01;
      $display("cycle %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", controls[23], controls[27:24],
               controls[3:0], controls[8:4], controls[13:9], controls[15:14], controls[16],
               $countones({high, low}), controls[28], controls[29]);
      // late for four decisions, then early and late in turn
      pd_early = (cycle_count >= 3) ? ~pd_early : 1'b0;
      cycle_count++;
    end
    $finish;
  end
endmodule
"""


def burst_cycles(tmp_path, gain_word):
    import subprocess
    root = pathlib.Path(__file__).resolve().parents[1]
    bench = tmp_path / "burst_tb.sv"
    bench.write_text(CTRL_BENCH.replace("GAIN_WORD", str(gain_word)))
    sources = sorted(str(path) for path in (root / "rtl").glob("*.sv"))
    built = subprocess.run(["iverilog", "-g2012", "-s", "burst_tb", "-o", str(tmp_path / "tb.vvp"),
                            str(bench), str(root / "benches" / "loop" / "ctrl_cosim.sv")] + sources,
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    lines = subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp")], capture_output=True,
                           text=True).stdout.splitlines()

    # before the burst: preset cells, divider restart from the deck, settle open, raw all low
    assert "preset 0 5 30 1 0" in lines
    assert "raw 0 0 0" in lines
    cycles = [[int(field) for field in line.split()[1:]] for line in lines
              if line.startswith("cycle")]
    assert len(cycles) == 12

    # first reference edge: acquire step, override codes, divider running, switches open
    handover, step, bias, medium, trim, select, restart, cells, settle, done = cycles[0]
    assert (handover, step, bias, medium, trim, select, restart) == (1, 3, 5, 13, 11, 2, 0)
    assert cells == 27
    assert all(cycle[6] == 0 and cycle[8] == 0 for cycle in cycles)
    assert cycles[-1][1] == 4

    # hold_done three decisions after the first early one, which falls after cycle 3
    assert [cycle[9] for cycle in cycles] == [0] * 7 + [1] * 5
    return [cycle[7] for cycle in cycles]


def test_ctrl_burst_acquires_at_the_tracking_gains(tmp_path):
    # Kp 1/4 LSB and Ki 2^-6 in both fields (0x3131): a reversed decision moves
    # the level by half an LSB, which the modulator puts out as at most two cells
    codes = burst_cycles(tmp_path, 1 | 6 << 3 | 1 << 8 | 6 << 11)
    assert max(abs(later - earlier) for earlier, later in zip(codes, codes[1:])) <= 2
    assert max(codes[:8]) - min(codes[:8]) <= 3


def test_ctrl_burst_acquire_fields_take_effect(tmp_path):
    # Kp 4 LSB in the acquire field alone moves it by several cells in the first cycles
    codes = burst_cycles(tmp_path, 2 | 6 << 3 | 4 << 8 | 2 << 11)
    assert max(codes[:8]) - min(codes[:8]) >= 6
