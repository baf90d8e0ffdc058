// ==============================================================================
// qec_trim.sv         Quadrature trim search with chopped passes
// ==============================================================================
`timescale 1ns / 1ps

// qec_out high with chop low is read as Q lagging I by more than 90 degrees,
// which a higher trim code corrects by loading I and IB and unloading Q and QB.
// That sign follows from the trim loads and has not been checked on
// transistors. Chop exchanges Q and QB at the detector, which inverts the sense
// and leaves the comparator's own offset alone, so the mean of the two passes
// cancels that offset and the I/Q duty difference.
//
// A pass that ends at code 0 or 31 has railed. Its rail still goes into the
// mean, which leaves less error than the other pass alone, and railed is set
// until the next search starts. Both passes at one rail give that rail.

module qec_trim #(
  parameter int SETTLE_CYCLES = 12,
  parameter int VOTES         = 7
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       start,
  input  logic       load,
  input  logic [4:0] load_value,
  input  logic       qec,
  output logic [4:0] trim,
  output logic       chop,
  output logic       done,
  output logic       railed
);

  typedef enum logic [1:0] {
    IDLE,
    SETTLE,
    VOTE
  } state_t;

  state_t     state;
  logic [2:0] bit_index;
  logic [4:0] decided;
  logic [4:0] first_pass;
  logic [4:0] timer;
  logic [3:0] votes;
  logic       raise;
  logic       keep;
  logic [4:0] decided_next;
  logic [4:0] pass_mean;
  logic       at_rail;

  // ---------------------------------------------------------------------------
  // Bit decision
  // ---------------------------------------------------------------------------
  always_comb begin
    raise        = qec ^ chop;
    keep         = (votes + 4'(raise)) > 4'(VOTES / 2);
    decided_next = keep ? trim : decided;
    pass_mean    = 5'(({1'b0, first_pass} + {1'b0, decided_next} + 6'd1) >> 1);
    at_rail      = decided_next == 5'd0 || decided_next == 5'd31;
  end

  // ---------------------------------------------------------------------------
  // Two passes of successive approximation
  // ---------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      bit_index  <= '0;
      decided    <= '0;
      first_pass <= '0;
      timer      <= '0;
      votes      <= '0;
      trim       <= 5'd16;
      chop       <= 1'b0;
      done       <= 1'b0;
      railed     <= 1'b0;
    end else begin
      done <= 1'b0;

      if (!enable) begin
        state <= IDLE;
        chop  <= 1'b0;
        if (load) trim <= load_value;
      end else if (start) begin
        state     <= SETTLE;
        chop      <= 1'b0;
        bit_index <= 3'd4;
        decided   <= 5'd0;
        trim      <= 5'd16;
        timer     <= 5'(SETTLE_CYCLES - 1);
        railed    <= 1'b0;
      end else begin
        case (state)
          SETTLE:
            if (timer == '0) begin
              state <= VOTE;
              timer <= 5'(VOTES - 1);
              votes <= '0;
            end else begin
              timer <= timer - 5'd1;
            end

          VOTE:
            if (timer != '0) begin
              timer <= timer - 5'd1;
              votes <= votes + 4'(raise);
            end else if (bit_index != '0) begin
              state     <= SETTLE;
              timer     <= 5'(SETTLE_CYCLES - 1);
              bit_index <= bit_index - 3'd1;
              decided   <= decided_next;
              trim      <= decided_next | (5'd1 << (bit_index - 3'd1));
            end else if (!chop) begin
              state      <= SETTLE;
              timer      <= 5'(SETTLE_CYCLES - 1);
              first_pass <= decided_next;
              railed     <= at_rail;
              chop       <= 1'b1;
              bit_index  <= 3'd4;
              decided    <= 5'd0;
              trim       <= 5'd16;
            end else begin
              state  <= IDLE;
              chop   <= 1'b0;
              trim   <= pass_mean;
              done   <= 1'b1;
              railed <= railed | at_rail;
            end

          default: ;
        endcase
      end
    end
  end

endmodule
