// ==============================================================================
// pi_filter.sv        Bang-bang proportional-integral filter
// ==============================================================================
`timescale 1ns / 1ps

// Levels are unsigned fine codes with FRAC_BITS fractional bits. The integrator
// and its sum with the proportional step both saturate at 0 and 64 cells.

module pi_filter #(
  parameter  int FRAC_BITS   = 12,
  parameter  int RESET_CODE  = 32,
  localparam int WIDTH       = FRAC_BITS + 7
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             early,
  input  logic             hold,
  input  logic [2:0]       kp_sel,
  input  logic [3:0]       ki_sel,
  input  logic             preset_load,
  input  logic [WIDTH-1:0] preset_value,
  output logic [WIDTH-1:0] level,
  output logic [WIDTH-1:0] integrator
);

  // ---------------------------------------------------------------------------
  // Fixed-point constants
  // ---------------------------------------------------------------------------
  localparam int             SUM_WIDTH = WIDTH + 2;
  localparam logic [WIDTH-1:0] ONE     = WIDTH'(1) << FRAC_BITS;
  localparam logic [WIDTH-1:0] RESET_LEVEL = WIDTH'(RESET_CODE) << FRAC_BITS;
  localparam logic [WIDTH-1:0] FULL    = WIDTH'(64) << FRAC_BITS;

  logic [WIDTH-1:0]            integrator_next;
  logic [WIDTH-1:0]            kp_step;
  logic [WIDTH-1:0]            ki_step;
  logic [WIDTH-1:0]            preset_clamped;
  logic signed [SUM_WIDTH-1:0] integrator_sum;
  logic signed [SUM_WIDTH-1:0] level_sum;

  function automatic logic [WIDTH-1:0] saturate(input logic signed [SUM_WIDTH-1:0] value);
    if (value < 0)                            saturate = '0;
    else if (value > $signed({2'b00, FULL}))  saturate = FULL;
    else                                      saturate = WIDTH'(value);
  endfunction

  // ---------------------------------------------------------------------------
  // Gain decode
  // ---------------------------------------------------------------------------
  // kp_sel 5 to 7 act as 4 LSB, and ki_sel outside 2 to 10 clamps to the
  // nearer end, so a bad register write cannot stall or swamp the loop.
  always_comb begin
    case (kp_sel)
      3'd0:    kp_step = ONE >> 3;
      3'd1:    kp_step = ONE >> 2;
      3'd2:    kp_step = ONE >> 1;
      3'd3:    kp_step = ONE;
      default: kp_step = ONE << 2;
    endcase

    if (ki_sel < 4'd2)       ki_step = ONE >> 2;
    else if (ki_sel > 4'd10) ki_step = ONE >> 10;
    else                     ki_step = ONE >> ki_sel;
  end

  // ---------------------------------------------------------------------------
  // Integrator and proportional path
  // ---------------------------------------------------------------------------
  always_comb begin
    preset_clamped  = (preset_value > FULL) ? FULL : preset_value;

    integrator_sum  = early ? $signed({2'b00, integrator}) + $signed({2'b00, ki_step})
                            : $signed({2'b00, integrator}) - $signed({2'b00, ki_step});
    integrator_next = saturate(integrator_sum);

    level_sum       = early ? $signed({2'b00, integrator_next}) + $signed({2'b00, kp_step})
                            : $signed({2'b00, integrator_next}) - $signed({2'b00, kp_step});
    if (preset_load) level = preset_clamped;
    else if (hold)   level = integrator;
    else             level = saturate(level_sum);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)           integrator <= RESET_LEVEL;
    else if (preset_load) integrator <= preset_clamped;
    else if (!hold)       integrator <= integrator_next;
  end

endmodule
