// ==============================================================================
// lock_detect.sv      Lock and loss-of-lock detection
// ==============================================================================
`timescale 1ns / 1ps

// A slip moves the 64-cycle count by half the ratio, six counts or more, so a
// tolerance of two keeps one count of phase quantisation from passing for a
// slip. A window with a slip clears lock at once, and a slip is confirmed when
// two windows in a row show it.
//
// A window fails on an early-late balance over BALANCE_LIMIT or a run over
// RUN_LIMIT. A locked loop at the reset tracking gains with the jitter
// budget's noise still fails a window now and then at ff and ff_hot, when
// the DCO's slow wander outruns the integrator, and with that noise 3 dB
// higher it failed up to five in a row and made runs of up to 144 at ff_hot
// (design notes section 4.1.1). Lock therefore falls on FAIL_WINDOWS failed
// windows in a row, or at once on a run over CLEAR_RUN. A loop that does not
// follow a frequency error of 0.1 % or more decides one way every cycle, so
// it clears lock CLEAR_RUN cycles after its decisions turn.

module lock_detect #(
  parameter int RUN_LIMIT      = 80,
  parameter int BALANCE_LIMIT  = 56,
  parameter int FAIL_WINDOWS   = 8,
  parameter int CLEAR_RUN      = 200,
  parameter int SLIP_TOLERANCE = 2,
  parameter int RAIL_CYCLES    = 256
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        rail_enable,
  input  logic        early,
  input  logic [6:0]  code,
  input  logic        window,
  input  logic        count_done,
  input  logic [11:0] count_value,
  input  logic [11:0] count_target,
  output logic        count_start,
  output logic        lock,
  output logic        loss
);

  logic       waiting;
  logic       last_early;
  logic [7:0] run_length;
  logic       run_fault;
  logic [2:0] fail_count;
  logic [6:0] early_count;
  logic [6:0] late_count;
  logic       slipped;
  logic [8:0] rail_timer;

  logic       result;
  logic       run_over;
  logic       run_clear;
  logic       failed;
  logic       balanced;
  logic       slip;
  logic       at_rail;

  // ---------------------------------------------------------------------------
  // Window figures
  // ---------------------------------------------------------------------------
  always_comb begin
    result    = count_done && !count_start;
    run_over  = run_length > 8'(RUN_LIMIT);
    run_clear = run_length > 8'(CLEAR_RUN);
    balanced  = (early_count >= late_count) ? (early_count - late_count) <= 7'(BALANCE_LIMIT)
                                            : (late_count - early_count) <= 7'(BALANCE_LIMIT);
    slip      = (count_value > count_target + 12'(SLIP_TOLERANCE)) ||
                (count_value + 12'(SLIP_TOLERANCE) < count_target);
    at_rail   = (code == 7'd0) || (code == 7'd64);
    failed    = !balanced || run_fault || run_over;
  end

  // ---------------------------------------------------------------------------
  // Decisions, runs and windows
  // ---------------------------------------------------------------------------
  // Lock rises on a passed window with no slip. It falls on a slip, on the
  // last of FAIL_WINDOWS failed windows in a row, or at once on a run over
  // CLEAR_RUN, and none of these sets loss. fail_count holds the failed
  // windows in a row, up to FAIL_WINDOWS - 1, so FAIL_WINDOWS is 1 to 8.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      waiting     <= 1'b0;
      last_early  <= 1'b0;
      run_length  <= '0;
      run_fault   <= 1'b0;
      fail_count  <= '0;
      early_count <= '0;
      late_count  <= '0;
      slipped     <= 1'b0;
      count_start <= 1'b0;
      lock        <= 1'b0;
    end else begin
      count_start <= 1'b0;

      if (!enable) begin
        waiting     <= 1'b0;
        run_length  <= '0;
        run_fault   <= 1'b0;
        fail_count  <= '0;
        slipped     <= 1'b0;
        lock        <= 1'b0;
      end else begin
        last_early <= early;
        if (run_length == '0 || early != last_early)
          run_length <= 8'd1;
        else if (run_length != '1)
          run_length <= run_length + 8'd1;

        if (run_over)
          run_fault <= 1'b1;

        if (window) begin
          early_count <= early_count + 7'(early);
          late_count  <= late_count + 7'(!early);
        end

        if (!waiting) begin
          waiting     <= 1'b1;
          count_start <= 1'b1;
          early_count <= '0;
          late_count  <= '0;
        end else if (result) begin
          if (slip || (failed && fail_count == 3'(FAIL_WINDOWS - 1)))
            lock <= 1'b0;
          else if (!failed)
            lock <= 1'b1;
          if (!failed)
            fail_count <= '0;
          else if (fail_count != 3'(FAIL_WINDOWS - 1))
            fail_count <= fail_count + 3'd1;
          slipped     <= slip;
          run_fault   <= 1'b0;
          early_count <= '0;
          late_count  <= '0;
          count_start <= 1'b1;
        end

        if (run_clear)
          lock <= 1'b0;
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Loss of lock
  // ---------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rail_timer <= '0;
      loss       <= 1'b0;
    end else begin
      loss <= 1'b0;

      if (!rail_enable || !at_rail) begin
        rail_timer <= '0;
      end else if (rail_timer == 9'(RAIL_CYCLES - 1)) begin
        rail_timer <= '0;
        loss       <= 1'b1;
      end else begin
        rail_timer <= rail_timer + 9'd1;
      end

      if (enable && result && slip && slipped)
        loss <= 1'b1;
    end
  end

endmodule
