// ==============================================================================
// core_cosim.sv       loop_core packed for ngspice d_cosim
// ==============================================================================
// Ports are packed into vectors taken in declaration order, with the first
// listed d_cosim node on the most significant bit. The Icarus shim carries at
// most 32 bits a port, so fine_en leaves as two halves.
`timescale 1ns / 1ps

module core_cosim #(
  parameter int KP_ACQUIRE = 4,
  parameter int KI_ACQUIRE = 2,
  parameter int KP_TRACK   = 1,
  parameter int KI_TRACK   = 6,
  parameter int ACQUIRE    = 8,
  parameter int RESET_CODE = 32,
  parameter int PRESET     = 32 << 12
) (
  input  logic [2:0]  inputs,
  output logic [31:0] cells_high,
  output logic [31:0] cells_low,
  output logic [6:0]  code
);

  logic        clk;
  logic        rst_n;
  logic        pd_early;
  logic        preset_pending;
  logic [9:0]  cycles;
  logic        tracking;
  logic [63:0] fine_en;

  assign {rst_n, pd_early, clk}   = inputs;
  assign {cells_high, cells_low} = fine_en;
  assign tracking                = (cycles >= 10'(ACQUIRE));

  // preset load and acquire count
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      preset_pending <= 1'b1;
      cycles         <= '0;
    end else begin
      preset_pending <= 1'b0;
      if (!tracking) cycles <= cycles + 10'd1;
    end
  end

  loop_core #(.FRAC_BITS(12), .RESET_CODE(RESET_CODE)) core (
    .clk          (clk),
    .rst_n        (rst_n),
    .pd_early     (pd_early),
    .kp_sel       (tracking ? 3'(KP_TRACK) : 3'(KP_ACQUIRE)),
    .ki_sel       (tracking ? 4'(KI_TRACK) : 4'(KI_ACQUIRE)),
    .preset_load  (preset_pending),
    .preset_value (19'(PRESET)),
    .code         (code),
    .fine_en      (fine_en)
  );

endmodule
