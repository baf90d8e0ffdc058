// ==============================================================================
// edge_count.sv       Edge-counter window and readout
// ==============================================================================
`timescale 1ns / 1ps

// The ripple counter keeps counting while its own enable latch catches up, so
// the count is taken only after count_enable has been low for four cycles. The
// bits change just after ref_clk rises and are captured on the falling edge.

module edge_count #(
  parameter int CLEAR_CYCLES = 4,
  parameter int WAIT_CYCLES  = 4
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cancel,
  input  logic        start,
  input  logic [1:0]  length,
  input  logic [11:0] count,
  output logic        count_enable,
  output logic        count_clear,
  output logic        done,
  output logic [11:0] value
);

  typedef enum logic [2:0] {
    IDLE,
    CLEAR,
    GAP,
    COUNT,
    SETTLE
  } state_t;

  state_t      state;
  logic [6:0]  timer;
  logic [6:0]  window;
  logic [11:0] captured;

  // ---------------------------------------------------------------------------
  // Window length
  // ---------------------------------------------------------------------------
  always_comb begin
    case (length)
      2'd0:    window = 7'd31;
      2'd1:    window = 7'd63;
      default: window = 7'd127;
    endcase
  end

  // ---------------------------------------------------------------------------
  // Falling-edge capture
  // ---------------------------------------------------------------------------
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) captured <= '0;
    else        captured <= count;
  end

  // ---------------------------------------------------------------------------
  // Clear, count, settle, read
  // ---------------------------------------------------------------------------
  // Clear is held while the new codes settle, then released a cycle before
  // the enable rises so the two never change on the same edge.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      timer        <= '0;
      count_enable <= 1'b0;
      count_clear  <= 1'b0;
      done         <= 1'b0;
      value        <= '0;
    end else begin
      done <= 1'b0;

      if (start) begin
        state        <= CLEAR;
        timer        <= 7'(CLEAR_CYCLES - 1);
        count_enable <= 1'b0;
        count_clear  <= 1'b1;
      end else if (cancel) begin
        state        <= IDLE;
        count_enable <= 1'b0;
        count_clear  <= 1'b0;
      end else begin
        case (state)
          CLEAR:
            if (timer == '0) begin
              state       <= GAP;
              count_clear <= 1'b0;
            end else begin
              timer <= timer - 7'd1;
            end

          GAP: begin
            state        <= COUNT;
            timer        <= window;
            count_enable <= 1'b1;
          end

          COUNT:
            if (timer == '0) begin
              state        <= SETTLE;
              timer        <= 7'(WAIT_CYCLES);
              count_enable <= 1'b0;
            end else begin
              timer <= timer - 7'd1;
            end

          SETTLE:
            if (timer == '0) begin
              state <= IDLE;
              value <= captured;
              done  <= 1'b1;
            end else begin
              timer <= timer - 7'd1;
            end

          default: ;
        endcase
      end
    end
  end

endmodule
