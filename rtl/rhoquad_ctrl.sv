// ==============================================================================
// rhoquad_ctrl.sv     Loop logic of the clock generator
// ==============================================================================
`timescale 1ns / 1ps

// medium is a reserved word of the language (a charge strength), so that port
// is an escaped identifier. Connect it by name as .\medium (signal), with the
// space before the parenthesis.

module rhoquad_ctrl (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        pd_early,
  input  logic [11:0] count,
  input  logic        qec_out,
  output logic [3:0]  bias,
  output logic [4:0]  \medium ,
  output logic [63:0] fine_en,
  output logic [4:0]  trim,
  output logic        chop,
  output logic [1:0]  div_sel,
  output logic        div_restart,
  output logic        count_enable,
  output logic        count_clear,
  output logic        bias_settle,
  input  logic        reg_write,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic        lock,
  output logic        loss_of_lock,
  output logic        cal_fail
);

  localparam int FRAC_BITS = 12;
  localparam int WIDTH     = FRAC_BITS + 7;

  localparam logic [WIDTH-1:0] MID_LEVEL = WIDTH'(32) << FRAC_BITS;

  logic [1:0]       reset_chain;
  logic             reset_n;

  logic             early;
  logic             qec;

  logic [1:0]       div_mode;
  logic [2:0]       kp_sel;
  logic [3:0]       ki_shift;
  logic [2:0]       acquire_kp_sel;
  logic [3:0]       acquire_ki_shift;
  logic [3:0]       ovr_bias;
  logic [4:0]       ovr_medium;
  logic [6:0]       ovr_fine;
  logic [11:0]      ovr_frac;
  logic [4:0]       ovr_trim;
  logic [9:0]       acquire_length;
  logic [9:0]       bias_settle_cycles;
  logic             warm_restart;
  logic             warm_request;
  logic             cold_request;
  logic             hold;
  logic             trim_skip;
  logic             mode_written;

  logic [4:0]       medium_code;
  logic [3:0]       step;
  logic             code_load;
  logic             band_preset;
  logic             band_enable;
  logic             band_start;
  logic             trim_center;
  logic             trim_enable;
  logic             trim_start;
  logic             restart_start;
  logic             pi_hold;
  logic             pi_preset;
  logic             pi_preset_override;
  logic             acquire_gains;
  logic             lock_enable;
  logic             rail_enable;
  logic             lock_ready;
  logic             bias_settled;

  logic             band_done;
  logic             band_fail;
  logic             band_medium;
  logic             band_count_start;
  logic             band_count_long;
  logic             lock_count_start;
  logic             lock_detected;
  logic             loss;
  logic             trim_done;
  logic             trim_railed;
  logic             restart_ready;

  logic             count_start;
  logic [1:0]       count_length;
  logic             count_done;
  logic [11:0]      count_value;

  logic [4:0]       ratio;
  logic [11:0]      target_short;
  logic [11:0]      target_window;
  logic [11:0]      target_long;

  logic [2:0]       kp_loop;
  logic [3:0]       ki_loop;
  logic [WIDTH-1:0] preset_level;
  logic [WIDTH-1:0] level;
  logic [WIDTH-1:0] integrator;
  logic [6:0]       code_next;
  logic [6:0]       code;

  // ---------------------------------------------------------------------------
  // Reset release
  // ---------------------------------------------------------------------------
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) reset_chain <= 2'b00;
    else        reset_chain <= {reset_chain[0], 1'b1};
  end

  assign reset_n = reset_chain[1];

  // ---------------------------------------------------------------------------
  // Falling-edge inputs
  // ---------------------------------------------------------------------------
  pd_capture capture_pd (
    .clk      (ref_clk),
    .rst_n    (reset_n),
    .pd_early (pd_early),
    .early    (early)
  );

  pd_capture capture_qec (
    .clk      (ref_clk),
    .rst_n    (reset_n),
    .pd_early (qec_out),
    .early    (qec)
  );

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------
  ctrl_regs regs (
    .clk                (ref_clk),
    .rst_n              (reset_n),
    .reg_write          (reg_write),
    .reg_addr           (reg_addr),
    .reg_wdata          (reg_wdata),
    .reg_rdata          (reg_rdata),
    .lock               (lock),
    .bias_settled       (bias_settled),
    .trim_railed        (trim_railed),
    .loss_event         (loss),
    .cal_fail           (cal_fail),
    .step               (step),
    .bias               (bias),
    .medium_code        (medium_code),
    .trim               (trim),
    .fine_level         (integrator),
    .last_count         (count_value),
    .div_mode           (div_mode),
    .kp_sel             (kp_sel),
    .ki_shift           (ki_shift),
    .acquire_kp_sel     (acquire_kp_sel),
    .acquire_ki_shift   (acquire_ki_shift),
    .ovr_bias           (ovr_bias),
    .ovr_medium         (ovr_medium),
    .ovr_fine           (ovr_fine),
    .ovr_frac           (ovr_frac),
    .ovr_trim           (ovr_trim),
    .acquire_length     (acquire_length),
    .bias_settle_cycles (bias_settle_cycles),
    .warm_restart       (warm_restart),
    .warm_request       (warm_request),
    .cold_request       (cold_request),
    .hold               (hold),
    .trim_skip          (trim_skip),
    .mode_written       (mode_written),
    .loss_of_lock       (loss_of_lock)
  );

  assign div_sel   = div_mode;
  assign \medium  = medium_code;

  // ---------------------------------------------------------------------------
  // Count targets
  // ---------------------------------------------------------------------------
  // The counter sees DCO cycles / 2, so M reference cycles at ratio N give
  // N*M/2 counts.
  always_comb begin
    case (div_mode)
      2'd0:    ratio = 5'd12;
      2'd2:    ratio = 5'd16;
      default: ratio = 5'd14;
    endcase
    target_short  = 12'(ratio) << 4;
    target_window = 12'(ratio) << 5;
    target_long   = 12'(ratio) << 6;
  end

  // ---------------------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------------------
  sequencer sequence_control (
    .clk                (ref_clk),
    .rst_n              (reset_n),
    .cold_request       (cold_request),
    .warm_request       (warm_request),
    .mode_written       (mode_written),
    .hold               (hold),
    .trim_skip          (trim_skip),
    .warm_restart       (warm_restart),
    .acquire_length     (acquire_length),
    .bias_settle_cycles (bias_settle_cycles),
    .band_done          (band_done),
    .band_fail          (band_fail),
    .band_medium        (band_medium),
    .restart_ready      (restart_ready),
    .early              (early),
    .lock               (lock_detected),
    .loss               (loss),
    .trim_done          (trim_done),
    .step               (step),
    .code_load          (code_load),
    .band_preset        (band_preset),
    .band_enable        (band_enable),
    .band_start         (band_start),
    .trim_center        (trim_center),
    .trim_enable        (trim_enable),
    .trim_start         (trim_start),
    .restart_start      (restart_start),
    .pi_hold            (pi_hold),
    .pi_preset          (pi_preset),
    .pi_preset_override (pi_preset_override),
    .acquire_gains      (acquire_gains),
    .lock_enable        (lock_enable),
    .rail_enable        (rail_enable),
    .lock_ready         (lock_ready),
    .bias_settle        (bias_settle),
    .bias_settled       (bias_settled),
    .cal_fail           (cal_fail)
  );

  // ---------------------------------------------------------------------------
  // Band search and edge counts
  // ---------------------------------------------------------------------------
  band_search band (
    .clk          (ref_clk),
    .rst_n        (reset_n),
    .enable       (band_enable),
    .start        (band_start),
    .preset       (band_preset),
    .load         (code_load),
    .load_bias    (ovr_bias),
    .load_medium  (ovr_medium),
    .target_short (target_short),
    .target_long  (target_long),
    .count_done   (count_done),
    .count_value  (count_value),
    .count_start  (band_count_start),
    .count_long   (band_count_long),
    .bias         (bias),
    .medium_code  (medium_code),
    .medium_half  (band_medium),
    .done         (band_done),
    .fail         (band_fail)
  );

  assign count_start  = band_count_start || lock_count_start;
  assign count_length = band_enable ? (band_count_long ? 2'd2 : 2'd0) : 2'd1;

  edge_count counter (
    .clk          (ref_clk),
    .rst_n        (reset_n),
    .cancel       (!band_enable && !lock_enable),
    .start        (count_start),
    .length       (count_length),
    .count        (count),
    .count_enable (count_enable),
    .count_clear  (count_clear),
    .done         (count_done),
    .value        (count_value)
  );

  // ---------------------------------------------------------------------------
  // Divider restart
  // ---------------------------------------------------------------------------
  divider_restart restart (
    .clk         (ref_clk),
    .rst_n       (reset_n),
    .start       (restart_start),
    .div_mode    (div_mode),
    .div_restart (div_restart),
    .ready       (restart_ready)
  );

  // ---------------------------------------------------------------------------
  // Fine loop
  // ---------------------------------------------------------------------------
  assign kp_loop      = acquire_gains ? acquire_kp_sel   : kp_sel;
  assign ki_loop      = acquire_gains ? acquire_ki_shift : ki_shift;
  assign preset_level = pi_preset_override ? {ovr_fine, ovr_frac} : MID_LEVEL;

  pi_filter #(.FRAC_BITS(FRAC_BITS)) filter (
    .clk          (ref_clk),
    .rst_n        (reset_n),
    .early        (early),
    .hold         (pi_hold),
    .kp_sel       (kp_loop),
    .ki_sel       (ki_loop),
    .preset_load  (pi_preset),
    .preset_value (preset_level),
    .level        (level),
    .integrator   (integrator)
  );

  sigma_delta #(.FRAC_BITS(FRAC_BITS)) modulator (
    .clk       (ref_clk),
    .rst_n     (reset_n),
    .level     (level),
    .code_next (code_next),
    .code      (code)
  );

  fine_decoder decoder (
    .clk       (ref_clk),
    .rst_n     (reset_n),
    .code_next (code_next),
    .fine_en   (fine_en)
  );

  // ---------------------------------------------------------------------------
  // Lock detection
  // ---------------------------------------------------------------------------
  lock_detect lock_detector (
    .clk          (ref_clk),
    .rst_n        (reset_n),
    .enable       (lock_enable),
    .rail_enable  (rail_enable),
    .early        (early),
    .code         (code),
    .window       (count_enable),
    .count_done   (count_done),
    .count_value  (count_value),
    .count_target (target_window),
    .count_start  (lock_count_start),
    .lock         (lock_detected),
    .loss         (loss)
  );

  // The trim step follows the first lock of a start, so lock is reported
  // only in a track step after it, from a fresh lock window.
  assign lock = lock_detected && lock_ready;

  // ---------------------------------------------------------------------------
  // Quadrature trim
  // ---------------------------------------------------------------------------
  qec_trim trim_search (
    .clk        (ref_clk),
    .rst_n      (reset_n),
    .enable     (trim_enable),
    .start      (trim_start),
    .load       (code_load || trim_center),
    .load_value (trim_center ? 5'd16 : ovr_trim),
    .qec        (qec),
    .trim       (trim),
    .chop       (chop),
    .done       (trim_done),
    .railed     (trim_railed)
  );

endmodule
