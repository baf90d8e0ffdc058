// ==============================================================================
// pd_capture.sv       Falling-edge capture of the phase detector
// ==============================================================================
`timescale 1ns / 1ps

// pd_early settles only tens of picoseconds after ref_clk rises, so it is
// sampled half a cycle later and the rising-edge logic reads this flop.

module pd_capture (
  input  logic clk,
  input  logic rst_n,
  input  logic pd_early,
  output logic early
);

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) early <= 1'b0;
    else        early <= pd_early;
  end

endmodule
