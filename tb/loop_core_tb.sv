// ==============================================================================
// loop_core_tb.sv     Self-checking bench of the loop logic blocks
// ==============================================================================
`timescale 1ns / 1ps

module loop_core_tb;

  localparam int   FRAC_BITS = 12;
  localparam int   WIDTH     = FRAC_BITS + 7;
  localparam real  PERIOD    = 4.0;
  localparam real  PD_DELAY  = 0.05;

  logic             clk = 1'b0;
  logic             rst_n = 1'b0;
  logic             pd_early = 1'b0;
  logic [2:0]       kp_sel = 3'd1;
  logic [3:0]       ki_sel = 4'd6;
  logic             preset_load = 1'b0;
  logic [WIDTH-1:0] preset_value = '0;
  logic [6:0]       code;
  logic [63:0]      fine_en;

  int passed = 0;
  int failed = 0;

  loop_core #(.FRAC_BITS(FRAC_BITS)) dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // ---------------------------------------------------------------------------
  // Loop logic top, driven through its register port
  // ---------------------------------------------------------------------------
  logic        ctrl_rst_n = 1'b0;
  logic        ctrl_pd_early = 1'b0;
  logic        ctrl_qec_out = 1'b0;
  logic [11:0] ctrl_count = '0;
  logic [3:0]  ctrl_bias;
  logic [4:0]  ctrl_medium;
  logic [63:0] ctrl_fine_en;
  logic [4:0]  ctrl_trim;
  logic        ctrl_chop;
  logic [1:0]  ctrl_div_sel;
  logic        ctrl_div_restart;
  logic        ctrl_count_enable;
  logic        ctrl_count_clear;
  logic        ctrl_write = 1'b0;
  logic [3:0]  ctrl_addr = '0;
  logic [15:0] ctrl_wdata = '0;
  logic [15:0] ctrl_rdata;
  logic        ctrl_lock;
  logic        ctrl_loss_of_lock;
  logic        ctrl_cal_fail;

  rhoquad_ctrl ctrl (
    .ref_clk      (clk),
    .rst_n        (ctrl_rst_n),
    .pd_early     (ctrl_pd_early),
    .count        (ctrl_count),
    .qec_out      (ctrl_qec_out),
    .bias         (ctrl_bias),
    .\medium      (ctrl_medium),
    .fine_en      (ctrl_fine_en),
    .trim         (ctrl_trim),
    .chop         (ctrl_chop),
    .div_sel      (ctrl_div_sel),
    .div_restart  (ctrl_div_restart),
    .count_enable (ctrl_count_enable),
    .count_clear  (ctrl_count_clear),
    .reg_write    (ctrl_write),
    .reg_addr     (ctrl_addr),
    .reg_wdata    (ctrl_wdata),
    .reg_rdata    (ctrl_rdata),
    .lock         (ctrl_lock),
    .loss_of_lock (ctrl_loss_of_lock),
    .cal_fail     (ctrl_cal_fail)
  );

  // ---------------------------------------------------------------------------
  // Cycle model around the loop logic
  // ---------------------------------------------------------------------------
  // Switched on for the sequence cases. The oscillator follows the codes, the
  // counter counts half its cycles, the detector sees the divider phase, and
  // the quadrature comparator sees the trim error with an offset.
  bit  model_on = 1'b0;
  bit  model_dead = 1'b0;
  real model_base = 2.0e9;
  real model_counted = 0.0;
  real model_phase = 0.0;
  real model_frequency;
  int  model_ratio;
  int  model_pattern = 0;
  int  model_decisions = 0;
  int  restarts = 0;

  always @(posedge ctrl_div_restart) restarts++;

  function automatic real oscillator(input int bias_code, input int medium_code, input int cells);
    return model_dead ? 0.0 : model_base * (1.0 + 0.12 * bias_code) * (1.0 - 0.008 * medium_code)
                              * (1.0 - 2.6e-4 * cells);
  endfunction

  always @(posedge clk) begin
    #(PD_DELAY);
    if (model_on) begin
      model_ratio     = (ctrl_div_sel == 2'd0) ? 12 : (ctrl_div_sel == 2'd2) ? 16 : 14;
      model_frequency = oscillator(ctrl_bias, ctrl_medium, $countones(ctrl_fine_en));
      if (ctrl_count_clear)       model_counted = 0.0;
      else if (ctrl_count_enable) model_counted += model_frequency * PERIOD * 1e-9 / 2.0;
      ctrl_count = 12'($rtoi(model_counted));
      if (ctrl_div_restart) model_phase = 0.05;
      else                  model_phase += model_frequency * PERIOD * 1e-9 / model_ratio - 1.0;
      if (model_phase > 0.5)  model_phase -= 1.0;
      if (model_phase < -0.5) model_phase += 1.0;
      model_decisions++;
      case (model_pattern)
        1:       ctrl_pd_early = (model_decisions / 5) % 2;
        2:       ctrl_pd_early = model_decisions % 2;
        default: ctrl_pd_early = (model_phase > 0.0);
      endcase
      ctrl_qec_out  = ((ctrl_chop ? ctrl_trim - 9.4 : 9.4 - ctrl_trim) + 1.8) > 0.0;
    end
  end

  // ---------------------------------------------------------------------------
  // Submodules on their own
  // ---------------------------------------------------------------------------
  logic             unit_rst_n = 1'b0;
  logic             held_early = 1'b0;
  logic             held_hold = 1'b1;
  logic             held_preset = 1'b0;
  logic [WIDTH-1:0] held_level;
  logic [WIDTH-1:0] held_integrator;

  pi_filter #(.FRAC_BITS(FRAC_BITS)) held_filter (
    .clk          (clk),
    .rst_n        (unit_rst_n),
    .early        (held_early),
    .hold         (held_hold),
    .kp_sel       (3'd4),
    .ki_sel       (4'd2),
    .preset_load  (held_preset),
    .preset_value (WIDTH'(122) << (FRAC_BITS - 2)),
    .level        (held_level),
    .integrator   (held_integrator)
  );

  logic        detect_enable = 1'b0;
  logic        detect_rail_enable = 1'b0;
  logic        detect_early = 1'b0;
  logic [6:0]  detect_code = 7'd32;
  logic        detect_window = 1'b0;
  logic        detect_done = 1'b0;
  logic [11:0] detect_value = '0;
  logic        detect_count_start;
  logic        detect_lock;
  logic        detect_loss;

  lock_detect detector (
    .clk          (clk),
    .rst_n        (unit_rst_n),
    .enable       (detect_enable),
    .rail_enable  (detect_rail_enable),
    .early        (detect_early),
    .code         (detect_code),
    .window       (detect_window),
    .count_done   (detect_done),
    .count_value  (detect_value),
    .count_target (12'd448),
    .count_start  (detect_count_start),
    .lock         (detect_lock),
    .loss         (detect_loss)
  );

  logic        edge_cancel = 1'b0;
  logic        edge_start = 1'b0;
  logic [1:0]  edge_length = 2'd0;
  logic [11:0] edge_count_in = '0;
  logic        edge_enable;
  logic        edge_clear;
  logic        edge_done;
  logic [11:0] edge_value;

  edge_count counter (
    .clk          (clk),
    .rst_n        (unit_rst_n),
    .cancel       (edge_cancel),
    .start        (edge_start),
    .length       (edge_length),
    .count        (edge_count_in),
    .count_enable (edge_enable),
    .count_clear  (edge_clear),
    .done         (edge_done),
    .value        (edge_value)
  );

  logic        restart_start = 1'b0;
  logic [1:0]  restart_mode = 2'd0;
  logic        restart_out;
  logic        restart_ready;
  logic        shifted_out;
  logic        shifted_ready;

  divider_restart aligner (
    .clk         (clk),
    .rst_n       (unit_rst_n),
    .start       (restart_start),
    .div_mode    (restart_mode),
    .div_restart (restart_out),
    .ready       (restart_ready)
  );

  divider_restart #(.RELEASE_HALF_12(0), .RELEASE_HALF_14(2), .RELEASE_HALF_16(5)) aligner_shifted (
    .clk         (clk),
    .rst_n       (unit_rst_n),
    .start       (restart_start),
    .div_mode    (restart_mode),
    .div_restart (shifted_out),
    .ready       (shifted_ready)
  );

  logic        trim_enable = 1'b0;
  logic        trim_start = 1'b0;
  logic        trim_qec;
  logic [4:0]  trim_code;
  logic        trim_chop;
  logic        trim_done;
  logic        trim_railed;
  real         trim_target = 11.3;
  real         trim_offset = 2.6;

  qec_trim trim_search (
    .clk        (clk),
    .rst_n      (unit_rst_n),
    .enable     (trim_enable),
    .start      (trim_start),
    .load       (1'b1),
    .load_value (5'd16),
    .qec        (trim_qec),
    .trim       (trim_code),
    .chop       (trim_chop),
    .done       (trim_done),
    .railed     (trim_railed)
  );

  // Comparator on the phase error in trim codes, with its own offset. Chop
  // inverts the error and leaves the offset.
  always @* trim_qec = (trim_chop ? trim_code - trim_target : trim_target - trim_code)
                       + trim_offset > 0.0;

  logic        band_enable = 1'b0;
  logic        band_start = 1'b0;
  logic        band_done_in = 1'b0;
  logic [11:0] band_value = '0;
  logic        band_count_start;
  logic        band_count_long;
  logic [3:0]  band_bias;
  logic [4:0]  band_medium;
  logic        band_done;
  logic        band_fail;

  band_search band (
    .clk          (clk),
    .rst_n        (unit_rst_n),
    .enable       (band_enable),
    .start        (band_start),
    .preset       (1'b0),
    .load         (1'b0),
    .load_bias    (4'd0),
    .load_medium  (5'd0),
    .target_short (12'd224),
    .target_long  (12'd896),
    .count_done   (band_done_in),
    .count_value  (band_value),
    .count_start  (band_count_start),
    .count_long   (band_count_long),
    .bias         (band_bias),
    .medium_code  (band_medium),
    .done         (band_done),
    .fail         (band_fail)
  );

  // ---------------------------------------------------------------------------
  // Helpers
  // ---------------------------------------------------------------------------
  task automatic check(input bit condition, input string name);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL %s (code %0d, fine_en %h)", name, code, fine_en);
    end
  endtask

  // The detector output moves just after the rising edge, as on silicon.
  // Dropping the preset there makes the next rising edge the first that
  // acts on a decision.
  task automatic decide(input logic value);
    @(posedge clk);
    #(PD_DELAY);
    pd_early    = value;
    preset_load = 1'b0;
  endtask

  task automatic restart(input logic [2:0] kp, input logic [3:0] ki);
    @(negedge clk);
    rst_n        = 1'b0;
    pd_early     = 1'b0;
    kp_sel       = kp;
    ki_sel       = ki;
    preset_value = WIDTH'(32 << FRAC_BITS);
    preset_load  = 1'b1;
    #(PERIOD);
    @(negedge clk) rst_n = 1'b1;
  endtask

  function automatic real fixed(input real value);
    return value * (1 << FRAC_BITS);
  endfunction

  function automatic real integrator_lsb();
    return real'(dut.filter.integrator) / (1 << FRAC_BITS);
  endfunction

  task automatic hold_preset(input real value, input int cycles, output real mean_code);
    int sum = 0;
    @(negedge clk);
    preset_value = WIDTH'(int'(fixed(value)));
    preset_load  = 1'b1;
    @(posedge clk);
    repeat (cycles) begin
      @(posedge clk);
      #(PD_DELAY) sum += code;
    end
    @(negedge clk) preset_load = 1'b0;
    mean_code = real'(sum) / cycles;
  endtask

  // ---------------------------------------------------------------------------
  // Register port of the loop logic
  // ---------------------------------------------------------------------------
  task automatic put(input logic [3:0] address, input logic [15:0] data);
    @(negedge clk);
    ctrl_write = 1'b1;
    ctrl_addr  = address;
    ctrl_wdata = data;
    @(negedge clk);
    ctrl_write = 1'b0;
    ctrl_addr  = 4'h8;
  endtask

  task automatic get(input logic [3:0] address, output logic [15:0] data);
    @(negedge clk);
    ctrl_addr = address;
    #(0.1);
    data = ctrl_rdata;
    ctrl_addr = 4'h8;
  endtask

  // Writes one register with reg_error cleared first, and checks the value
  // read back and the error flag.
  task automatic put_checked(input logic [3:0] address, input logic [15:0] data,
                             input logic [15:0] expected, input bit error, input string name);
    logic [15:0] value;
    logic [15:0] status;
    put(4'h8, 16'h0008);
    put(address, data);
    get(address, value);
    get(4'h8, status);
    check(value == expected && status[3] == error,
          $sformatf("%s: wrote %h, read %h, reg_error %b", name, data, value, status[3]));
  endtask

  task automatic mean_fine(input int cycles, output real mean);
    int sum = 0;
    repeat (8) @(posedge clk);
    repeat (cycles) begin
      @(posedge clk);
      #(PD_DELAY) sum += $countones(ctrl_fine_en);
    end
    mean = real'(sum) / cycles;
  endtask

  // ---------------------------------------------------------------------------
  // Lock detector windows
  // ---------------------------------------------------------------------------
  // The edge counter is played by the bench. Decisions outside the 64-cycle
  // window alternate.
  int detect_losses = 0;

  always @(negedge clk) if (detect_loss === 1'b1) detect_losses++;

  function automatic logic [63:0] spread(input int early);
    logic [63:0] pattern;
    for (int i = 0; i < 64; i++) pattern[i] = (((i + 1) * early) / 64) != ((i * early) / 64);
    return pattern;
  endfunction

  // Decision k of a stream: alternating, but early for k in
  // [run_start, run_start + length) whether in a window or between windows,
  // with a late decision on either side so that the run is exactly length
  function automatic logic streamed(input int k, input int run_start, input int length);
    if (k >= run_start && k < run_start + length) return 1'b1;
    if (k == run_start - 1 || k == run_start + length) return 1'b0;
    return k[0];
  endfunction

  task automatic detect_step(input logic decision);
    @(posedge clk);
    #(0.1);
    detect_early = decision;
  endtask

  task automatic detect_run(input logic [63:0] pattern, input int offset, output int dropped_at);
    int cycles = 0;
    dropped_at = -1;
    while (detect_count_start !== 1'b1 && cycles < 16) begin
      detect_step(!detect_early);
      cycles++;
    end
    repeat (5) detect_step(!detect_early);
    for (int i = 0; i < 64; i++) begin
      detect_step(pattern[i]);
      detect_window = 1'b1;
      if (dropped_at < 0 && detect_lock !== 1'b1) dropped_at = i;
    end
    @(posedge clk);
    #(0.1);
    detect_window = 1'b0;
    detect_early  = !detect_early;
    repeat (4) detect_step(!detect_early);
    detect_done  = 1'b1;
    detect_value = 12'(448 + offset);
    @(posedge clk);
    #(0.1);
    detect_done = 1'b0;
  endtask

  // Windows played with the decisions of streamed() on every clock, so that a
  // run can cross the gaps between windows. dropped_at is the decision at
  // which lock first fell, or -1.
  task automatic detect_stream(input int windows, input int run_start, input int length,
                               output int dropped_at);
    int k = 0;
    int cycles;
    dropped_at = -1;
    for (int w = 0; w < windows; w++) begin
      cycles = 0;
      while (detect_count_start !== 1'b1 && cycles < 16) begin
        detect_step(streamed(k, run_start, length));
        k++;
        cycles++;
      end
      repeat (5) begin
        detect_step(streamed(k, run_start, length));
        k++;
      end
      for (int i = 0; i < 64; i++) begin
        detect_step(streamed(k, run_start, length));
        detect_window = 1'b1;
        if (dropped_at < 0 && detect_lock !== 1'b1) dropped_at = k;
        k++;
      end
      detect_step(streamed(k, run_start, length));
      detect_window = 1'b0;
      k++;
      for (int i = 0; i < 4; i++) begin
        detect_step(streamed(k, run_start, length));
        if (dropped_at < 0 && detect_lock !== 1'b1) dropped_at = k;
        k++;
      end
      detect_done  = 1'b1;
      detect_value = 12'd448;
      detect_step(streamed(k, run_start, length));
      detect_done = 1'b0;
      k++;
    end
  endtask

  // ---------------------------------------------------------------------------
  // Edge counter readout
  // ---------------------------------------------------------------------------
  // While the enable is low the count input carries 500 plus the number of
  // rising edges since it fell, so the value read shows when it was taken.
  int edge_since = 0;
  int edge_high = 0;
  int edge_clears = 0;
  int edge_overlap = 0;
  int edge_dones = 0;
  logic edge_clear_last = 1'b0;

  always @(posedge clk) begin
    #(0.1);
    if (edge_enable) begin
      edge_high++;
      edge_since    = 0;
      edge_count_in = 12'd100;
      if (edge_clear) edge_overlap++;
      if (edge_clear_last) edge_overlap++;
    end else begin
      edge_count_in = 12'(500 + edge_since);
      edge_since++;
    end
    if (edge_clear) edge_clears++;
    if (edge_done) edge_dones++;
    edge_clear_last = edge_clear;
  end

  // ---------------------------------------------------------------------------
  // Divider restart release times
  // ---------------------------------------------------------------------------
  realtime restart_fell;
  realtime shifted_fell;
  realtime restart_ready_rose;
  realtime shifted_ready_rose;

  always @(negedge restart_out)   restart_fell       = $realtime;
  always @(negedge shifted_out)   shifted_fell       = $realtime;
  always @(posedge restart_ready) restart_ready_rose = $realtime;
  always @(posedge shifted_ready) shifted_ready_rose = $realtime;

  // ---------------------------------------------------------------------------
  // Quadrature trim passes
  // ---------------------------------------------------------------------------
  task automatic trim_run(input real target, input real offset, output int result,
                          output int cycles, output bit chopped);
    trim_target = target;
    trim_offset = offset;
    cycles  = 0;
    chopped = 1'b0;
    @(negedge clk);
    trim_enable = 1'b1;
    trim_start  = 1'b1;
    @(negedge clk);
    trim_start = 1'b0;
    while (trim_done !== 1'b1 && cycles < 400) begin
      @(posedge clk);
      #(0.2);
      if (trim_chop) chopped = 1'b1;
      cycles++;
    end
    @(negedge clk);
    result = trim_code;
    chopped = chopped && !trim_chop;
    trim_enable = 1'b0;
  endtask

  // ---------------------------------------------------------------------------
  // Band search against a counted oscillator
  // ---------------------------------------------------------------------------
  // Table 0 is a smooth oscillator whose base frequency moves the target
  // through the bias and medium bands. The others set counts directly for the
  // margin, tie and bracket cases.
  int  band_table = 0;
  real band_base = 2.0e9;
  int  band_zeros = 0;
  int  band_counts = 0;
  int  band_kick_bias = -1;

  function automatic int band_model(input int bias_code, input int medium_code,
                                    input bit long_count);
    real frequency;
    int  value;
    frequency = band_base * (1.0 + 0.11 * bias_code) * (1.0 - 0.0075 * medium_code);
    case (band_table)
      1:       value = long_count ? 1000 - 8 * medium_code : 211 + 2 * bias_code;
      2:       value = long_count ? 1000 - 8 * medium_code : 212 + 2 * bias_code;
      3:       value = long_count ? 900 - 8 * medium_code  : 230;
      4:       value = long_count ? 1004 - 8 * medium_code : 230;
      5:       value = long_count ? 929 - medium_code      : 230;
      6:       value = long_count ? 928 - medium_code      : 230;
      7:       value = long_count ? 900                    : 225;
      8:       value = 0;
      default: value = $rtoi(frequency * (long_count ? 128 : 32) * 4.0e-9 / 2.0);
    endcase
    return value;
  endfunction

  int band_wait = -1;
  int band_kick_wait = -1;
  int band_pending = 0;

  always @(posedge clk) begin
    #(0.1);
    band_done_in = 1'b0;
    if (band_wait == 0) begin
      band_done_in = 1'b1;
      band_value   = 12'(band_pending);
      if (band_pending == 0) band_kick_wait = 3;
    end
    if (band_wait >= 0) band_wait--;
    if (band_kick_wait == 0) band_kick_bias = band_bias;
    if (band_kick_wait >= 0) band_kick_wait--;
    if (band_count_start === 1'b1) begin
      band_counts++;
      band_pending = band_model(band_bias, band_medium, band_count_long);
      if (band_zeros > 0) begin
        band_pending = 0;
        band_zeros--;
      end
      band_wait = 3;
    end
  end

  function automatic int band_error(input int bias_code, input int medium_code);
    int value;
    value = band_model(bias_code, medium_code, 1'b1);
    return (value >= 896) ? value - 896 : 896 - value;
  endfunction

  // The rule applied by hand: lowest bias that reaches the short target by
  // two counts, then the nearer of the bracketing medium codes.
  task automatic band_expected(output int bias_code, output int medium_code, output bit fail);
    int fast;
    fail   = 1'b0;
    bias_code   = -1;
    medium_code = -1;
    for (int b = 15; b >= 0; b--) if (band_model(b, 0, 1'b0) >= 226) bias_code = b;
    if (bias_code < 0) begin
      fail = 1'b1;
      return;
    end
    fast = -1;
    for (int m = 0; m < 32; m++) if (band_model(bias_code, m, 1'b1) >= 896) fast = m;
    if (fast < 0) begin
      medium_code = (band_error(bias_code, 0) <= band_error(bias_code, 1)) ? 0 : 1;
    end else if (fast == 31) begin
      fail   = band_model(bias_code, 31, 1'b1) >= 898;
      medium_code = 31;
    end else begin
      medium_code = (band_error(bias_code, fast) <= band_error(bias_code, fast + 1))
                    ? fast : fast + 1;
    end
  endtask

  task automatic band_run(output int bias_code, output int medium_code, output bit fail,
                          output int counts);
    int cycles = 0;
    band_counts = 0;
    @(negedge clk);
    band_enable = 1'b1;
    band_start  = 1'b1;
    @(negedge clk);
    band_start = 1'b0;
    while (band_done !== 1'b1 && band_fail !== 1'b1 && cycles < 400) begin
      @(posedge clk);
      #(0.2);
      cycles++;
    end
    bias_code   = band_bias;
    medium_code = band_medium;
    fail        = band_fail;
    counts      = band_counts;
    if (cycles >= 400) fail = 1'bx;
    @(negedge clk);
    band_enable = 1'b0;
  endtask

  // ---------------------------------------------------------------------------
  // Sequence trace
  // ---------------------------------------------------------------------------
  int trace [0:15];
  int trace_length = 0;
  int trace_last = 0;
  int acquire_cycles [0:15];

  always @(posedge clk) begin
    #(0.2);
    if (model_on && ctrl.step == 4'd3 && trace_length > 0 && trace_length <= 16)
      acquire_cycles[trace_length - 1]++;
    if (model_on && int'(ctrl.step) != trace_last) begin
      if (trace_length < 16) begin
        trace[trace_length]          = int'(ctrl.step);
        acquire_cycles[trace_length] = 0;
      end
      trace_length++;
      trace_last = int'(ctrl.step);
    end
  end

  function automatic string trace_text();
    string text = "";
    for (int i = 0; i < trace_length && i < 16; i++) text = {text, $sformatf(" %0d", trace[i])};
    return text;
  endfunction

  function automatic bit trace_is(input int length, input logic [63:0] steps);
    bit same = (trace_length == length);
    for (int i = 0; i < length && i < 16; i++)
      if (trace[i] != int'(steps[4*(length-1-i) +: 4])) same = 1'b0;
    return same;
  endfunction

  // Starts a request through CONTROL or WARM and waits for lock in the track
  // step after trace_length reaches the given count.
  task automatic sequence_run(input logic [3:0] address, input logic [15:0] data,
                              input int length, input int limit, output int cycles);
    trace_length = 0;
    trace_last   = int'(ctrl.step);
    put(address, data);
    cycles = 0;
    while (cycles < limit && !(trace_length >= length && ctrl_lock && ctrl.step == 4'd4)) begin
      @(posedge clk);
      #(0.3);
      cycles++;
    end
  endtask

  // Expected band codes by the search rule, from the model's own counts.
  task automatic model_band(input int ratio, output int bias_code, output int medium_code);
    int fast;
    int fast_count;
    int slow_count;
    bias_code = 16;
    for (int b = 15; b >= 0; b--)
      if ($rtoi(oscillator(b, 0, 32) * 32 * PERIOD * 1e-9 / 2.0) >= 16 * ratio + 2) bias_code = b;
    fast = 0;
    for (int m = 0; m < 32; m++)
      if ($rtoi(oscillator(bias_code, m, 32) * 128 * PERIOD * 1e-9 / 2.0) >= 64 * ratio) fast = m;
    fast_count  = $rtoi(oscillator(bias_code, fast, 32) * 128 * PERIOD * 1e-9 / 2.0);
    slow_count  = $rtoi(oscillator(bias_code, fast + 1, 32) * 128 * PERIOD * 1e-9 / 2.0);
    medium_code = (fast_count - 64 * ratio <= 64 * ratio - slow_count) ? fast : fast + 1;
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------
  initial begin : cases
    int  latency;
    int  sum;
    int  low;
    int  high;
    int  column_load [8];
    real mean;
    real expected;
    real kp_lsb [4];
    logic [15:0] value;
    int   dropped;
    int   bad;
    int   counts;
    int   expected_bias;
    int   expected_medium;
    bit   expected_fail;
    int   found_bias;
    int   found_medium;
    bit   found_fail;
    int   trim_result;
    bit   chopped;
    int   cycles;

    kp_lsb = '{0.125, 0.25, 0.5, 1.0};

    // reset state
    restart(3'd1, 4'd6);
    check(code == 7'd32 && fine_en == 64'h0000_0000_FFFF_FFFF, "reset to centre");
    check(^{code, fine_en} !== 1'bx, "no unknown after reset");

    // latency and sign, early
    restart(3'd4, 4'd10);
    decide(1'b1);
    latency = 0;
    while (code == 7'd32 && latency < 4) begin
      @(posedge clk);
      latency++;
      #(PD_DELAY);
    end
    $display("latency_cycles = %0d", latency);
    check(latency == 1, "one cycle from decision to code");
    check(code == 7'd36, "early raises code by Kp = 4");
    check($countones(fine_en) == 36, "fine_en follows code in the same cycle");

    // sign, late
    restart(3'd4, 4'd10);
    decide(1'b0);
    @(posedge clk);
    #(PD_DELAY);
    check(code == 7'd27, "late lowers code by Kp = 4");

    // proportional fractions
    for (int k = 0; k < 4; k++) begin
      restart(3'(k), 4'd10);
      decide(1'b1);
      sum = 0;
      repeat (256) begin
        @(posedge clk);
        #(PD_DELAY) sum += code;
      end
      mean     = real'(sum) / 256;
      expected = 32.0 + kp_lsb[k] + 128.5 / 1024;
      check(mean > expected - 0.02 && mean < expected + 0.02,
            $sformatf("mean code %.4f for kp_sel %0d, expected %.4f", mean, k, expected));
    end

    // integral gains
    for (int k = 2; k <= 10; k++) begin
      restart(3'd0, 4'(k));
      decide(1'b1);
      repeat (16) @(posedge clk);
      #(PD_DELAY);
      check(integrator_lsb() == 32.0 + 16.0 / (1 << k),
            $sformatf("integrator %.6f after 16 early with ki_sel %0d", integrator_lsb(), k));
      pd_early = 1'b0;
      repeat (8) @(posedge clk);
      #(PD_DELAY);
      check(integrator_lsb() == 32.0 + 8.0 / (1 << k),
            $sformatf("integrator %.6f after 8 late with ki_sel %0d", integrator_lsb(), k));
    end

    // fractional preset held by the modulator
    restart(3'd1, 4'd6);
    hold_preset(29.375, 64, mean);
    check(mean == 29.375, $sformatf("mean code %.4f for preset 29.375", mean));
    hold_preset(0.5, 64, mean);
    check(mean == 0.5, $sformatf("mean code %.4f for preset 0.5", mean));
    hold_preset(63.75, 64, mean);
    check(mean == 63.75, $sformatf("mean code %.4f for preset 63.75", mean));

    // preset then release keeps the level
    pd_early = 1'b1;
    hold_preset(40.0, 4, mean);
    check(integrator_lsb() == 40.0, "integrator loaded by preset");

    // saturation at both rails
    restart(3'd4, 4'd2);
    decide(1'b1);
    low = 64;
    high = 0;
    repeat (300) begin
      @(posedge clk);
      #(PD_DELAY);
      if (code > high) high = code;
    end
    check(high == 64 && code == 7'd64 && fine_en == '1, "saturates at code 64");
    pd_early = 1'b0;
    repeat (300) begin
      @(posedge clk);
      #(PD_DELAY);
      if (code < low) low = code;
      if (code > high) high = code;
    end
    check(high == 64 && low == 0 && code == 7'd0 && fine_en == '0, "saturates at code 0");

    // decoder map for every code
    restart(3'd1, 4'd6);
    for (int c = 0; c <= 64; c++) begin
      hold_preset(real'(c), 2, mean);
      check(code == 7'(c) && fine_en == ((65'd1 << c) - 65'd1),
            $sformatf("thermometer for code %0d", c));
      for (int k = 0; k < 8; k++) begin
        column_load[k] = 0;
        for (int r = 0; r < 8; r++) column_load[k] += fine_en[r*8 + k];
      end
      low = column_load[0];
      high = column_load[0];
      for (int k = 1; k < 8; k++) begin
        if (column_load[k] < low) low = column_load[k];
        if (column_load[k] > high) high = column_load[k];
      end
      check(high - low <= 1, $sformatf("node loads within one cell at code %0d", c));
      if (c > 0) check(column_load[(c - 1) % 8] == (c - 1) / 8 + 1,
                       $sformatf("code %0d adds a cell on node %0d", c, (c - 1) % 8));
    end

    // ---------------------------------------------------------------------------
    // Loop logic registers, with the sequencer held in idle
    // ---------------------------------------------------------------------------
    @(negedge clk) ctrl_rst_n = 1'b1;
    repeat (3) @(negedge clk);
    put(4'h7, 16'h0002);
    repeat (2) @(negedge clk);
    get(4'h8, value);
    check(value[7:4] == 4'd0 && value[3:0] == 4'd0, $sformatf("idle after hold, STATUS %h", value));
    get(4'h0, value);
    check(value == 16'h0001 && ctrl_div_sel == 2'b01, "MODE resets to x14");
    get(4'h1, value);
    check(value == 16'h1431, $sformatf("GAIN resets to kp 1/4, ki_shift 6, acquire kp 4, ki_shift 2 (%h)",
                                       value));
    get(4'hC, value);
    check(value == 16'd125, $sformatf("SETTLE resets to 125 cycles (%h)", value));
    get(4'h3, value);
    check(value == 16'd32, "OVR_FINE resets to 32");
    get(4'h5, value);
    check(value == 16'd16, "OVR_TRIM resets to 16");
    get(4'h6, value);
    check(value == 16'd64, "WARM resets to 64 cycles, no restart");
    get(4'h7, value);
    check(value == 16'h0002, "CONTROL reads hold back");

    put_checked(4'h1, 16'h1437, 16'h1434, 1'b1, "kp_sel 7 clamped to 4");
    put_checked(4'h1, 16'h1402, 16'h1412, 1'b1, "ki_shift 0 clamped to 2");
    put_checked(4'h1, 16'h147A, 16'h1452, 1'b1, "ki_shift 15 clamped to 10");
    put_checked(4'h1, 16'h1453, 16'h1453, 1'b0, "kp 1, ki_shift 10 taken");
    put_checked(4'h1, 16'h1410, 16'h1410, 1'b0, "kp 1/8, ki_shift 2 taken");
    put_checked(4'h1, 16'h7F32, 16'h5432, 1'b1, "acquire kp_sel 7 and ki_shift 15 clamped");
    put_checked(4'h1, 16'h0032, 16'h1032, 1'b1, "acquire ki_shift 0 clamped to 2");
    put_checked(4'h1, 16'h5332, 16'h5332, 1'b0, "acquire kp 1, ki_shift 10 taken");
    put_checked(4'hC, 16'h0000, 16'h0001, 1'b1, "bias settle 0 clamped to 1");
    put_checked(4'hC, 16'hFFFF, 16'h03FF, 1'b0, "bias settle 1023 taken");
    put_checked(4'hC, 16'd125, 16'd125, 1'b0, "bias settle 125 taken");
    put_checked(4'h0, 16'h0003, 16'h0001, 1'b1, "div_mode 3 refused");
    put_checked(4'h0, 16'h0002, 16'h0002, 1'b0, "div_mode 2 taken");
    check(ctrl_div_sel == 2'b10, "div_sel 10 at x16");
    put_checked(4'h0, 16'h0000, 16'h0000, 1'b0, "div_mode 0 taken");
    check(ctrl_div_sel == 2'b00, "div_sel 00 at x12");
    put_checked(4'h3, 16'd100, 16'd64, 1'b1, "fine 100 clamped to 64");
    put_checked(4'h3, 16'd64, 16'd64, 1'b0, "fine 64 taken");
    put_checked(4'h6, 16'd2, 16'd8, 1'b1, "acquire length 2 clamped to 8");
    put_checked(4'h6, 16'd1000, 16'd512, 1'b1, "acquire length 1000 clamped to 512");
    put_checked(4'h6, 16'h412C, 16'h412C, 1'b0, "acquire length 300 with restart taken");
    put_checked(4'hB, 16'h0123, 16'h0000, 1'b1, "write to COUNT refused");
    put_checked(4'hE, 16'h0123, 16'h0000, 1'b1, "write to an unused address refused");

    put(4'h6, 16'h0010);
    get(4'h8, value);
    check(value[3] == 1'b1, "reg_error sticky over a good write");
    put(4'h8, 16'h0000);
    get(4'h8, value);
    check(value[3] == 1'b1, "reg_error kept by a STATUS write of 0");
    put(4'h8, 16'h0008);
    get(4'h8, value);
    check(value[3] == 1'b0, "reg_error cleared by a STATUS write of 1");

    put(4'h6, 16'h8040);
    repeat (4) @(negedge clk);
    get(4'h8, value);
    check(value[7:4] == 4'd0, "warm start dropped while hold is set");
    get(4'h6, value);
    check(value[15] == 1'b0, "go reads 0");

    put(4'h2, 16'h0135);
    put(4'h5, 16'h0007);
    repeat (2) @(negedge clk);
    check(ctrl_bias == 4'd5 && ctrl_medium == 5'd19 && ctrl_trim == 5'd7,
          "idle codes follow OVR_BAND and OVR_TRIM");
    get(4'h9, value);
    check(value == {2'd0, 5'd7, 5'd19, 4'd5}, $sformatf("CODES reads %h", value));
    check(!ctrl_div_restart && !ctrl_count_enable && !ctrl_cal_fail && !ctrl_lock,
          "idle leaves the divider running and the counter off");

    // ---------------------------------------------------------------------------
    // Modulator mean code through OVR_FINE and OVR_FRAC
    // ---------------------------------------------------------------------------
    put(4'h3, 16'd29);
    put(4'h4, 16'h0600);
    mean_fine(64, mean);
    check(mean == 29.375, $sformatf("mean code %.5f for 29.375", mean));
    get(4'hA, value);
    check(value == {9'h0C0, 7'd29}, $sformatf("FINE reads %h for 29.375", value));
    put(4'h3, 16'd40);
    put(4'h4, 16'h0D00);
    mean_fine(64, mean);
    check(mean == 40.8125, $sformatf("mean code %.5f for 40.8125", mean));
    put(4'h3, 16'd17);
    put(4'h4, 16'h0001);
    mean_fine(4096, mean);
    check(mean == 17.0 + 1.0 / 4096, $sformatf("mean code %.7f for 17 + 2^-12", mean));
    put(4'h3, 16'd0);
    put(4'h4, 16'h0800);
    mean_fine(64, mean);
    check(mean == 0.5, $sformatf("mean code %.5f for 0.5", mean));
    put(4'h3, 16'd64);
    put(4'h4, 16'h0FFF);
    mean_fine(64, mean);
    check(mean == 64.0, $sformatf("mean code %.5f for 64 with a fraction", mean));

    // ---------------------------------------------------------------------------
    // Decoder rotation through the loop logic
    // ---------------------------------------------------------------------------
    put(4'h4, 16'h0000);
    for (int c = 0; c <= 64; c++) begin
      put(4'h3, 16'(c));
      repeat (2) @(posedge clk);
      #(PD_DELAY);
      for (int k = 0; k < 8; k++) begin
        column_load[k] = 0;
        for (int r = 0; r < 8; r++) column_load[k] += ctrl_fine_en[r*8 + k];
      end
      low  = column_load[0];
      high = column_load[0];
      for (int k = 1; k < 8; k++) begin
        if (column_load[k] < low)  low  = column_load[k];
        if (column_load[k] > high) high = column_load[k];
      end
      check(ctrl_fine_en == ((65'd1 << c) - 65'd1) && high - low <= 1 &&
            (c == 0 || column_load[(c - 1) % 8] == (c - 1) / 8 + 1),
            $sformatf("fine_en rotation and one-cell balance at code %0d", c));
    end

    // ---------------------------------------------------------------------------
    // Start-up sequence around the cycle model
    // ---------------------------------------------------------------------------
    put(4'h3, 16'd32);
    put(4'h0, 16'h0001);
    put(4'h1, 16'h1431);
    model_on = 1'b1;
    sequence_run(4'h7, 16'h0001, 7, 4000, cycles);
    model_band(14, expected_bias, expected_medium);
    check(trace_is(7, 64'h1234534), $sformatf("cold start steps%s", trace_text()));
    check(cycles < 2500, $sformatf("cold start locks with trim in %0d cycles", cycles));
    check(ctrl_bias == 4'(expected_bias) && ctrl_medium == 5'(expected_medium),
          $sformatf("band codes %0d %0d, rule gives %0d %0d",
                    ctrl_bias, ctrl_medium, expected_bias, expected_medium));
    check(ctrl_trim == 5'd9, $sformatf("trim %0d after chopped passes, 9 expected", ctrl_trim));
    check(model_frequency > 3.4983e9 && model_frequency < 3.5018e9,
          $sformatf("locked at %.5f GHz", model_frequency / 1e9));

    sequence_run(4'h0, 16'h0002, 6, 4000, cycles);
    model_band(16, expected_bias, expected_medium);
    check(trace_is(6, 64'h234534) && ctrl_div_sel == 2'b10,
          $sformatf("mode write restarts from the band step%s", trace_text()));
    check(ctrl_bias == 4'(expected_bias) && ctrl_medium == 5'(expected_medium) &&
          !ctrl_loss_of_lock,
          $sformatf("x16 band codes %0d %0d, rule gives %0d %0d", ctrl_bias, ctrl_medium,
                    expected_bias, expected_medium));
    check(model_frequency > 3.998e9 && model_frequency < 4.002e9,
          $sformatf("locked at %.5f GHz", model_frequency / 1e9));

    get(4'h9, value);
    put(4'h2, {7'd0, value[8:0]});
    put(4'h5, {11'd0, value[13:9]});
    get(4'hA, value);
    put(4'h3, {9'd0, value[6:0]});
    put(4'h4, {4'd0, value[15:7], 3'd0});
    restarts = 0;
    sequence_run(4'h6, 16'h8020, 2, 1000, cycles);
    check(trace_is(2, 64'h34) && restarts == 0 && cycles < 600,
          $sformatf("warm start keeps the divider running and locks in %0d cycles%s",
                    cycles, trace_text()));
    sequence_run(4'h6, 16'hC100, 2, 1000, cycles);
    check(trace_is(2, 64'h34) && restarts == 1 && cycles < 600,
          $sformatf("warm start with restart locks in %0d cycles", cycles));

    model_base = model_base * 1.02;
    sequence_run(4'h8, 16'h0000, 6, 4000, cycles);
    check(ctrl_loss_of_lock && trace_is(6, 64'h234534),
          $sformatf("a 2 %% step raises loss and relocks from the band step%s", trace_text()));
    get(4'h8, value);
    check(value[1] == 1'b1, "STATUS shows loss_of_lock");
    put(4'h8, 16'h0002);
    check(!ctrl_loss_of_lock, "loss_of_lock cleared through STATUS");

    sequence_run(4'h7, 16'h0005, 4, 4000, cycles);
    check(trace_is(4, 64'h1234), $sformatf("trim_skip leaves out the trim step%s", trace_text()));

    trace_length = 0;
    trace_last   = int'(ctrl.step);
    put(4'h7, 16'h0001);
    while (ctrl.step != 4'd3) @(posedge clk);
    model_pattern = 1;
    while (ctrl.step != 4'd5) @(posedge clk);
    model_pattern = 2;
    while (ctrl.step != 4'd4 || trace_length < 6) @(posedge clk);
    model_pattern = 0;
    check(trace_is(7, 64'h1234534) && acquire_cycles[2] >= 1280 && acquire_cycles[2] <= 1284,
          $sformatf("unsettled acquire runs its 256 cycles and 1024 more (%0d)",
                    acquire_cycles[2]));
    check(acquire_cycles[5] >= 64 && acquire_cycles[5] <= 70,
          $sformatf("settled reacquire ends after its 64 cycles (%0d)", acquire_cycles[5]));
    sequence_run(4'h7, 16'h0001, 7, 4000, cycles);

    model_dead = 1'b1;
    sequence_run(4'h7, 16'h0001, 3, 600, cycles);
    check(trace_is(3, 64'h126) && ctrl_cal_fail,
          $sformatf("dead ring ends in cal_fail%s", trace_text()));
    model_dead = 1'b0;
    sequence_run(4'h7, 16'h0001, 7, 4000, cycles);
    check(trace_is(7, 64'h1234534) && !ctrl_cal_fail, "a cold start after cal_fail locks");

    put(4'h7, 16'h0002);
    model_on = 1'b0;

    // ---------------------------------------------------------------------------
    // Lock detector rules
    // ---------------------------------------------------------------------------
    @(negedge clk) unit_rst_n = 1'b1;
    @(negedge clk) detect_enable = 1'b1;
    detect_run(64'hAAAA_AAAA_AAAA_AAAA, 0, dropped);
    check(detect_lock === 1'b1, "lock after one balanced window with the count on target");
    detect_run(spread(60), 2, dropped);
    check(detect_lock === 1'b1, "lock kept with 60 early and 4 late, count 2 off");
    repeat (7) detect_run(spread(61), 0, dropped);
    check(detect_lock === 1'b1, "seven failed windows in a row, 61 early and 3 late, keep lock");
    detect_run(spread(61), 0, dropped);
    check(detect_lock === 1'b0, "an eighth failed window in a row clears lock");
    detect_run(spread(4), 0, dropped);
    check(detect_lock === 1'b1, "lock with 4 early and 60 late");
    repeat (7) detect_run(spread(3), 0, dropped);
    detect_run(64'hAAAA_AAAA_AAAA_AAAA, 0, dropped);
    repeat (7) detect_run(spread(3), 0, dropped);
    check(detect_lock === 1'b1, "failed windows with a passed one between keep lock");
    detect_run(spread(3), 0, dropped);
    check(detect_lock === 1'b0, "eight failed windows of 3 early and 61 late clear lock");
    detect_run(64'hAAAA_AAAA_AAAA_AAAA, 0, dropped);
    detect_stream(2, 40, 80, dropped);
    repeat (7) detect_run(spread(61), 0, dropped);
    check(detect_lock === 1'b1, "a run of 80 across a gap passes its window");
    detect_run(64'hAAAA_AAAA_AAAA_AAAA, 0, dropped);
    detect_stream(2, 40, 81, dropped);
    check(detect_lock === 1'b1 && dropped < 0, "a run of 81 alone keeps lock");
    repeat (7) detect_run(spread(61), 0, dropped);
    check(detect_lock === 1'b0, "a run of 81 fails its window");
    detect_run(64'hAAAA_AAAA_AAAA_AAAA, 0, dropped);
    detect_stream(5, 40, 201, dropped);
    check(dropped >= 241 && dropped <= 243,
          $sformatf("a run of 201 clears lock at once (dropped at decision %0d)", dropped));
    detect_run(64'hAAAA_AAAA_AAAA_AAAA, 0, dropped);
    detect_stream(5, 40, 200, dropped);
    check(detect_lock === 1'b1 && dropped < 0,
          $sformatf("a run of 200 keeps lock (dropped at decision %0d)", dropped));
    check(detect_losses == 0, "long runs and failed windows leave loss_of_lock alone");
    detect_run(64'hAAAA_AAAA_AAAA_AAAA, 0, dropped);
    check(detect_lock === 1'b1, "lock again after a clean window");
    detect_run(64'hAAAA_AAAA_AAAA_AAAA, 3, dropped);
    check(detect_lock === 1'b0 && detect_losses == 0, "count 3 off clears lock, no loss");
    detect_run(64'hAAAA_AAAA_AAAA_AAAA, 0, dropped);
    detect_run(64'hAAAA_AAAA_AAAA_AAAA, -7, dropped);
    detect_run(64'hAAAA_AAAA_AAAA_AAAA, 0, dropped);
    check(detect_lock === 1'b1 && detect_losses == 0, "a single slip is not confirmed");
    detect_run(64'hAAAA_AAAA_AAAA_AAAA, 7, dropped);
    detect_run(64'hAAAA_AAAA_AAAA_AAAA, 7, dropped);
    repeat (2) @(negedge clk);
    check(detect_lock === 1'b0 && detect_losses == 1, "two slips in a row raise loss");
    @(negedge clk) detect_enable = 1'b0;

    detect_losses = 0;
    detect_rail_enable = 1'b1;
    detect_code = 7'd64;
    repeat (255) @(negedge clk);
    detect_code = 7'd63;
    @(negedge clk) detect_code = 7'd64;
    repeat (255) @(negedge clk);
    check(detect_losses == 0, "fine code at 64 for 255 cycles is no loss");
    @(negedge clk);
    #(0.1);
    check(detect_losses == 1, "fine code at 64 for 256 cycles raises loss");
    detect_code = 7'd0;
    detect_losses = 0;
    repeat (260) @(negedge clk);
    check(detect_losses == 1, "fine code at 0 for 256 cycles raises loss");
    detect_rail_enable = 1'b0;
    detect_losses = 0;
    repeat (300) @(negedge clk);
    check(detect_losses == 0, "no rail loss outside acquire and track");
    detect_code = 7'd32;

    // ---------------------------------------------------------------------------
    // Filter held at its integrator's code
    // ---------------------------------------------------------------------------
    @(negedge clk) held_preset = 1'b1;
    @(negedge clk) held_preset = 1'b0;
    repeat (20) begin
      @(negedge clk) held_early = !held_early;
    end
    check(held_level == WIDTH'(122) << (FRAC_BITS - 2) && held_integrator == held_level,
          "hold keeps level and integrator at the preset 30.5");
    held_early = 1'b1;
    held_hold  = 1'b0;
    @(negedge clk);
    check(held_integrator == WIDTH'(123) << (FRAC_BITS - 2) &&
          held_level == WIDTH'(140) << (FRAC_BITS - 2),
          "released filter steps by Ki 1/4 with Kp 4 on top");

    // ---------------------------------------------------------------------------
    // Edge counter window and readout
    // ---------------------------------------------------------------------------
    for (int k = 0; k < 3; k++) begin
      edge_high    = 0;
      edge_clears  = 0;
      edge_overlap = 0;
      edge_dones   = 0;
      @(negedge clk);
      edge_length = 2'(k);
      edge_start  = 1'b1;
      @(negedge clk) edge_start = 1'b0;
      repeat (150) @(negedge clk);
      check(edge_high == (32 << k) && edge_clears == 4 && edge_overlap == 0 && edge_dones == 1,
            $sformatf("window of %0d cycles, clear %0d, overlap %0d, reads %0d",
                      edge_high, edge_clears, edge_overlap, edge_dones));
      check(edge_value == 12'd504,
            $sformatf("count read %0d, taken %0d cycles after the enable fell",
                      edge_value, int'(edge_value) - 500));
    end
    edge_dones = 0;
    @(negedge clk);
    edge_length = 2'd2;
    edge_start  = 1'b1;
    @(negedge clk) edge_start = 1'b0;
    repeat (20) @(negedge clk);
    edge_cancel = 1'b1;
    @(negedge clk) edge_cancel = 1'b0;
    check(!edge_enable && !edge_clear, "cancel drops enable and clear");
    repeat (150) @(negedge clk);
    check(edge_dones == 0, "a cancelled window is not read");

    // ---------------------------------------------------------------------------
    // Divider restart release
    // ---------------------------------------------------------------------------
    for (int k = 0; k < 3; k++) begin
      realtime started;
      @(negedge clk);
      restart_mode  = 2'(k);
      restart_start = 1'b1;
      @(posedge clk) started = $realtime;
      @(negedge clk) restart_start = 1'b0;
      #(0.1);
      check(restart_out && shifted_out && !restart_ready && !shifted_ready,
            "restart held and loop waiting");
      repeat (12) @(negedge clk);
      check(restart_fell - started == 4.5 * PERIOD,
            $sformatf("release %.2f ns after start at ratio %0d, expected on the falling edge",
                      restart_fell - started, 12 + 2 * k));
      check(restart_ready_rose - started == 5.0 * PERIOD, "loop starts one cycle after release");
      check(shifted_fell - started == (4.0 + (k == 0 ? 0.0 : k == 1 ? 1.0 : 2.5)) * PERIOD,
            $sformatf("shifted release %.2f ns after start at ratio %0d",
                      shifted_fell - started, 12 + 2 * k));
      check(shifted_ready_rose - started == (5.0 + (k == 0 ? 0.0 : k == 1 ? 1.0 : 2.0)) * PERIOD,
            "shifted loop start");
    end

    // ---------------------------------------------------------------------------
    // Quadrature trim
    // ---------------------------------------------------------------------------
    trim_run(11.3, 2.6, trim_result, counts, chopped);
    check(trim_result == 11 && chopped && counts < 200,
          $sformatf("trim %0d for 11.3 with a +2.6 offset, %0d cycles", trim_result, counts));
    trim_run(20.0, -3.4, trim_result, counts, chopped);
    check(trim_result == 20, $sformatf("trim %0d for 20.0 with a -3.4 offset", trim_result));
    trim_run(3.0, 0.0, trim_result, counts, chopped);
    check(trim_result == 3, $sformatf("trim %0d for 3.0 with no offset", trim_result));
    @(negedge clk);
    check(trim_code == 5'd16 && !trim_chop, "trim loads 16 and chop is low outside the step");

    // ---------------------------------------------------------------------------
    // Band search
    // ---------------------------------------------------------------------------
    band_table = 0;
    bad = 0;
    for (int k = 0; k <= 72; k++) begin
      band_base = 1.2e9 + 0.05e9 * k;
      band_expected(expected_bias, expected_medium, expected_fail);
      band_run(found_bias, found_medium, found_fail, counts);
      if (found_fail !== expected_fail ||
          (!expected_fail &&
           (found_bias != expected_bias || found_medium != expected_medium))) begin
        bad++;
        $display("band base %.3f GHz: got bias %0d medium %0d fail %b, expected %0d %0d %b",
                 band_base / 1e9, found_bias, found_medium, found_fail,
                 expected_bias, expected_medium, expected_fail);
      end
    end
    check(bad == 0,
          $sformatf("band search matches the rule over 73 oscillators (%0d differ)", bad));

    band_base = 3.5e9 / (1.0 + 0.11 * 7) * 1.006;
    band_expected(expected_bias, expected_medium, expected_fail);
    band_run(found_bias, found_medium, found_fail, counts);
    check(!found_fail && found_bias == 8 && found_medium == expected_medium && expected_bias == 8,
          $sformatf("target 0.6 %% under bias 7's fastest band: bias %0d medium %0d",
                    found_bias, found_medium));

    band_table = 1;
    band_run(found_bias, found_medium, found_fail, counts);
    check(!found_fail && found_bias == 8 && found_medium == 13,
          "count of target plus one is rejected");
    band_table = 2;
    band_run(found_bias, found_medium, found_fail, counts);
    check(!found_fail && found_bias == 7 && found_medium == 13,
          "count of target plus two is accepted");
    band_table = 3;
    band_run(found_bias, found_medium, found_fail, counts);
    check(!found_fail && found_medium == 0 && counts == 11, "tie between medium 0 and 1 keeps 0");
    band_table = 4;
    band_run(found_bias, found_medium, found_fail, counts);
    check(!found_fail && found_medium == 13, "tie between medium 13 and 14 keeps 13");
    band_table = 5;
    band_run(found_bias, found_medium, found_fail, counts);
    check(found_fail === 1'b1, "medium 31 still two counts fast sets fail");
    band_table = 6;
    band_run(found_bias, found_medium, found_fail, counts);
    check(!found_fail && found_medium == 31, "medium 31 one count fast is kept");
    band_table = 7;
    band_run(found_bias, found_medium, found_fail, counts);
    check(found_fail === 1'b1 && found_bias == 15 && counts == 4,
          "bias 15 short of the margin sets fail");
    band_table = 8;
    band_kick_bias = -1;
    band_run(found_bias, found_medium, found_fail, counts);
    check(found_fail === 1'b1 && counts == 2 && band_kick_bias == 7,
          $sformatf("dead ring retried once with bias toggled (%0d counts, bias %0d)",
                    counts, band_kick_bias));
    band_table = 0;
    band_base  = 2.0e9;
    band_zeros = 1;
    band_expected(expected_bias, expected_medium, expected_fail);
    band_run(found_bias, found_medium, found_fail, counts);
    check(!found_fail && found_bias == expected_bias && found_medium == expected_medium,
          "one zero count is retried and the search completes");

    $display("loop_core_tb: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
