// ==============================================================================
// sigma_delta.sv      First-order modulator to integer fine code
// ==============================================================================
`timescale 1ns / 1ps

// The residue is fed back, so the mean code equals the mean level. A level of
// at most 64.0 plus a residue below one LSB never floors above code 64.

module sigma_delta #(
  parameter  int FRAC_BITS  = 12,
  parameter  int RESET_CODE = 32,
  localparam int WIDTH      = FRAC_BITS + 7
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] level,
  output logic [6:0]       code_next,
  output logic [6:0]       code
);

  logic [FRAC_BITS-1:0] residue;
  logic [WIDTH-1:0]     total;

  assign total     = level + WIDTH'(residue);
  assign code_next = total[WIDTH-1:FRAC_BITS];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      residue <= '0;
      code    <= 7'(RESET_CODE);
    end else begin
      residue <= total[FRAC_BITS-1:0];
      code    <= code_next;
    end
  end

endmodule
