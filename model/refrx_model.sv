// ==============================================================================
// refrx_model.sv      Reference receiver as a fixed delay
// ==============================================================================
`timescale 1ns / 1fs

module refrx_model (
  input  logic ref_in,
  output logic ref_clk
);

  real delay_ns = 0.0;

  always @(ref_in) ref_clk <= #(delay_ns) ref_in;

endmodule
