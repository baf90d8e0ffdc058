// ==============================================================================
// sequencer.sv        Start-up and relock sequencer
// ==============================================================================
`timescale 1ns / 1ps

// hold wins over every request and keeps the sequencer in idle, where the
// codes follow the override registers. A cold start, a warm start, a mode
// write and a loss of lock abort whatever step is running, except that a mode
// write leaves the bias step to finish, because cutting it short would start
// the band search on a ring bias that has not settled.
//
// bias_settle closes the settle switches of the ring bias. It is high from
// reset through the bias step and the bias half of the band search, and falls
// one cycle after the medium half begins, still five cycles before its first
// count window. A warm start before any bias step has finished runs that step
// with the override codes and then enters the acquire step.
//
// An acquire step that follows the band or trim step lasts its length and then
// until the last 16 decisions hold no run over 4 and differ by at most 4, for
// at most OVERTIME_CYCLES more. Handing a loop still pulling in to the tracking
// gains leaves its integrator several cells off, and the tracking Ki then
// takes microseconds to remove that. A warm start keeps the length written.

module sequencer #(
  parameter int ACQUIRE_CYCLES   = 256,
  parameter int REACQUIRE_CYCLES = 64,
  parameter int OVERTIME_CYCLES  = 1024
) (
  input  logic       clk,
  input  logic       rst_n,

  input  logic       cold_request,
  input  logic       warm_request,
  input  logic       mode_written,
  input  logic       hold,
  input  logic       trim_skip,
  input  logic       warm_restart,
  input  logic [9:0] acquire_length,
  input  logic [9:0] bias_settle_cycles,

  input  logic       band_done,
  input  logic       band_fail,
  input  logic       band_medium,
  input  logic       restart_ready,
  input  logic       early,
  input  logic       lock,
  input  logic       loss,
  input  logic       trim_done,

  output logic [3:0] step,
  output logic       code_load,
  output logic       band_preset,
  output logic       band_enable,
  output logic       band_start,
  output logic       trim_center,
  output logic       trim_enable,
  output logic       trim_start,
  output logic       restart_start,
  output logic       pi_hold,
  output logic       pi_preset,
  output logic       pi_preset_override,
  output logic       acquire_gains,
  output logic       lock_enable,
  output logic       rail_enable,
  output logic       lock_ready,
  output logic       bias_settle,
  output logic       bias_settled,
  output logic       cal_fail
);

  // ---------------------------------------------------------------------------
  // Steps as read in STATUS
  // ---------------------------------------------------------------------------
  localparam logic [3:0] STEP_IDLE    = 4'd0;
  localparam logic [3:0] STEP_BIAS    = 4'd1;
  localparam logic [3:0] STEP_BAND    = 4'd2;
  localparam logic [3:0] STEP_ACQUIRE = 4'd3;
  localparam logic [3:0] STEP_TRACK   = 4'd4;
  localparam logic [3:0] STEP_TRIM    = 4'd5;
  localparam logic [3:0] STEP_FAIL    = 4'd6;

  logic [9:0]  timer;
  logic [10:0] overtime;
  logic        trimmed;
  logic        warm_load;
  logic        warm_pending;
  logic        warm_settle;
  logic        running;
  logic        gated;
  logic [15:0] history;
  logic [4:0]  history_count;
  logic        settled;

  function automatic logic quiet(input logic [15:0] decisions);
    logic short_runs;
    short_runs = 1'b1;
    for (int i = 0; i < 12; i++)
      if (decisions[i +: 5] == 5'b11111 || decisions[i +: 5] == 5'b00000) short_runs = 1'b0;
    quiet = short_runs && ($countones(decisions) >= 6) && ($countones(decisions) <= 10);
  endfunction

  // ---------------------------------------------------------------------------
  // Datapath controls
  // ---------------------------------------------------------------------------
  always_comb begin
    warm_settle        = (step == STEP_BIAS) && warm_pending;
    running            = (step == STEP_ACQUIRE) && restart_ready && !restart_start && !warm_load;
    code_load          = (step == STEP_IDLE) || warm_load || warm_settle;
    band_preset        = (step == STEP_BIAS) && !warm_pending;
    band_enable        = (step == STEP_BAND);
    trim_center        = (step == STEP_BIAS) && !warm_pending;
    trim_enable        = (step == STEP_TRIM);
    pi_preset          = (step == STEP_IDLE) || (step == STEP_BIAS) || (step == STEP_BAND) ||
                         warm_load;
    pi_preset_override = (step == STEP_IDLE) || warm_load || warm_settle;
    pi_hold            = !(running || step == STEP_TRACK);
    acquire_gains      = (step == STEP_ACQUIRE);
    lock_enable        = (step == STEP_TRACK);
    rail_enable        = running || (step == STEP_TRACK);
    lock_ready         = (step == STEP_TRACK) && (trimmed || trim_skip);
    cal_fail           = (step == STEP_FAIL);
  end

  assign settled = (history_count == 5'd16) && quiet(history);

  // ---------------------------------------------------------------------------
  // Decision history of the acquire step
  // ---------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history       <= '0;
      history_count <= '0;
    end else if (!running) begin
      history_count <= '0;
    end else begin
      history <= {history[14:0], early};
      if (history_count != 5'd16) history_count <= history_count + 5'd1;
    end
  end

  // ---------------------------------------------------------------------------
  // Step sequence
  // ---------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step          <= STEP_IDLE;
      timer         <= '0;
      overtime      <= '0;
      gated         <= 1'b0;
      trimmed       <= 1'b0;
      warm_load     <= 1'b0;
      warm_pending  <= 1'b0;
      band_start    <= 1'b0;
      trim_start    <= 1'b0;
      restart_start <= 1'b0;
      bias_settle   <= 1'b1;
      bias_settled  <= 1'b0;
    end else begin
      warm_load     <= 1'b0;
      band_start    <= 1'b0;
      trim_start    <= 1'b0;
      restart_start <= 1'b0;

      if (hold) begin
        step         <= STEP_IDLE;
        warm_pending <= 1'b0;
        bias_settle  <= 1'b0;

      end else if (cold_request) begin
        step         <= STEP_BIAS;
        timer        <= bias_settle_cycles - 10'd1;
        warm_pending <= 1'b0;
        bias_settle  <= 1'b1;

      end else if (warm_request && !bias_settled) begin
        step         <= STEP_BIAS;
        timer        <= bias_settle_cycles - 10'd1;
        trimmed      <= 1'b1;
        warm_pending <= 1'b1;
        bias_settle  <= 1'b1;

      end else if (warm_request || (warm_settle && timer == '0)) begin
        step          <= STEP_ACQUIRE;
        timer         <= acquire_length - 10'd1;
        overtime      <= '0;
        gated         <= 1'b0;
        trimmed       <= 1'b1;
        warm_load     <= 1'b1;
        warm_pending  <= 1'b0;
        restart_start <= warm_restart;
        bias_settle   <= 1'b0;
        bias_settled  <= 1'b1;

      end else if ((mode_written && step != STEP_IDLE && step != STEP_BIAS) ||
                   (loss && (step == STEP_ACQUIRE || step == STEP_TRACK))) begin
        step        <= STEP_BAND;
        trimmed     <= 1'b0;
        band_start  <= 1'b1;
        bias_settle <= 1'b1;

      end else begin
        case (step)
          STEP_BIAS:
            if (timer == '0) begin
              step         <= STEP_BAND;
              trimmed      <= 1'b0;
              band_start   <= 1'b1;
              bias_settled <= 1'b1;
            end else begin
              timer <= timer - 10'd1;
            end

          STEP_BAND:
            if (band_fail) begin
              step        <= STEP_FAIL;
              bias_settle <= 1'b0;
            end else if (band_done) begin
              step          <= STEP_ACQUIRE;
              timer         <= 10'(ACQUIRE_CYCLES - 1);
              overtime      <= '0;
              gated         <= 1'b1;
              restart_start <= 1'b1;
              bias_settle   <= 1'b0;
            end else if (band_medium && !band_start) begin
              bias_settle <= 1'b0;
            end

          STEP_ACQUIRE:
            if (running) begin
              if (timer != '0)
                timer <= timer - 10'd1;
              else if (!gated || settled || overtime == 11'(OVERTIME_CYCLES - 1))
                step <= STEP_TRACK;
              else
                overtime <= overtime + 11'd1;
            end

          STEP_TRACK:
            if (lock && !trimmed && !trim_skip) begin
              step       <= STEP_TRIM;
              trim_start <= 1'b1;
            end

          STEP_TRIM:
            if (trim_done) begin
              step          <= STEP_ACQUIRE;
              timer         <= 10'(REACQUIRE_CYCLES - 1);
              overtime      <= '0;
              gated         <= 1'b1;
              trimmed       <= 1'b1;
              restart_start <= 1'b1;
            end

          default: ;
        endcase
      end
    end
  end

endmodule
