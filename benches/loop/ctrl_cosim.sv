// ==============================================================================
// ctrl_cosim.sv       rhoquad_ctrl packed for ngspice d_cosim
// ==============================================================================
// Ports are packed into vectors taken in declaration order, with the first
// listed d_cosim node on the most significant bit. The Icarus shim carries at
// most 32 bits a port, so fine_en leaves as two halves.
//
// The register writes run on a short clock burst that the deck places while
// ref_clk is low, so the whole level need not simulate twelve reference
// cycles of register traffic. Until the first reference edge after the warm
// start, the analog side sees the preset codes and open settle switches,
// because the run starts from the settled operating point of a locked loop.
// The warm start's one-cycle bias-settle step falls inside the burst.
//
// Every output leaves exclusive-ORed with its preset, and the deck inverts
// the bits whose preset is high. d_cosim's outputs read low at the operating
// point, so the level then starts from its preset codes with the dividers
// held in restart.
`timescale 1ns / 1ps

module ctrl_cosim #(
  parameter int MODE       = 1,
  parameter int BIAS       = 0,
  parameter int MEDIUM     = 0,
  parameter int FINE       = 32,
  parameter int FRACTION   = 0,
  parameter int TRIM       = 16,
  parameter int GAIN       = 'h3131,
  parameter int ACQUIRE    = 8,
  parameter int SETTLE     = 1,
  parameter int HOLD       = 0,
  parameter int RESET_CODE = 32
) (
  input  logic [17:0] inputs,
  output logic [31:0] cells_high,
  output logic [31:0] cells_low,
  output logic [29:0] controls
);

  localparam logic [63:0] PRESET_CELLS    = (RESET_CODE >= 64) ? '1 : (64'd1 << RESET_CODE) - 64'd1;
  localparam logic [29:0] PRESET_CONTROLS = {2'b00, 4'd0, 4'd0, 4'b0101, 2'(MODE), 5'(TRIM),
                                             5'(MEDIUM), 4'(BIAS)};
  localparam int          HANDOVER        = 12;

  logic        rst_n;
  logic        burst;
  logic        ref_clk;
  logic        pd_early;
  logic        qec_out;
  logic        restart_in;
  logic [11:0] count;
  logic        clk;

  logic [3:0]  bias;
  logic [4:0]  medium_code;
  logic [63:0] fine_en;
  logic [4:0]  trim;
  logic        chop;
  logic [1:0]  div_sel;
  logic        div_restart;
  logic        count_enable;
  logic        count_clear;
  logic        bias_settle;
  logic        reg_write;
  logic [3:0]  reg_addr;
  logic [15:0] reg_wdata;
  logic [15:0] reg_rdata;
  logic        lock;
  logic        loss_of_lock;
  logic        cal_fail;

  logic [3:0]  edges;
  logic        handover;
  logic        decided;
  logic        first_early;
  logic        changed;
  logic [6:0]  held;
  logic        hold_done;

  assign {rst_n, burst, ref_clk, pd_early, qec_out, restart_in, count} = inputs;
  assign clk = ref_clk | burst;

  rhoquad_ctrl ctrl (
    .ref_clk      (clk),
    .rst_n        (rst_n),
    .pd_early     (pd_early),
    .count        (count),
    .qec_out      (qec_out),
    .bias         (bias),
    .\medium      (medium_code),
    .fine_en      (fine_en),
    .trim         (trim),
    .chop         (chop),
    .div_sel      (div_sel),
    .div_restart  (div_restart),
    .count_enable (count_enable),
    .count_clear  (count_clear),
    .bias_settle  (bias_settle),
    .reg_write    (reg_write),
    .reg_addr     (reg_addr),
    .reg_wdata    (reg_wdata),
    .reg_rdata    (reg_rdata),
    .lock         (lock),
    .loss_of_lock (loss_of_lock),
    .cal_fail     (cal_fail)
  );

  // ---------------------------------------------------------------------------
  // Register writes after reset
  // ---------------------------------------------------------------------------
  // Two edges release the reset inside, then one write an edge, the warm
  // start last. The eleventh edge enters the bias-settle step, since the
  // flag of a settled bias is clear after reset, and the twelfth the acquire
  // step.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)             edges <= '0;
    else if (edges != '1)   edges <= edges + 4'd1;
  end

  always_comb begin
    reg_write = 1'b1;
    reg_addr  = 4'h8;
    reg_wdata = '0;
    case (edges)
      4'd2:    begin reg_addr = 4'h0; reg_wdata = 16'(MODE);                  end
      4'd3:    begin reg_addr = 4'h2; reg_wdata = 16'(BIAS | (MEDIUM << 4));  end
      4'd4:    begin reg_addr = 4'h3; reg_wdata = 16'(FINE);                  end
      4'd5:    begin reg_addr = 4'h4; reg_wdata = 16'(FRACTION);              end
      4'd6:    begin reg_addr = 4'h5; reg_wdata = 16'(TRIM);                  end
      4'd7:    begin reg_addr = 4'h1; reg_wdata = 16'(GAIN);                  end
      4'd8:    begin reg_addr = 4'hC; reg_wdata = 16'(SETTLE);                end
      4'd9:    begin reg_addr = 4'h6; reg_wdata = 16'h8000 | 16'(ACQUIRE);    end
      default: reg_write = 1'b0;
    endcase
  end

  // ---------------------------------------------------------------------------
  // Hand-over to the logic's codes
  // ---------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                             handover <= 1'b0;
    else if (!burst && edges >= HANDOVER)   handover <= 1'b1;
  end

  // ---------------------------------------------------------------------------
  // End of the run
  // ---------------------------------------------------------------------------
  // hold_done rises HOLD reference cycles after the first decision that
  // differs from the first one after the hand-over, so that the deck can stop
  // once the phase error has crossed zero and been held. Decisions are taken
  // on the falling edge, as the logic captures them.
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      decided     <= 1'b0;
      first_early <= 1'b0;
      changed     <= 1'b0;
      held        <= '0;
    end else if (handover) begin
      if (!decided) begin
        decided     <= 1'b1;
        first_early <= pd_early;
      end else if (!changed) begin
        changed <= (pd_early != first_early);
      end else if (held != '1) begin
        held <= held + 7'd1;
      end
    end
  end

  assign hold_done = (HOLD > 0) && changed && (held >= 7'(HOLD));

  assign {cells_high, cells_low} = (handover ? fine_en : PRESET_CELLS) ^ PRESET_CELLS;
  assign controls = {hold_done, handover & bias_settle, reg_rdata[7:4], handover, cal_fail, loss_of_lock,
                     lock,
                     handover ? {chop, count_clear, count_enable, div_restart}
                              : {1'b0, 1'b1, 1'b0, restart_in},
                     handover ? div_sel     : 2'(MODE),
                     handover ? trim        : 5'(TRIM),
                     handover ? medium_code : 5'(MEDIUM),
                     handover ? bias        : 4'(BIAS)} ^ PRESET_CONTROLS;

endmodule
