// ==============================================================================
// loop_core.sv        Fine-loop filter, modulator and decoder
// ==============================================================================
`timescale 1ns / 1ps

// A decision sampled on the falling edge reaches fine_en on the next rising
// edge, one reference cycle after the detector fired.

module loop_core #(
  parameter  int FRAC_BITS  = 12,
  parameter  int RESET_CODE = 32,
  localparam int WIDTH      = FRAC_BITS + 7
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             pd_early,
  input  logic [2:0]       kp_sel,
  input  logic [3:0]       ki_sel,
  input  logic             preset_load,
  input  logic [WIDTH-1:0] preset_value,
  output logic [6:0]       code,
  output logic [63:0]      fine_en
);

  logic             early;
  logic [WIDTH-1:0] level;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [WIDTH-1:0] integrator;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [6:0]       code_next;

  pd_capture capture (
    .clk      (clk),
    .rst_n    (rst_n),
    .pd_early (pd_early),
    .early    (early)
  );

  pi_filter #(.FRAC_BITS(FRAC_BITS), .RESET_CODE(RESET_CODE)) filter (
    .clk          (clk),
    .rst_n        (rst_n),
    .early        (early),
    .hold         (1'b0),
    .kp_sel       (kp_sel),
    .ki_sel       (ki_sel),
    .preset_load  (preset_load),
    .preset_value (preset_value),
    .level        (level),
    .integrator   (integrator)
  );

  sigma_delta #(.FRAC_BITS(FRAC_BITS), .RESET_CODE(RESET_CODE)) modulator (
    .clk       (clk),
    .rst_n     (rst_n),
    .level     (level),
    .code_next (code_next),
    .code      (code)
  );

  fine_decoder #(.RESET_CODE(RESET_CODE)) decoder (
    .clk       (clk),
    .rst_n     (rst_n),
    .code_next (code_next),
    .fine_en   (fine_en)
  );

endmodule
