// ==============================================================================
// fine_decoder.sv     Row-column thermometer for the fine bank
// ==============================================================================
`timescale 1ns / 1ps

// Cell row*8 + column sits on ring node column, so code c fills whole rows
// below c/8 and then the first c mod 8 nodes of row c/8.

module fine_decoder #(
  parameter int RESET_CODE = 32
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [6:0]  code_next,
  output logic [63:0] fine_en
);

  localparam logic [63:0] RESET_CELLS = (RESET_CODE >= 64) ? '1 : (64'd1 << RESET_CODE) - 64'd1;

  logic [3:0]  row;
  logic [2:0]  column;
  logic [7:0]  row_full;
  logic [7:0]  row_partial;
  logic [7:0]  column_on;
  logic [63:0] enable;

  assign row    = code_next[6:3];
  assign column = code_next[2:0];

  // ---------------------------------------------------------------------------
  // Row and column thermometers
  // ---------------------------------------------------------------------------
  always_comb begin
    for (int r = 0; r < 8; r++) begin
      row_full[r]    = (4'(r) < row);
      row_partial[r] = (4'(r) == row);
    end
    for (int k = 0; k < 8; k++) column_on[k] = (3'(k) < column);

    for (int r = 0; r < 8; r++)
      for (int k = 0; k < 8; k++)
        enable[r*8 + k] = row_full[r] | (row_partial[r] & column_on[k]);
  end

  // ---------------------------------------------------------------------------
  // Output latches
  // ---------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) fine_en <= RESET_CELLS;
    else        fine_en <= enable;
  end

endmodule
