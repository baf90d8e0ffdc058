// ==============================================================================
// divider_restart.sv  Divider restart with aligned release
// ==============================================================================
`timescale 1ns / 1ps

// The release is delayed by a whole number of reference half-cycles per ratio,
// so that the first div rising edge lands on a ref_clk rising edge. Released
// blindly on a rising edge, the first div edge lands 2.27, 1.96 and 1.73 ns
// after a reference edge at x12, x14 and x16, from the divider latencies of the
// first landed design. Released on the falling edge instead, those latencies
// put it 0.27, -0.04 and -0.27 ns from the next rising edge. Replace the three
// release figures once the div678 bench measures the latency on transistors.

module divider_restart #(
  parameter int HOLD_CYCLES     = 4,
  parameter int RELEASE_HALF_12 = 1,
  parameter int RELEASE_HALF_14 = 1,
  parameter int RELEASE_HALF_16 = 1
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [1:0] div_mode,
  output logic       div_restart,
  output logic       ready
);

  localparam int TIMER_WIDTH = 6;

  logic [TIMER_WIDTH-1:0] timer;
  logic [TIMER_WIDTH-1:0] hold_length;
  logic                   odd_release;
  logic                   on_fall;
  logic                   restart_rise;
  logic                   restart_fall;
  logic                   releasing;

  // ---------------------------------------------------------------------------
  // Release point per ratio
  // ---------------------------------------------------------------------------
  always_comb begin
    case (div_mode)
      2'd0: begin
        hold_length = TIMER_WIDTH'(HOLD_CYCLES - 1 + RELEASE_HALF_12 / 2);
        odd_release = (RELEASE_HALF_12 % 2) == 1;
      end
      2'd2: begin
        hold_length = TIMER_WIDTH'(HOLD_CYCLES - 1 + RELEASE_HALF_16 / 2);
        odd_release = (RELEASE_HALF_16 % 2) == 1;
      end
      default: begin
        hold_length = TIMER_WIDTH'(HOLD_CYCLES - 1 + RELEASE_HALF_14 / 2);
        odd_release = (RELEASE_HALF_14 % 2) == 1;
      end
    endcase
  end

  // ---------------------------------------------------------------------------
  // Hold and release
  // ---------------------------------------------------------------------------
  // ready rises one cycle after the release, so the loop's first decision is
  // the one taken on the reference edge that the first div edge meets.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      timer        <= '0;
      on_fall      <= 1'b0;
      restart_rise <= 1'b0;
      releasing    <= 1'b0;
      ready        <= 1'b1;
    end else if (start) begin
      timer        <= hold_length;
      on_fall      <= odd_release;
      restart_rise <= 1'b1;
      releasing    <= 1'b0;
      ready        <= 1'b0;
    end else if (restart_rise) begin
      if (timer == '0) begin
        restart_rise <= 1'b0;
        releasing    <= 1'b1;
      end else begin
        timer <= timer - 1'b1;
      end
    end else if (releasing) begin
      releasing <= 1'b0;
      ready     <= 1'b1;
    end
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) restart_fall <= 1'b0;
    else        restart_fall <= restart_rise;
  end

  // on_fall changes only on a start, which raises the restart anyway, so a
  // select glitch there cannot release the divider early.
  assign div_restart = on_fall ? restart_fall : restart_rise;

endmodule
