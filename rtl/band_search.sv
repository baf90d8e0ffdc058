// ==============================================================================
// band_search.sv      Bias and medium band search by edge counts
// ==============================================================================
`timescale 1ns / 1ps

// Bias is searched with medium at its fastest code 0 and takes the lowest code
// whose short count reaches the target by MARGIN. The trials look for the
// highest code that misses the margin, so the answer is the code above it, and
// bias 0 gets a count of its own when every trial reaches the margin. Medium is
// then searched with long counts for the slowest band still at or above the
// target, and the search ends on whichever of that band and the next slower
// one counts nearer the target. Successive approximation has measured both of
// those bands by then, except medium 0, which also gets a count of its own.

module band_search #(
  parameter int MARGIN      = 2,
  parameter int KICK_CYCLES = 8
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        start,
  input  logic        preset,
  input  logic        load,
  input  logic [3:0]  load_bias,
  input  logic [4:0]  load_medium,
  input  logic [11:0] target_short,
  input  logic [11:0] target_long,
  input  logic        count_done,
  input  logic [11:0] count_value,
  output logic        count_start,
  output logic        count_long,
  output logic [3:0]  bias,
  output logic [4:0]  medium_code,
  output logic        medium_half,
  output logic        done,
  output logic        fail
);

  typedef enum logic [2:0] {
    IDLE,
    BIAS_TRIAL,
    BIAS_ZERO,
    MEDIUM_TRIAL,
    MEDIUM_ZERO,
    KICK
  } state_t;

  state_t      state;
  state_t      resume;
  logic [2:0]  bit_index;
  logic [3:0]  bias_found;
  logic [4:0]  medium_found;
  logic [11:0] fast_count;
  logic [11:0] slow_count;
  logic        fast_valid;
  logic        slow_valid;
  logic        retried;
  logic [3:0]  kick_timer;

  logic        result;
  logic        too_slow;
  logic        reaches;
  logic [3:0]  bias_next;
  logic [4:0]  medium_next;
  logic [11:0] fast_next;
  logic [11:0] slow_next;
  logic        fast_valid_next;
  logic        slow_valid_next;
  logic [12:0] fast_error;
  logic [12:0] slow_error;
  logic        fast_nearer;
  logic        too_fast;
  logic        zero_nearer;

  function automatic logic [12:0] distance(input logic [11:0] a, input logic [11:0] b);
    distance = (a >= b) ? 13'(a - b) : 13'(b - a);
  endfunction

  // ---------------------------------------------------------------------------
  // Trial decisions
  // ---------------------------------------------------------------------------
  always_comb begin
    result   = count_done && !count_start;
    too_slow = {1'b0, count_value} < {1'b0, target_short} + 13'(MARGIN);
    reaches  = count_value >= target_long;

    bias_next = too_slow ? bias : bias_found;

    medium_next     = reaches ? medium_code : medium_found;
    fast_next       = reaches ? count_value : fast_count;
    fast_valid_next = reaches || fast_valid;
    slow_next       = reaches ? slow_count : count_value;
    slow_valid_next = !reaches || slow_valid;

    fast_error  = distance(fast_next, target_long);
    slow_error  = distance(slow_next, target_long);
    fast_nearer = fast_error <= slow_error;
    too_fast    = {1'b0, fast_next} >= {1'b0, target_long} + 13'(MARGIN);
    zero_nearer = distance(count_value, target_long) <= distance(slow_count, target_long);

    medium_half = (state == MEDIUM_TRIAL) || (state == MEDIUM_ZERO) ||
                  (state == KICK && (resume == MEDIUM_TRIAL || resume == MEDIUM_ZERO));
  end

  // ---------------------------------------------------------------------------
  // Search
  // ---------------------------------------------------------------------------
  // A zero count means a dead or latched ring. The bias code is inverted for
  // KICK_CYCLES to disturb the ring and then restored for one recount. A second
  // zero count in the same search ends it with fail.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      resume       <= IDLE;
      bit_index    <= '0;
      bias_found   <= '0;
      medium_found <= '0;
      fast_count   <= '0;
      slow_count   <= '0;
      fast_valid   <= 1'b0;
      slow_valid   <= 1'b0;
      retried      <= 1'b0;
      kick_timer   <= '0;
      count_start  <= 1'b0;
      count_long   <= 1'b0;
      bias         <= 4'd0;
      medium_code  <= 5'd0;
      done         <= 1'b0;
      fail         <= 1'b0;
    end else begin
      count_start <= 1'b0;
      done        <= 1'b0;
      fail        <= 1'b0;

      if (!enable) begin
        state <= IDLE;
        if (preset) begin
          bias        <= 4'b1000;
          medium_code <= 5'd0;
        end else if (load) begin
          bias        <= load_bias;
          medium_code <= load_medium;
        end
      end else if (start) begin
        state       <= BIAS_TRIAL;
        bit_index   <= 3'd3;
        bias_found  <= 4'd0;
        retried     <= 1'b0;
        bias        <= 4'b1000;
        medium_code <= 5'd0;
        count_long  <= 1'b0;
        count_start <= 1'b1;
      end else if (result && count_value == '0 && state != IDLE && state != KICK) begin
        if (retried) begin
          state <= IDLE;
          fail  <= 1'b1;
        end else begin
          retried    <= 1'b1;
          resume     <= state;
          state      <= KICK;
          kick_timer <= 4'(KICK_CYCLES - 1);
          bias       <= ~bias;
        end
      end else begin
        case (state)
          KICK:
            if (kick_timer == '0) begin
              state       <= resume;
              bias        <= ~bias;
              count_start <= 1'b1;
            end else begin
              kick_timer <= kick_timer - 4'd1;
            end

          BIAS_TRIAL:
            if (result) begin
              if (bit_index != '0) begin
                bias_found  <= bias_next;
                bit_index   <= bit_index - 3'd1;
                bias        <= bias_next | (4'd1 << (bit_index - 3'd1));
                count_start <= 1'b1;
              end else if (bias_next == 4'd15) begin
                state <= IDLE;
                fail  <= 1'b1;
              end else if (bias_next != 4'd0) begin
                state        <= MEDIUM_TRIAL;
                bias         <= bias_next + 4'd1;
                bit_index    <= 3'd4;
                medium_found <= 5'd0;
                medium_code  <= 5'd16;
                fast_valid   <= 1'b0;
                slow_valid   <= 1'b0;
                count_long   <= 1'b1;
                count_start  <= 1'b1;
              end else begin
                state       <= BIAS_ZERO;
                bias        <= 4'd0;
                count_start <= 1'b1;
              end
            end

          BIAS_ZERO:
            if (result) begin
              state        <= MEDIUM_TRIAL;
              bias         <= too_slow ? 4'd1 : 4'd0;
              bit_index    <= 3'd4;
              medium_found <= 5'd0;
              medium_code  <= 5'd16;
              fast_valid   <= 1'b0;
              slow_valid   <= 1'b0;
              count_long   <= 1'b1;
              count_start  <= 1'b1;
            end

          MEDIUM_TRIAL:
            if (result) begin
              medium_found <= medium_next;
              fast_count   <= fast_next;
              fast_valid   <= fast_valid_next;
              slow_count   <= slow_next;
              slow_valid   <= slow_valid_next;
              if (bit_index != '0) begin
                bit_index   <= bit_index - 3'd1;
                medium_code <= medium_next | (5'd1 << (bit_index - 3'd1));
                count_start <= 1'b1;
              end else if (!fast_valid_next) begin
                state       <= MEDIUM_ZERO;
                medium_code <= 5'd0;
                count_start <= 1'b1;
              end else if (!slow_valid_next) begin
                state       <= IDLE;
                medium_code <= medium_next;
                fail        <= too_fast;
                done        <= !too_fast;
              end else begin
                state       <= IDLE;
                medium_code <= fast_nearer ? medium_next : medium_next + 5'd1;
                done        <= 1'b1;
              end
            end

          MEDIUM_ZERO:
            if (result) begin
              state       <= IDLE;
              medium_code <= zero_nearer ? 5'd0 : 5'd1;
              done        <= 1'b1;
            end

          default: ;
        endcase
      end
    end
  end

endmodule
