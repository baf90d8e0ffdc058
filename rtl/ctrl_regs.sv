// ==============================================================================
// ctrl_regs.sv        Register block of the loop logic
// ==============================================================================
`timescale 1ns / 1ps

// A write out of range is clamped or refused and sets reg_error. Requests
// leave as one-cycle pulses on the edge after the write, when the fields they
// depend on already hold the new values.

module ctrl_regs (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        reg_write,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,

  input  logic        lock,
  input  logic        bias_settled,
  input  logic        trim_railed,
  input  logic        loss_event,
  input  logic        cal_fail,
  input  logic [3:0]  step,
  input  logic [3:0]  bias,
  input  logic [4:0]  medium_code,
  input  logic [4:0]  trim,
  // The three lowest fraction bits are not read back.
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [18:0] fine_level,
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic [11:0] last_count,

  output logic [1:0]  div_mode,
  output logic [2:0]  kp_sel,
  output logic [3:0]  ki_shift,
  output logic [2:0]  acquire_kp_sel,
  output logic [3:0]  acquire_ki_shift,
  output logic [3:0]  ovr_bias,
  output logic [4:0]  ovr_medium,
  output logic [6:0]  ovr_fine,
  output logic [11:0] ovr_frac,
  output logic [4:0]  ovr_trim,
  output logic [9:0]  acquire_length,
  output logic [9:0]  bias_settle_cycles,
  output logic        warm_restart,
  output logic        warm_request,
  output logic        cold_request,
  output logic        hold,
  output logic        trim_skip,
  output logic        mode_written,
  output logic        loss_of_lock
);

  // ---------------------------------------------------------------------------
  // Addresses
  // ---------------------------------------------------------------------------
  localparam logic [3:0] ADDR_MODE     = 4'h0;
  localparam logic [3:0] ADDR_GAIN     = 4'h1;
  localparam logic [3:0] ADDR_OVR_BAND = 4'h2;
  localparam logic [3:0] ADDR_OVR_FINE = 4'h3;
  localparam logic [3:0] ADDR_OVR_FRAC = 4'h4;
  localparam logic [3:0] ADDR_OVR_TRIM = 4'h5;
  localparam logic [3:0] ADDR_WARM     = 4'h6;
  localparam logic [3:0] ADDR_CONTROL  = 4'h7;
  localparam logic [3:0] ADDR_STATUS   = 4'h8;
  localparam logic [3:0] ADDR_CODES    = 4'h9;
  localparam logic [3:0] ADDR_FINE     = 4'hA;
  localparam logic [3:0] ADDR_COUNT    = 4'hB;
  localparam logic [3:0] ADDR_SETTLE   = 4'hC;

  logic [15:0] data;

  logic [1:0]  mode_field;
  logic [2:0]  kp_field;
  logic [3:0]  ki_field;
  logic [2:0]  acquire_kp_field;
  logic [3:0]  acquire_ki_field;
  logic [6:0]  fine_field;
  logic [9:0]  length_field;
  logic        write_error;
  logic        gain_error;
  logic [2:0]  kp_clamped;
  logic [3:0]  ki_clamped;
  logic [2:0]  acquire_kp_clamped;
  logic [3:0]  acquire_ki_clamped;
  logic [6:0]  fine_clamped;
  logic [9:0]  length_clamped;
  logic [9:0]  settle_clamped;
  logic        started;
  logic        reg_error;
  logic [15:0] fine_readback;

  // ---------------------------------------------------------------------------
  // Range checks
  // ---------------------------------------------------------------------------
  assign data             = reg_wdata;
  assign mode_field       = data[1:0];
  assign kp_field         = data[2:0];
  assign ki_field         = data[6:3];
  assign acquire_kp_field = data[10:8];
  assign acquire_ki_field = data[14:11];
  assign fine_field       = data[6:0];
  assign length_field     = data[9:0];

  always_comb begin
    kp_clamped         = (kp_field > 3'd4) ? 3'd4 : kp_field;
    ki_clamped         = (ki_field < 4'd2) ? 4'd2 : (ki_field > 4'd10) ? 4'd10 : ki_field;
    acquire_kp_clamped = (acquire_kp_field > 3'd4) ? 3'd4 : acquire_kp_field;
    acquire_ki_clamped = (acquire_ki_field < 4'd2)  ? 4'd2  :
                         (acquire_ki_field > 4'd10) ? 4'd10 : acquire_ki_field;
    fine_clamped       = (fine_field > 7'd64) ? 7'd64 : fine_field;
    length_clamped     = (length_field < 10'd8)   ? 10'd8   :
                         (length_field > 10'd512) ? 10'd512 : length_field;
    settle_clamped     = (length_field == 10'd0) ? 10'd1 : length_field;
    gain_error         = (kp_field > 3'd4) || (ki_field < 4'd2) || (ki_field > 4'd10) ||
                         (acquire_kp_field > 3'd4) || (acquire_ki_field < 4'd2) ||
                         (acquire_ki_field > 4'd10);

    case (reg_addr)
      ADDR_MODE:     write_error = (mode_field == 2'd3);
      ADDR_GAIN:     write_error = gain_error;
      ADDR_OVR_FINE: write_error = (fine_field > 7'd64);
      ADDR_WARM:     write_error = (length_field < 10'd8) || (length_field > 10'd512);
      ADDR_SETTLE:   write_error = (length_field == 10'd0);
      ADDR_OVR_BAND,
      ADDR_OVR_FRAC,
      ADDR_OVR_TRIM,
      ADDR_CONTROL,
      ADDR_STATUS:   write_error = 1'b0;
      default:       write_error = 1'b1;
    endcase
  end

  // ---------------------------------------------------------------------------
  // Writable fields
  // ---------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      div_mode           <= 2'd1;
      kp_sel             <= 3'd1;
      ki_shift           <= 4'd6;
      acquire_kp_sel     <= 3'd4;
      acquire_ki_shift   <= 4'd2;
      ovr_bias           <= 4'd0;
      ovr_medium         <= 5'd0;
      ovr_fine           <= 7'd32;
      ovr_frac           <= 12'd0;
      ovr_trim           <= 5'd16;
      acquire_length     <= 10'd64;
      bias_settle_cycles <= 10'd125;
      warm_restart       <= 1'b0;
      hold               <= 1'b0;
      trim_skip          <= 1'b0;
    end else if (reg_write) begin
      case (reg_addr)
        ADDR_MODE:     if (mode_field != 2'd3) div_mode <= mode_field;
        ADDR_GAIN:     begin
                         kp_sel           <= kp_clamped;
                         ki_shift         <= ki_clamped;
                         acquire_kp_sel   <= acquire_kp_clamped;
                         acquire_ki_shift <= acquire_ki_clamped;
                       end
        ADDR_OVR_BAND: begin
                         ovr_bias   <= data[3:0];
                         ovr_medium <= data[8:4];
                       end
        ADDR_OVR_FINE: ovr_fine <= fine_clamped;
        ADDR_OVR_FRAC: ovr_frac <= data[11:0];
        ADDR_OVR_TRIM: ovr_trim <= data[4:0];
        ADDR_WARM:     begin
                         acquire_length <= length_clamped;
                         warm_restart   <= data[14];
                       end
        ADDR_SETTLE:   bias_settle_cycles <= settle_clamped;
        ADDR_CONTROL:  begin
                         hold      <= data[1];
                         trim_skip <= data[2];
                       end
        default:       ;
      endcase
    end
  end

  // ---------------------------------------------------------------------------
  // Requests
  // ---------------------------------------------------------------------------
  // The first edge after reset release raises a cold start.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      started      <= 1'b0;
      cold_request <= 1'b0;
      warm_request <= 1'b0;
      mode_written <= 1'b0;
    end else begin
      started      <= 1'b1;
      cold_request <= !started || (reg_write && reg_addr == ADDR_CONTROL && data[0]);
      warm_request <= reg_write && reg_addr == ADDR_WARM && data[15];
      mode_written <= reg_write && reg_addr == ADDR_MODE && mode_field != 2'd3;
    end
  end

  // ---------------------------------------------------------------------------
  // Sticky flags
  // ---------------------------------------------------------------------------
  // A new event wins over a clear written in the same cycle.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      loss_of_lock <= 1'b0;
      reg_error    <= 1'b0;
    end else begin
      if (loss_event)
        loss_of_lock <= 1'b1;
      else if (reg_write && reg_addr == ADDR_STATUS && data[1])
        loss_of_lock <= 1'b0;

      if (reg_write && write_error)
        reg_error <= 1'b1;
      else if (reg_write && reg_addr == ADDR_STATUS && data[3])
        reg_error <= 1'b0;
    end
  end

  // ---------------------------------------------------------------------------
  // Read mux
  // ---------------------------------------------------------------------------
  assign fine_readback = {fine_level[11:3], fine_level[18:12]};

  always_comb begin
    case (reg_addr)
      ADDR_MODE:     reg_rdata = {14'd0, div_mode};
      ADDR_GAIN:     reg_rdata = {1'b0, acquire_ki_shift, acquire_kp_sel, 1'b0, ki_shift, kp_sel};
      ADDR_OVR_BAND: reg_rdata = {7'd0, ovr_medium, ovr_bias};
      ADDR_OVR_FINE: reg_rdata = {9'd0, ovr_fine};
      ADDR_OVR_FRAC: reg_rdata = {4'd0, ovr_frac};
      ADDR_OVR_TRIM: reg_rdata = {11'd0, ovr_trim};
      ADDR_WARM:     reg_rdata = {1'b0, warm_restart, 4'd0, acquire_length};
      ADDR_CONTROL:  reg_rdata = {13'd0, trim_skip, hold, 1'b0};
      ADDR_STATUS:   reg_rdata = {6'd0, trim_railed, bias_settled, step, reg_error, cal_fail, loss_of_lock, lock};
      ADDR_CODES:    reg_rdata = {2'd0, trim, medium_code, bias};
      ADDR_FINE:     reg_rdata = fine_readback;
      ADDR_COUNT:    reg_rdata = {4'd0, last_count};
      ADDR_SETTLE:   reg_rdata = {6'd0, bias_settle_cycles};
      default:       reg_rdata = 16'd0;
    endcase
  end

endmodule
