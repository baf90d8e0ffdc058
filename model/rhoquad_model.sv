// ==============================================================================
// rhoquad_model.sv    Block models around the real rhoquad_ctrl
// ==============================================================================
`timescale 1ns / 1fs

module rhoquad_model (
  input  logic        ref_in,
  input  logic        rst_n,
  input  logic        reg_write,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic        lock,
  output logic        loss_of_lock,
  output logic        cal_fail,
  input  real         vdd,
  input  real         temp
);

  logic        ref_clk;
  logic        pd_early;
  logic [11:0] count;
  logic        qec_out;

  // Nets, so that a bench can force the codes with the logic in reset
  wire  [3:0]  bias;
  wire  [4:0]  medium_code;
  wire  [63:0] fine_en;
  wire  [4:0]  trim;
  wire         chop;
  wire  [1:0]  div_sel;
  wire         div_restart;
  wire         count_enable;
  wire         count_clear;
  wire         bias_settle;

  real         freq_hz;
  real         phase_base;
  real         phase_time;
  logic        running;
  real         edge_phase;
  int          ratio;
  int          high_cycles;
  real         div2_base;
  real         div2_phase;

  // Codes are checked from one cycle after reset release
  logic        check_enable = 1'b0;

  always @(posedge ref_clk or negedge rst_n)
    if (!rst_n) check_enable <= 1'b0;
    else        check_enable <= 1'b1;

  // ---------------------------------------------------------------------------
  // Blocks
  // ---------------------------------------------------------------------------
  model_params params ();

  refrx_model rx (
    .ref_in  (ref_in),
    .ref_clk (ref_clk)
  );

  rhoquad_ctrl ctrl (
    .ref_clk      (ref_clk),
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

  dco_model dco (
    .check_enable (check_enable),
    .bias         (bias),
    .medium_code  (medium_code),
    .fine_en      (fine_en),
    .trim         (trim),
    .vdd          (vdd),
    .temp         (temp),
    .freq_hz      (freq_hz),
    .phase_base   (phase_base),
    .phase_time   (phase_time)
  );

  div_model div (
    .check_enable (check_enable),
    .ref_clk      (ref_clk),
    .div_sel      (div_sel),
    .div_restart  (div_restart),
    .freq_hz      (freq_hz),
    .phase_base   (phase_base),
    .phase_time   (phase_time),
    .running      (running),
    .edge_phase   (edge_phase),
    .ratio        (ratio),
    .high_cycles  (high_cycles),
    .div2_base    (div2_base),
    .div2_phase   (div2_phase)
  );

  bbpd_model pd (
    .ref_clk     (ref_clk),
    .running     (running),
    .edge_phase  (edge_phase),
    .ratio       (ratio),
    .high_cycles (high_cycles),
    .freq_hz     (freq_hz),
    .phase_base  (phase_base),
    .phase_time  (phase_time),
    .pd_early    (pd_early)
  );

  edge_counter_model counter (
    .check_enable (check_enable),
    .ref_clk      (ref_clk),
    .count_enable (count_enable),
    .count_clear  (count_clear),
    .running      (running),
    .div2_base    (div2_base),
    .div2_phase   (div2_phase),
    .freq_hz      (freq_hz),
    .phase_base   (phase_base),
    .phase_time   (phase_time),
    .count        (count)
  );

  qec_model qec (
    .check_enable (check_enable),
    .ref_clk      (ref_clk),
    .trim         (trim),
    .chop         (chop),
    .qec_out      (qec_out)
  );

  // A latched ring may start on the first bias change after a zero count
  always @(counter.zeros) dco.armed = 1'b1;

  // ---------------------------------------------------------------------------
  // Slip and lock monitor
  // ---------------------------------------------------------------------------
  // The divider phase is followed against a count of reference edges, and a
  // slip is that phase passing half a div period. Lock may not rise within
  // 64 cycles of one.
  localparam int SLIP_WINDOW = 64;

  int   failures          = 0;
  int   slips             = 0;
  int   cycles_since_slip = 0;
  int   previous_epoch    = -1;
  real  reference_edges   = 0.0;
  real  wrap_offset       = 0.0;
  logic previous_lock     = 1'b0;

  always @(posedge ref_clk) begin
    real phase;
    real drift;

    phase = phase_base + freq_hz * 1.0e-9 * ($realtime - phase_time);
    if (!running || phase < edge_phase) begin
      previous_epoch = -1;
    end else if (div.epoch != previous_epoch) begin
      previous_epoch  = div.epoch;
      reference_edges = 0.0;
      wrap_offset     = ratio * $floor((phase - edge_phase) / ratio + 0.5);
    end else begin
      reference_edges += 1.0;
      drift = phase - edge_phase - reference_edges * ratio - wrap_offset;
      if (drift > ratio / 2.0 || drift < -ratio / 2.0) begin
        wrap_offset += ratio * $floor(drift / ratio + 0.5);
        slips++;
        cycles_since_slip = 0;
      end else begin
        cycles_since_slip++;
      end
    end

    #0.5;
    if (check_enable && lock === 1'b1 && previous_lock !== 1'b1 && cycles_since_slip < SLIP_WINDOW) begin
      failures++;
      $display("assert lock rose %0d cycles after a divider slip at %0.3f ns", cycles_since_slip, $realtime);
    end
    previous_lock = lock;
  end

  function automatic int assertion_failures();
    return failures + dco.failures + div.failures + counter.failures + qec.failures;
  endfunction

endmodule
