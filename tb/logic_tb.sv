// ==============================================================================
// logic_tb.sv         Self-checking logic bench around the block models
// ==============================================================================
`timescale 1ns / 1fs

module logic_tb;

  localparam real REF_PERIOD = 4.0;

  // ---------------------------------------------------------------------------
  // Registers and steps
  // ---------------------------------------------------------------------------
  localparam logic [3:0] MODE     = 4'h0;
  localparam logic [3:0] GAIN     = 4'h1;
  localparam logic [3:0] OVR_BAND = 4'h2;
  localparam logic [3:0] OVR_FINE = 4'h3;
  localparam logic [3:0] OVR_FRAC = 4'h4;
  localparam logic [3:0] OVR_TRIM = 4'h5;
  localparam logic [3:0] WARM     = 4'h6;
  localparam logic [3:0] CONTROL  = 4'h7;
  localparam logic [3:0] STATUS   = 4'h8;
  localparam logic [3:0] CODES    = 4'h9;
  localparam logic [3:0] FINE     = 4'hA;
  localparam logic [3:0] COUNT    = 4'hB;
  localparam logic [3:0] SETTLE   = 4'hC;

  localparam int STEP_IDLE    = 0;
  localparam int STEP_BIAS    = 1;
  localparam int STEP_BAND    = 2;
  localparam int STEP_ACQUIRE = 3;
  localparam int STEP_TRACK   = 4;
  localparam int STEP_TRIM    = 5;
  localparam int STEP_FAIL    = 6;

  logic        ref_in    = 1'b0;
  logic        rst_n     = 1'b1;
  logic        reg_write = 1'b0;
  logic [3:0]  reg_addr  = STATUS;
  logic [15:0] reg_wdata = 16'd0;
  logic [15:0] reg_rdata;
  logic        lock;
  logic        loss_of_lock;
  logic        cal_fail;
  real         vdd;
  real         temp;

  rhoquad_model model (
    .ref_in       (ref_in),
    .rst_n        (rst_n),
    .reg_write    (reg_write),
    .reg_addr     (reg_addr),
    .reg_wdata    (reg_wdata),
    .reg_rdata    (reg_rdata),
    .lock         (lock),
    .loss_of_lock (loss_of_lock),
    .cal_fail     (cal_fail),
    .vdd          (vdd),
    .temp         (temp)
  );

  // ---------------------------------------------------------------------------
  // Reference source
  // ---------------------------------------------------------------------------
  // With +shifts each rising edge moves by its sample of a timing series.
  // The DCO's noise enters this way, negated, as in the model bench.
  localparam real REF_START = 0.5;

  noise_series shifts ();

  initial begin
    string  path;
    longint edges;
    real    shift_ns;

    if ($value$plusargs("shifts=%s", path)) shifts.open(path);
    edges = 0;
    forever begin
      shift_ns = shifts.opened() ? shifts.next_ps() * 1.0e-3 : 0.0;
      #(REF_START + edges * REF_PERIOD + shift_ns - $realtime);
      ref_in = 1'b1;
      #(REF_PERIOD / 2.0);
      ref_in = 1'b0;
      edges++;
    end
  end

  // ---------------------------------------------------------------------------
  // Case record
  // ---------------------------------------------------------------------------
  string case_name;
  string reason     = "";
  int    problems   = 0;
  real   released   = 0.0;
  int    step_now   = 0;
  bit    seen_band  = 1'b0;
  bit    seen_fail  = 1'b0;
  bit    seen_lock  = 1'b0;
  bit    seen_loss  = 1'b0;
  int    trims_done = 0;
  int    band_runs  = 0;
  bit    seen_bias  = 1'b0;
  int    settle_on  = 0;
  bit    bus_busy   = 1'b0;

  // Lock edges while a trim is owed, from the start of each band step to the
  // end of its trim step, over the whole case
  bit    trim_owed   = 1'b0;
  int    early_locks = 0;
  real   early_at    = 0.0;
  logic  last_lock   = 1'b0;

  task automatic fail(input string why);
    problems++;
    if (reason == "") reason = why;
    else if (problems <= 3) reason = {reason, "; ", why};
  endtask

  task automatic note(input string text);
    $display("note %s %s", case_name, text);
  endtask

  // Step history, read through STATUS whenever the bus is free
  always @(posedge model.ref_clk) begin
    #0.5;
    if (!bus_busy && reg_addr == STATUS && rst_n === 1'b1) begin
      if (step_now == STEP_TRIM && int'(reg_rdata[7:4]) == STEP_ACQUIRE) begin
        trims_done++;
        trim_owed = 1'b0;
      end
      if (step_now != STEP_BAND && int'(reg_rdata[7:4]) == STEP_BAND) begin
        band_runs++;
        trim_owed = 1'b1;
      end
      step_now = int'(reg_rdata[7:4]);
      if (step_now == STEP_BAND) seen_band = 1'b1;
      if (step_now == STEP_FAIL) seen_fail = 1'b1;
      if (step_now == STEP_BIAS) seen_bias = 1'b1;
    end
    if (rst_n !== 1'b1) trim_owed = 1'b0;
    if (lock === 1'b1) seen_lock = 1'b1;
    if (loss_of_lock === 1'b1) seen_loss = 1'b1;
    if (model.bias_settle === 1'b1) settle_on++;
    if (lock === 1'b1 && last_lock !== 1'b1 && trim_owed) begin
      if (early_locks == 0) early_at = $realtime;
      early_locks++;
    end
    last_lock = lock;
  end

  task automatic clear_history();
    seen_band  = 1'b0;
    seen_fail  = 1'b0;
    seen_lock  = 1'b0;
    seen_loss  = 1'b0;
    trims_done = 0;
    band_runs  = 0;
    seen_bias  = 1'b0;
    settle_on  = 0;
    step_now   = STEP_IDLE;
  endtask

  // ---------------------------------------------------------------------------
  // Bus and reset
  // ---------------------------------------------------------------------------
  task automatic cycles(input int count);
    repeat (count) @(posedge model.ref_clk);
  endtask

  task automatic write_reg(input logic [3:0] address, input logic [15:0] data);
    bus_busy = 1'b1;
    @(negedge model.ref_clk);
    reg_write = 1'b1;
    reg_addr  = address;
    reg_wdata = data;
    @(negedge model.ref_clk);
    reg_write = 1'b0;
    reg_addr  = STATUS;
    bus_busy  = 1'b0;
  endtask

  task automatic read_reg(input logic [3:0] address, output logic [15:0] data);
    bus_busy = 1'b1;
    reg_addr = address;
    #0.01;
    data     = reg_rdata;
    reg_addr = STATUS;
    #0.01;
    bus_busy = 1'b0;
  endtask

  function automatic logic [15:0] gain(input int kp_sel, input int ki_shift,
                                       input int acquire_kp_sel, input int acquire_ki_shift);
    return 16'(kp_sel | (ki_shift << 3) | (acquire_kp_sel << 8) | (acquire_ki_shift << 11));
  endfunction

  function automatic int status_step();
    return int'(reg_rdata[7:4]);
  endfunction

  // Reset is released a fixed time after a reference rise, so start phases
  // differ only where a case sets them.
  task automatic reset_pulse(input real release_delay);
    @(posedge model.ref_clk);
    #0.3 rst_n = 1'b0;
    cycles(3);
    #(release_delay) rst_n = 1'b1;
    released = $realtime;
  endtask

  // ---------------------------------------------------------------------------
  // Model arithmetic
  // ---------------------------------------------------------------------------
  function automatic real target_hz(input int ratio);
    return ratio * 1.0e9 / REF_PERIOD;
  endfunction

  function automatic real model_hz(input int bias, input int medium_code, input real fine);
    real lower;
    real upper;
    int  whole;

    whole = int'($floor(fine));
    lower = model.dco.frequency(bias, medium_code, whole, 16, vdd, temp);
    upper = model.dco.frequency(bias, medium_code, whole + 1, 16, vdd, temp);
    return lower + (upper - lower) * (fine - whole);
  endfunction

  // Short count of a bias trial (32 cycles, medium 0, fine at mid code)
  function automatic real short_count(input int bias);
    return model_hz(bias, 0, 32.0) * 32.0 * REF_PERIOD * 1.0e-9 / 2.0;
  endfunction

  // Fine code that puts codes (bias, medium) on a frequency
  function automatic real fine_for(input int bias, input int medium_code, input real hz);
    real fast;
    real slow;

    fast = model_hz(bias, medium_code, 0.0);
    slow = model_hz(bias, medium_code, 64.0);
    if (hz > fast || hz < slow) return -1.0;
    return 64.0 * (1.0 / hz - 1.0 / fast) / (1.0 / slow - 1.0 / fast);
  endfunction

  // Codes nearest mid fine for a frequency, lowest bias first
  task automatic codes_for(input real hz, output int bias, output int medium_code, output real fine);
    real best;
    real trial;

    best = 1.0e9;
    bias = -1;
    for (int b = 0; b < 16 && bias < 0; b++)
      for (int m = 0; m < 32; m++) begin
        trial = fine_for(b, m, hz);
        if (trial >= 0.0 && (trial - 32.0) * (trial - 32.0) < best) begin
          best        = (trial - 32.0) * (trial - 32.0);
          medium_code = m;
          fine        = trial;
        end
        if (m == 31 && best < 1.0e9) bias = b;
      end
  endtask

  // Lowest bias code whose short count reaches the target by two
  function automatic int expected_bias(input int ratio);
    for (int b = 0; b < 16; b++)
      if (short_count(b) >= ratio * 16.0 + 2.0) return b;
    return 16;
  endfunction

  // ---------------------------------------------------------------------------
  // Settled lock
  // ---------------------------------------------------------------------------
  // Settled means lock in the track step after the trim has run
  task automatic wait_settled(input int limit, input bit need_trim,
                              output bit settled, output real lock_time);
    settled   = 1'b0;
    lock_time = 0.0;
    for (int n = 0; n < limit && !settled; n++) begin
      cycles(1);
      #1.0;
      if (lock === 1'b1 && step_now == STEP_TRACK && (!need_trim || trims_done > 0)) begin
        settled   = 1'b1;
        lock_time = ($realtime - released) * 1.0e-3;
      end
    end
  endtask

  // Lock in the track step for a whole run of cycles
  task automatic wait_stable(input int limit, input int run, output bit settled, output real lock_time);
    int held;

    held    = 0;
    settled = 1'b0;
    for (int n = 0; n < limit && !settled; n++) begin
      cycles(1);
      #1.0;
      if (lock === 1'b1 && step_now == STEP_TRACK) begin
        if (held == 0) lock_time = ($realtime - released) * 1.0e-3;
        held++;
      end else begin
        held = 0;
      end
      settled = (held >= run);
    end
  endtask

  // Lock must then hold 256 cycles with no slip and under 100 ps of error
  task automatic check_held(input int ratio, input string label);
    int  slips_before;
    real error_ps;

    slips_before = model.slips;
    cycles(256);
    #1.0;
    error_ps = model.pd.phase_error_ps;
    if (model.slips != slips_before)
      fail($sformatf("%s: %0d slips in 256 cycles after lock", label, model.slips - slips_before));
    if (error_ps > 100.0 || error_ps < -100.0)
      fail($sformatf("%s: phase error %0.1f ps after lock", label, error_ps));
    if (model.div.ratio != ratio)
      fail($sformatf("%s: divider at %0d, expected %0d", label, model.div.ratio, ratio));
    if (lock !== 1'b1)
      fail($sformatf("%s: lock dropped within 256 cycles", label));
  endtask

  task automatic check_trim(input string label);
    real limit;

    limit = model.params.qec_deg_per_lsb + 0.01;
    if (model.qec.error_deg > limit || model.qec.error_deg < -limit)
      fail($sformatf("%s: I/Q error %0.2f degrees after trim (code %0d)", label,
                     model.qec.error_deg, model.trim));
  endtask

  task automatic check_alignment(input string label);
    if (model.div.alignment_ns > 0.5 || model.div.alignment_ns < -0.5)
      fail($sformatf("%s: first div edge %0.3f ns from a reference edge", label, model.div.alignment_ns));
  endtask

  // ---------------------------------------------------------------------------
  // Case set-up
  // ---------------------------------------------------------------------------
  task automatic set_mode(input int ratio);
    write_reg(MODE, 16'((ratio - 12) / 2));
  endtask

  task automatic cold_start(input int ratio, input real release_delay);
    clear_history();
    reset_pulse(release_delay);
    if (ratio != 14) begin
      cycles(2);
      set_mode(ratio);
    end
  endtask

  // The override registers are written first, so the running loop keeps its
  // codes until the warm start loads them.
  task automatic warm_start(input int bias, input int medium_code, input real fine,
                            input int trim, input int length, input bit restart,
                            input bit trim_skip = 1'b0);
    int whole;
    int fraction;

    whole    = int'($floor(fine));
    fraction = int'($floor((fine - whole) * 4096.0));
    write_reg(OVR_BAND, 16'((medium_code << 4) | bias));
    write_reg(OVR_FINE, 16'(whole));
    write_reg(OVR_FRAC, 16'(fraction));
    write_reg(OVR_TRIM, 16'(trim));
    write_reg(CONTROL, trim_skip ? 16'h0004 : 16'h0000);
    clear_history();
    write_reg(WARM, 16'h8000 | (restart ? 16'h4000 : 16'h0000) | 16'(length));
    released = $realtime;
  endtask

  // Cold start at a ratio, settle, and hold the lock
  task automatic settle_cold(input int ratio, input real release_delay, input int limit,
                             output bit settled, output real lock_time);
    cold_start(ratio, release_delay);
    wait_settled(limit, 1'b1, settled, lock_time);
    if (!settled) fail($sformatf("no settled lock within %0d cycles (step %0d)", limit, step_now));
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------
  task automatic case_cold(input int ratio, input real start_phase, input real release_delay);
    bit  settled;
    real lock_time;

    model.dco.set_start(0, start_phase);
    settle_cold(ratio, release_delay, 5000, settled, lock_time);
    if (settled) begin
      note($sformatf("lock_time_us %0.3f, first div edge %0.3f ns from a reference edge",
                     lock_time, model.div.alignment_ns));
      if (lock_time > 10.0) fail($sformatf("lock after %0.3f us, over 10 us", lock_time));
      check_alignment("cold start");
      check_trim("cold start");
      check_held(ratio, "cold start");
    end
  endtask

  // The ring is scaled so that its fastest band ends 5 % below the target,
  // or its slowest band 5 % above it.
  task automatic case_cal_fail(input int ratio, input bit too_slow);
    if (too_slow) model.dco.set_speed(0.95 * target_hz(ratio) / model_hz(15, 0, 0.0));
    else          model.dco.set_speed(1.05 * target_hz(ratio) / model_hz(0, 31, 64.0));
    cold_start(ratio, 0.0);
    for (int n = 0; n < 4000 && cal_fail !== 1'b1; n++) cycles(1);
    if (cal_fail !== 1'b1) fail($sformatf("no cal_fail within 4000 cycles (step %0d)", step_now));
    if (seen_lock) fail("lock reported with the target outside the DCO range");
    cycles(100);
    if (cal_fail !== 1'b1 || status_step() != STEP_FAIL) fail("cal_fail not held in the fail step");
  endtask

  task automatic case_dead_ring();
    int counts;
    int bias_first;
    bit toggled;

    model.dco.set_start(1, 0.0);
    cold_start(14, 0.0);
    toggled    = 1'b0;
    bias_first = -1;
    for (int n = 0; n < 2000 && cal_fail !== 1'b1; n++) begin
      cycles(1);
      if (model.count_enable === 1'b1 && bias_first < 0) bias_first = model.bias;
      if (bias_first >= 0 && model.bias != bias_first) toggled = 1'b1;
    end
    counts = model.counter.windows;
    if (cal_fail !== 1'b1) fail("no cal_fail within 2000 cycles with a dead ring");
    if (counts != 2) fail($sformatf("%0d counts before cal_fail, expected a first count and one retry", counts));
    if (!toggled) fail("bias code not toggled before the retry");
    if (seen_lock) fail("lock reported with a dead ring");
  endtask

  task automatic case_ring_starts_on_retry();
    bit  settled;
    real lock_time;

    model.dco.set_start(2, 0.0);
    settle_cold(14, 0.0, 5000, settled, lock_time);
    if (settled) begin
      note($sformatf("lock_time_us %0.3f", lock_time));
      if (model.counter.zeros != 1)
        fail($sformatf("%0d zero counts, expected one before the retry", model.counter.zeros));
      if (seen_fail) fail("fail step entered although the ring started on the retry");
      check_held(14, "after the retry");
    end
  endtask

  // The target sits the fraction above beyond the fastest band of bias code
  // low, or step_fraction of the way from it to the next code's.
  task automatic case_band_target(input int ratio, input int low, input real above,
                                  input real step_fraction);
    bit  settled;
    real lock_time;
    real base;
    real next;
    real wanted;
    int  expected;
    logic [15:0] codes;

    base   = model_hz(low, 0, 32.0);
    next   = model_hz(low + 1, 0, 32.0);
    wanted = (step_fraction > 0.0) ? base + step_fraction * (next - base) : base * (1.0 + above);
    model.dco.set_speed(target_hz(ratio) / wanted);
    expected = expected_bias(ratio);
    for (int b = 0; b < 16; b++)
      if (short_count(b) > ratio * 16.0 + 1.0 && short_count(b) < ratio * 16.0 + 3.0)
        fail($sformatf("set-up leaves bias %0d within a count of the margin (%0.2f)", b, short_count(b)));
    note($sformatf("short counts %0.2f %0.2f %0.2f at bias %0d to %0d, target %0d, expected bias %0d",
                   short_count(low), short_count(low + 1), short_count(low + 2), low, low + 2,
                   ratio * 16, expected));
    settle_cold(ratio, 0.0, 5000, settled, lock_time);
    read_reg(CODES, codes);
    if (int'(codes[3:0]) != expected)
      fail($sformatf("band search chose bias %0d, expected %0d", codes[3:0], expected));
    if (seen_loss) fail("loss_of_lock during the first lock");
    if (settled) check_held(ratio, "band target");
  endtask

  // Target halfway between two medium bands, the largest residual the
  // search can leave
  task automatic case_band_midpoint();
    int  bias;
    int  medium_code;
    real upper;
    real lower;
    bit  settled;
    real lock_time;
    logic [15:0] codes;

    bias = expected_bias(14);
    medium_code = 0;
    while (medium_code < 30 && model_hz(bias, medium_code + 1, 32.0) >= target_hz(14)) medium_code++;
    upper = model_hz(bias, medium_code, 32.0);
    lower = model_hz(bias, medium_code + 1, 32.0);
    model.dco.set_speed(target_hz(14) / $sqrt(upper * lower));
    if (expected_bias(14) != bias) fail("set-up moved the expected bias code");
    note($sformatf("bands %0d and %0d of bias %0d, %0.3f %% apart", medium_code, medium_code + 1,
                   bias, 100.0 * (upper / lower - 1.0)));
    settle_cold(14, 0.0, 5000, settled, lock_time);
    if (settled) begin
      read_reg(CODES, codes);
      note($sformatf("lock_time_us %0.3f, medium %0d, fine %0d", lock_time, codes[8:4],
                     $countones(model.fine_en)));
      if (lock_time > 10.0) fail($sformatf("lock after %0.3f us, over 10 us", lock_time));
      if (int'(codes[8:4]) != medium_code && int'(codes[8:4]) != medium_code + 1)
        fail($sformatf("search ended on medium %0d", codes[8:4]));
      check_held(14, "band midpoint");
    end
  endtask

  // As the band step ends, the ring is moved so that lock lies a given
  // fraction away from mid fine code, and the acquire step must pull in
  // from there without a slip.
  task automatic case_residual(input real residual);
    bit  settled;
    real lock_time;
    real cells;
    int  slips_before;
    int  slips_acquire;
    bit  moved;

    cold_start(14, 0.0);
    moved         = 1'b0;
    slips_before  = 0;
    slips_acquire = 0;
    cells         = residual / model.params.fine_cell_frac;
    for (int n = 0; n < 5000 && !moved; n++) begin
      cycles(1);
      if (step_now == STEP_ACQUIRE) begin
        model.dco.set_speed(model.dco.speed_scale * target_hz(14)
                            / model_hz(model.bias, model.medium_code, 32.0 + cells));
        slips_before = model.slips;
        moved        = 1'b1;
      end
    end
    if (!moved) fail("acquire step never reached");
    else begin
      note($sformatf("lock %0.1f cells from mid code at the start of the acquire step", cells));
      for (int n = 0; n < 2000 && step_now == STEP_ACQUIRE; n++) cycles(1);
      slips_acquire = model.slips - slips_before;
      wait_settled(3000, 1'b1, settled, lock_time);
      if (!settled) fail("no settled lock within 3000 cycles of the acquire step");
      else begin
        note($sformatf("lock_time_us %0.3f, %0d slips in the acquire step", lock_time, slips_acquire));
        if (lock_time > 10.0) fail($sformatf("lock after %0.3f us, over 10 us", lock_time));
        check_held(14, "residual");
      end
      if (slips_acquire != 0) fail($sformatf("%0d slips while pulling in", slips_acquire));
    end
  endtask

  task automatic case_slipping();
    int  bias;
    int  medium_code;
    real fine;
    int  limit;
    bit  slipping;
    bit  tracked;
    int  slips_before;

    codes_for(target_hz(14), bias, medium_code, fine);
    reset_pulse(0.0);
    cycles(2);
    // 1/30 fast: the divider slips every 30 cycles, decisions stay balanced
    // and no run exceeds 15, so only the edge count can see it.
    model.dco.set_speed(1.0 + 1.0 / 30.0);
    warm_start(bias, medium_code, fine, 16, 64, 1'b1);
    slips_before = model.slips;
    slipping = 1'b1;
    tracked  = 1'b0;
    for (limit = 0; limit < 3000 && slipping; limit++) begin
      cycles(1);
      if (step_now == STEP_TRACK) tracked = 1'b1;
      if (lock === 1'b1) begin
        fail($sformatf("lock reported while slipping, %0d cycles after the warm start", limit));
        slipping = 1'b0;
      end
      if (step_now == STEP_BAND || step_now == STEP_FAIL || (tracked && step_now == STEP_BIAS))
        slipping = 1'b0;
    end
    note($sformatf("%0d slips in %0d cycles before the band step", model.slips - slips_before, limit));
    if (model.slips - slips_before < 4) fail("the case did not slip");
    if (!tracked) fail("the warm start never reached the track step");
  endtask

  // A slow step, 10 mV over 10 us, which the tracking integrator can follow
  // when the DCO stays within its fine range.
  task automatic case_supply_step();
    bit  settled;
    real lock_time;
    real start;

    settle_cold(14, 0.0, 5000, settled, lock_time);
    if (settled) begin
      clear_history();
      start = vdd;
      for (int n = 1; n <= 100; n++) begin
        vdd = start - 0.0001 * n;
        cycles(25);
      end
      cycles(2000);
      if (seen_band) fail("band search after a 10 mV supply step");
      if (seen_loss) fail("loss_of_lock after a 10 mV supply step");
      note($sformatf("fine code %0d after the step", $countones(model.fine_en)));
      check_held(14, "supply step");
    end
  endtask

  // 0 to 100 C over 40 us. Where the drift leaves the fine range at the
  // locked codes, loss_of_lock must be raised, where it stays four codes
  // inside it must not be, and either way the loop must end locked.
  task automatic case_temperature_ramp();
    bit  settled;
    real lock_time;
    real end_fine;

    temp = 0.0;
    settle_cold(14, 0.0, 5000, settled, lock_time);
    if (settled) begin
      temp     = 100.0;
      end_fine = fine_for(model.bias, model.medium_code, target_hz(14));
      temp     = 0.0;
      if (end_fine < 0.0) note("lock at 100 C lies outside the fine range of the locked codes");
      else                note($sformatf("lock at 100 C needs fine code %0.1f", end_fine));
      clear_history();
      for (int n = 0; n <= 1000; n++) begin
        temp = 0.1 * n;
        cycles(10);
      end
      if (end_fine < 0.0 && !seen_loss) fail("no loss_of_lock with the drift beyond the fine range");
      if (end_fine >= 4.0 && end_fine <= 60.0 && seen_loss)
        fail("loss_of_lock with the drift well inside the fine range");
      note($sformatf("%0d band searches over the ramp", band_runs));
      clear_history();
      released = $realtime;
      wait_stable(6000, 500, settled, lock_time);
      if (!settled) fail($sformatf("no lock within 6000 cycles after the ramp (step %0d)", step_now));
      else check_held(14, "after the ramp");
    end
  endtask

  // The ring drifts 3 % over 40 us whatever its temperature coefficient, so
  // the loss and relock path runs on every parameter set.
  task automatic case_drift_beyond_fine();
    bit  settled;
    real lock_time;

    settle_cold(14, 0.0, 5000, settled, lock_time);
    if (settled) begin
      clear_history();
      for (int n = 0; n <= 1000; n++) begin
        model.dco.set_speed(1.0 + 0.00003 * n);
        cycles(10);
      end
      if (!seen_loss) fail("no loss_of_lock over a 3 % drift");
      note($sformatf("%0d band searches over the drift", band_runs));
      clear_history();
      released = $realtime;
      wait_stable(6000, 500, settled, lock_time);
      if (!settled) fail($sformatf("no lock within 6000 cycles after the drift (step %0d)", step_now));
      else check_held(14, "after the drift");
    end
  endtask

  task automatic case_mode_switch();
    bit  settled;
    real lock_time;

    settle_cold(14, 0.0, 5000, settled, lock_time);
    if (settled) begin
      for (int k = 0; k < 2; k++) begin
        int ratio;

        ratio = (k == 0) ? 16 : 12;
        clear_history();
        released = $realtime;
        set_mode(ratio);
        wait_settled(5000, 1'b1, settled, lock_time);
        if (!settled) fail($sformatf("no relock at x%0d within 5000 cycles", ratio));
        else begin
          note($sformatf("relock_x%0d_us %0.3f", ratio, lock_time));
          check_alignment($sformatf("x%0d", ratio));
          check_held(ratio, $sformatf("x%0d", ratio));
        end
      end
    end
  endtask

  // A run of 210 equal decisions, over the detector's CLEAR_RUN of 200, with
  // no slip clears lock alone, and the loop relocks with no loss_of_lock
  localparam int LONG_RUN = 210;

  task automatic case_long_run();
    bit  settled;
    real lock_time;
    int  cleared;

    settle_cold(14, 0.0, 5000, settled, lock_time);
    if (settled) begin
      clear_history();
      model.pd.early_run = LONG_RUN;
      cleared = -1;
      for (int n = 0; n < LONG_RUN + 4; n++) begin
        cycles(1);
        if (lock !== 1'b1 && cleared < 0) cleared = n;
      end
      note($sformatf("lock cleared %0d cycles into the run", cleared));
      if (cleared < 0) fail($sformatf("lock held through %0d equal decisions", LONG_RUN));
      released = $realtime;
      wait_stable(6000, 100, settled, lock_time);
      if (!settled) fail("no lock within 6000 cycles after the run");
      else note($sformatf("relocked %0.3f us after the run", lock_time));
      if (seen_loss) fail("loss_of_lock set by a run without a slip");
      if (seen_band) fail("band search after a run without a slip");
    end
  endtask

  task automatic case_trim_locked();
    bit  settled;
    real lock_time;
    int  slips_before;
    real worst_ps;

    model.qec.iq_error_deg = 4.0;
    cold_start(14, 0.0);
    worst_ps     = 0.0;
    slips_before = -1;
    for (int n = 0; n < 5000 && trims_done == 0; n++) begin
      cycles(1);
      if (step_now == STEP_TRIM) begin
        if (slips_before < 0) slips_before = model.slips;
        if (model.pd.phase_error_ps > worst_ps) worst_ps = model.pd.phase_error_ps;
        if (-model.pd.phase_error_ps > worst_ps) worst_ps = -model.pd.phase_error_ps;
      end
    end
    if (slips_before < 0) fail("trim step never entered");
    else begin
      note($sformatf("phase error during trim within %0.1f ps", worst_ps));
      if (model.slips != slips_before)
        fail($sformatf("%0d slips during the trim step", model.slips - slips_before));
      wait_settled(1000, 1'b1, settled, lock_time);
      if (!settled) fail("no lock after the trim step");
      else begin
        check_trim("trim");
        check_held(14, "after trim");
        if (reg_rdata[9] !== 1'b0) fail("trim_railed set after a trim that stayed in range");
      end
    end
  endtask

  // A comparator offset beyond the trim range rails one pass. The rail still
  // goes into the mean, which must leave less error than the other pass alone.
  // With the null beyond the range both passes rail at one end, and that rail
  // is kept.
  task automatic case_trim_railed(input real iq_deg, input real offset_deg, input bit both);
    int  first;
    int  code;
    real kept_error;
    real first_error;

    model.qec.iq_error_deg = iq_deg;
    model.qec.offset_deg   = offset_deg;
    cold_start(14, 0.0);
    for (int n = 0; n < 5000 && trims_done == 0; n++) cycles(1);
    if (trims_done == 0) begin
      fail("trim step never finished");
      return;
    end
    cycles(2);
    first = int'(model.ctrl.trim_search.first_pass);
    code  = int'(model.trim);
    kept_error  = iq_deg - (code - 16) * model.params.qec_deg_per_lsb;
    first_error = iq_deg - (first - 16) * model.params.qec_deg_per_lsb;
    note($sformatf("first pass %0d, kept %0d, error %0.2f deg, %0.2f deg with the first pass alone",
                   first, code, kept_error, first_error));
    if (reg_rdata[9] !== 1'b1) fail("trim_railed not set after a railed pass");
    if (both) begin
      if (first != 31 || code != 31)
        fail($sformatf("both passes beyond code 31, first pass %0d and code %0d kept", first, code));
    end else begin
      if (first == 0 || first == 31) fail($sformatf("first pass railed at %0d", first));
      if (code != (first + 1) / 2)
        fail($sformatf("code %0d kept, the mean of %0d and the rail at 0 is %0d", code, first,
                       (first + 1) / 2));
      if ((kept_error < 0.0 ? -kept_error : kept_error) >= (first_error < 0.0 ? -first_error : first_error))
        fail($sformatf("error %0.2f deg after the mean, %0.2f deg with the first pass alone",
                       kept_error, first_error));
    end
  endtask

  task automatic case_warm(input bit restart);
    bit  settled;
    real lock_time;
    int  restarts;
    int  slips_before;
    real mean;
    logic [15:0] codes;
    logic [15:0] fine;

    settle_cold(14, 0.0, 5000, settled, lock_time);
    if (settled) begin
      mean = 0.0;
      for (int n = 0; n < 64; n++) begin
        cycles(1);
        mean += $countones(model.fine_en) / 64.0;
      end
      read_reg(CODES, codes);
      read_reg(FINE, fine);
      if (fine[6:0] + fine[15:7] / 512.0 - mean > 1.5 || mean - fine[6:0] - fine[15:7] / 512.0 > 1.5)
        fail($sformatf("FINE reads %0.2f, mean fine code %0.2f", fine[6:0] + fine[15:7] / 512.0, mean));
      restarts     = model.div.restarts;
      slips_before = model.slips;
      warm_start(codes[3:0], codes[8:4], mean, codes[13:9], 64, restart);
      wait_settled(1000, 1'b0, settled, lock_time);
      if (!settled) fail("no lock within 1000 cycles of the warm start");
      else note($sformatf("lock_time_us %0.3f", lock_time));
      if (seen_bias || settle_on != 0)
        fail($sformatf("warm start with bias_settled set ran a bias step (%0d cycles of bias_settle)",
                       settle_on));
      if (restart) begin
        if (model.div.restarts != restarts + 1) fail("divider not restarted once");
        check_alignment("warm start");
      end else begin
        if (model.div.restarts != restarts) fail("divider restarted without the restart bit");
        if (model.slips != slips_before)
          fail($sformatf("%0d slips in a warm start from lock", model.slips - slips_before));
      end
      if (settled) check_held(14, "warm start");
    end
  endtask

  task automatic expect_register(input logic [3:0] address, input logic [15:0] data,
                                 input logic [15:0] mask, input logic [15:0] expected, input string label);
    logic [15:0] value;
    logic [15:0] status;

    write_reg(STATUS, 16'h0008);
    write_reg(address, data);
    cycles(1);
    read_reg(address, value);
    read_reg(STATUS, status);
    if ((value & mask) != expected)
      fail($sformatf("%s reads %h, expected %h", label, value & mask, expected));
    if (!status[3]) fail($sformatf("%s did not set reg_error", label));
  endtask

  task automatic case_registers();
    bit  settled;
    real lock_time;
    logic [15:0] status;

    // Refused and clamped writes while the sequencer runs
    cold_start(14, 0.0);
    for (int n = 0; n < 2000 && step_now != STEP_BAND; n++) cycles(1);
    expect_register(MODE, 16'h0003, 16'h0003, 16'h0001, "MODE 3");
    expect_register(OVR_FINE, 16'd100, 16'h007f, 16'd64, "OVR_FINE 100");
    expect_register(WARM, 16'd4, 16'h03ff, 16'd8, "WARM length 4");
    expect_register(WARM, 16'd1000, 16'h03ff, 16'd512, "WARM length 1000");
    wait_settled(5000, 1'b1, settled, lock_time);
    if (!settled) fail("sequencer stalled after refused writes");
    else begin
      note($sformatf("lock_time_us %0.3f", lock_time));
      expect_register(GAIN, gain(7, 6, 4, 2), 16'h7f7f, gain(4, 6, 4, 2), "GAIN kp 7");
      expect_register(GAIN, gain(1, 1, 4, 2), 16'h7f7f, gain(1, 2, 4, 2), "GAIN ki_shift 1");
      expect_register(GAIN, gain(1, 12, 4, 2), 16'h7f7f, gain(1, 10, 4, 2), "GAIN ki_shift 12");
      expect_register(GAIN, gain(1, 6, 6, 2), 16'h7f7f, gain(1, 6, 4, 2), "GAIN acquire kp 6");
      expect_register(GAIN, gain(1, 6, 4, 0), 16'h7f7f, gain(1, 6, 4, 2), "GAIN acquire ki_shift 0");
      expect_register(GAIN, gain(1, 6, 4, 15), 16'h7f7f, gain(1, 6, 4, 10), "GAIN acquire ki_shift 15");
      expect_register(SETTLE, 16'd0, 16'h03ff, 16'd1, "SETTLE 0");
      write_reg(SETTLE, 16'd125);
      write_reg(GAIN, gain(1, 6, 4, 2));
      write_reg(STATUS, 16'h0008);
      read_reg(STATUS, status);
      if (status[3]) fail("reg_error not cleared by writing 1");
      wait_stable(3000, 300, settled, lock_time);
      if (!settled) fail("no lock after the register writes");
    end
  endtask

  task automatic case_reset_in(input int step);
    bit  settled;
    real lock_time;
    bit  reached;
    int  unknown;

    if (step == STEP_FAIL) model.dco.set_speed(0.95 * target_hz(16) / model_hz(15, 0, 0.0));
    cold_start(step == STEP_FAIL ? 16 : 14, 0.0);
    reached = 1'b0;
    for (int n = 0; n < 5000 && !reached; n++) begin
      cycles(1);
      reached = (step_now == step);
    end
    if (!reached) begin
      fail($sformatf("step %0d never reached", step));
    end else begin
      cycles(3);
      #1.3 rst_n = 1'b0;
      cycles(2);
      unknown = 0;
      if ($isunknown(model.bias) || $isunknown(model.medium_code) || $isunknown(model.fine_en) ||
          $isunknown(model.trim) || $isunknown(model.chop) || $isunknown(model.div_sel) ||
          $isunknown(model.div_restart) || $isunknown(model.count_enable) ||
          $isunknown(model.count_clear) || $isunknown(lock) || $isunknown(loss_of_lock) ||
          $isunknown(cal_fail))
        unknown = 1;
      if (unknown) fail("unknown output in reset");
      if (lock !== 1'b0 || cal_fail !== 1'b0 || loss_of_lock !== 1'b0) fail("flags not cleared by reset");
      model.dco.set_speed(1.0);
      clear_history();
      #0.7 rst_n = 1'b1;
      released = $realtime;
      wait_settled(5000, 1'b1, settled, lock_time);
      if (!settled) fail($sformatf("no settled lock after reset in step %0d", step));
      else begin
        note($sformatf("lock_time_us %0.3f", lock_time));
        check_held(14, "after reset");
      end
    end
  endtask

  // Alternating decisions hold the integrator within Ki of its preset, so the
  // mean fine code must equal the preset code with its fraction.
  task automatic case_modulator();
    int  bias;
    int  medium_code;
    real fine;
    real mean;
    real expected;
    real fractions [0:1];

    fractions[0] = 1365.0 / 4096.0;
    fractions[1] = 3072.0 / 4096.0;
    codes_for(target_hz(14), bias, medium_code, fine);
    reset_pulse(0.0);
    cycles(2);
    write_reg(GAIN, gain(0, 10, 4, 2));
    model.pd.alternate = 1'b1;
    foreach (fractions[k]) begin
      expected = 20.0 + fractions[k];
      model.dco.set_speed(1.0);
      model.dco.set_speed(target_hz(14) / model_hz(bias, medium_code, expected));
      warm_start(bias, medium_code, expected, 16, 8, 1'b1, 1'b1);
      cycles(512);
      mean = 0.0;
      for (int n = 0; n < 4096; n++) begin
        cycles(1);
        mean += $countones(model.fine_en);
      end
      mean = mean / 4096.0;
      note($sformatf("fraction %0.4f: mean code %0.4f, expected %0.4f", fractions[k], mean, expected));
      if (mean - expected > 0.003 || expected - mean > 0.003)
        fail($sformatf("mean code %0.4f against %0.4f", mean, expected));
      if (step_now != STEP_TRACK) fail($sformatf("left the track step (step %0d)", step_now));
    end
  endtask

  task automatic case_count_1024();
    bit  settled;
    real lock_time;
    int  highest;
    logic [15:0] value;

    cold_start(16, 0.0);
    highest = 0;
    for (int n = 0; n < 5000 && !(trims_done > 0 && lock === 1'b1 && step_now == STEP_TRACK); n++) begin
      cycles(1);
      if (step_now == STEP_BAND) begin
        read_reg(COUNT, value);
        if (int'(value[11:0]) > highest) highest = int'(value[11:0]);
      end
    end
    note($sformatf("largest count read in the band step %0d", highest));
    if (highest < 1024) fail($sformatf("no count of 1024 or more read at x16 (largest %0d)", highest));
    if (!(lock === 1'b1 && trims_done > 0)) fail("no settled lock at x16");
    else check_held(16, "x16");
  endtask

  logic [3:0] forced_bias;

  // A forced bias step must leave 1/e of the frequency step after the
  // fitted time constant, whether the settle switches are closed or open.
  task automatic check_bias_step(input logic [3:0] code, input bit closed);
    real tau;
    real from_hz;
    real to_hz;
    real expected;
    real start;
    real size;
    real error;

    tau    = model.params.bias_settle_ns;
    from_hz = model.freq_hz;
    to_hz  = model.dco.frequency(code, model.medium_code, $countones(model.fine_en), model.trim,
                                 vdd, temp);
    start  = $realtime;
    forced_bias = code;
    force model.bias = forced_bias;
    #(tau + 0.001);
    expected = (tau > 0.0) ? to_hz + (from_hz - to_hz) * $exp(-(tau + 0.001) / tau) : to_hz;
    note($sformatf("bias %0d, switches %s: %0.4f GHz %0.3f ns after the step, %0.4f GHz expected",
                   code, closed ? "closed" : "open", model.freq_hz * 1.0e-9, $realtime - start,
                   expected * 1.0e-9));
    size  = (to_hz > from_hz) ? to_hz - from_hz : from_hz - to_hz;
    error = (model.freq_hz > expected) ? model.freq_hz - expected : expected - model.freq_hz;
    if (error > 0.03 * size)
      fail($sformatf("bias step to %0d reads %0.4f GHz, %0.4f GHz expected", code,
                     model.freq_hz * 1.0e-9, expected * 1.0e-9));
    cycles(4);
  endtask

  // Checks of the models themselves, with the logic held in reset and the
  // codes forced
  task automatic case_model_check();
    real ideal;
    real expected;
    int  counted;

    rst_n = 1'b0;
    force model.bias         = 4'd4;
    force model.medium_code  = 5'd5;
    force model.fine_en      = (64'(1) << 20) - 64'(1);
    force model.trim         = 5'd16;
    force model.chop         = 1'b0;
    force model.div_sel      = 2'b01;
    force model.div_restart  = 1'b1;
    force model.count_enable = 1'b0;
    force model.count_clear  = 1'b0;
    model.qec.iq_error_deg = 2.0;
    model.qec.offset_deg   = 0.0;
    cycles(4);

    // Edge count over 32 cycles
    ideal = model_hz(4, 5, 20.0) * 32.0 * REF_PERIOD * 1.0e-9 / 2.0;
    force model.count_clear = 1'b1;
    cycles(2);
    force model.count_clear = 1'b0;
    force model.div_restart = 1'b0;
    cycles(2);
    force model.count_enable = 1'b1;
    cycles(32);
    force model.count_enable = 1'b0;
    cycles(4);
    counted = model.count;
    note($sformatf("count %0d over 32 cycles, %0.2f expected", counted, ideal));
    if (counted < $floor(ideal) || counted > $floor(ideal) + 1.0)
      fail($sformatf("counter read %0d, expected %0.2f", counted, ideal));

    // Restart released on a falling edge at x14
    force model.div_restart = 1'b1;
    cycles(2);
    @(negedge model.ref_clk);
    force model.div_restart = 1'b0;
    cycles(1);
    expected = model.params.restart_latency_ns[1] * target_hz(14) / model.freq_hz - REF_PERIOD / 2.0;
    note($sformatf("first div edge %0.3f ns from a reference edge, %0.3f ns expected",
                   model.div.alignment_ns, expected));
    if (model.div.alignment_ns - expected > 0.02 || expected - model.div.alignment_ns > 0.02)
      fail($sformatf("restart alignment %0.3f ns at x14, %0.3f ns expected", model.div.alignment_ns, expected));

    // Detector sense with the DCO 0.5 % fast
    model.dco.set_speed(1.005 * target_hz(14) / model_hz(4, 5, 20.0));
    cycles(40);
    if (model.pd_early !== 1'b1 || model.pd.phase_error_ps <= 0.0)
      fail($sformatf("a fast DCO reads pd_early %b at %0.1f ps", model.pd_early, model.pd.phase_error_ps));

    // Quadrature sense, chop and trim
    cycles(20);
    if (model.qec_out !== 1'b1) fail("Q lagging by 92 degrees does not read 1 with chop low");
    force model.chop = 1'b1;
    cycles(20);
    if (model.qec_out !== 1'b0) fail("chop does not turn the decision over");
    force model.chop = 1'b0;
    force model.trim = 5'd24;
    cycles(20);
    if (model.qec_out !== 1'b0) fail("trim 24 does not pull Q back past 90 degrees");

    // Bias settling, switches closed by reset and then forced open
    check_bias_step(4'd6, 1'b1);
    force model.bias_settle = 1'b0;
    check_bias_step(4'd4, 1'b0);
    release model.bias_settle;

    release model.bias;
    release model.medium_code;
    release model.fine_en;
    release model.trim;
    release model.chop;
    release model.div_sel;
    release model.div_restart;
    release model.count_enable;
    release model.count_clear;
  endtask


  // The first lock of a cold start starts the trim and must stay off the pin,
  // and the track step after the trim must qualify lock from a window of its
  // own.
  task automatic case_lock_after_trim();
    bit  settled;
    real lock_time;
    int  track_cycles;
    bit  after_trim;

    cold_start(14, 0.0);
    track_cycles = -1;
    after_trim   = 1'b0;
    for (int n = 0; n < 5000 && !(lock === 1'b1 && after_trim); n++) begin
      cycles(1);
      #1.0;
      if (trims_done > 0 && step_now == STEP_TRACK) begin
        after_trim = 1'b1;
        track_cycles++;
      end
    end
    if (!after_trim) fail("no track step after the trim within 5000 cycles");
    else if (lock !== 1'b1) fail("no lock in the track step after the trim");
    else begin
      note($sformatf("lock reported %0d cycles into the track step after the trim", track_cycles));
      if (track_cycles < 64)
        fail($sformatf("lock reported %0d cycles into the track step, before a whole window",
                       track_cycles));
    end
    wait_settled(10, 1'b1, settled, lock_time);
    if (settled) check_held(14, "after the trim");
  endtask

  // bias_settle through a cold start: high from reset through the whole bias
  // step and every count of the bias half of the band search, low for every
  // count of the medium half and in every later step
  task automatic case_settle_sequence();
    bit  settled;
    real lock_time;
    int  bias_cycles;
    int  bias_counts;
    int  medium_counts;
    int  wrong;
    int  step;

    cold_start(14, 0.0);
    bias_cycles   = 0;
    bias_counts   = 0;
    medium_counts = 0;
    wrong         = 0;
    for (int n = 0; n < 5000 && !(trims_done > 0 && step_now == STEP_TRACK && lock === 1'b1); n++) begin
      cycles(1);
      #1.0;
      step = int'(model.ctrl.step);
      if (step == STEP_BIAS) begin
        bias_cycles++;
        if (model.bias_settle !== 1'b1) wrong++;
      end else if (step == STEP_BAND && model.count_enable === 1'b1) begin
        if (model.ctrl.band.medium_half) begin
          medium_counts++;
          if (model.bias_settle !== 1'b0) wrong++;
        end else begin
          bias_counts++;
          if (model.bias_settle !== 1'b1) wrong++;
        end
      end else if (step != STEP_BAND && model.bias_settle !== 1'b0 &&
                   !(step == STEP_IDLE && bias_cycles == 0)) begin
        wrong++;
      end
    end
    note($sformatf("bias step %0d cycles, %0d cycles of bias counts, %0d of medium counts",
                   bias_cycles, bias_counts, medium_counts));
    if (trims_done == 0 || lock !== 1'b1) fail("no settled lock within 5000 cycles");
    if (bias_cycles != 125) fail($sformatf("bias step of %0d cycles, 125 after reset", bias_cycles));
    if (bias_counts < 4 * 32 || medium_counts < 5 * 128)
      fail("the band search did not count both halves");
    if (wrong != 0) fail($sformatf("bias_settle wrong in %0d cycles", wrong));
  endtask

  // A reset of four cycles, then a warm start at once, as after a short
  // power-down. The bias_settled flag is clear, so the warm start must hold
  // the settle switches closed for the whole count before it acquires, and it
  // skips the band step.
  task automatic case_warm_short_reset();
    int  bias;
    int  medium_code;
    real fine;
    bit  settled;
    real lock_time;
    int  held;
    int  settle_cycles;
    bit  opened;
    logic [15:0] status;
    logic [15:0] length;

    codes_for(target_hz(14), bias, medium_code, fine);
    @(posedge model.ref_clk);
    #0.3 rst_n = 1'b0;
    cycles(4);
    #0.7 rst_n = 1'b1;
    cycles(3);
    read_reg(STATUS, status);
    if (status[8]) fail("bias_settled set straight after reset");
    read_reg(SETTLE, length);
    settle_cycles = int'(length[9:0]);

    warm_start(bias, medium_code, fine, 16, 64, 1'b1);
    held   = 0;
    opened = 1'b0;
    for (int n = 0; n < 2000 && step_now != STEP_ACQUIRE; n++) begin
      cycles(1);
      #1.0;
      if (step_now == STEP_BIAS) begin
        held++;
        if (model.bias_settle !== 1'b1) opened = 1'b1;
        if (held > 2 && (model.bias != bias || model.medium_code != medium_code))
          fail($sformatf("codes %0d %0d in the bias step, %0d %0d written", model.bias,
                         model.medium_code, bias, medium_code));
      end
    end
    note($sformatf("bias step of %0d cycles after the warm start, count %0d", held, settle_cycles));
    if (step_now != STEP_ACQUIRE) fail("no acquire step within 2000 cycles of the warm start");
    if (held < settle_cycles || held > settle_cycles + 2)
      fail($sformatf("bias step of %0d cycles, the count is %0d", held, settle_cycles));
    if (opened) fail("bias_settle low during the bias step");
    cycles(2);
    if (model.bias_settle !== 1'b0) fail("bias_settle high in the acquire step");
    read_reg(STATUS, status);
    if (!status[8]) fail("bias_settled not set at the end of the bias step");

    wait_settled(1000, 1'b0, settled, lock_time);
    if (!settled) fail("no lock within 1000 cycles of the acquire step");
    else note($sformatf("lock_time_us %0.3f from the warm start", lock_time));
    if (seen_band) fail("band step after a warm start");
    if (settled) check_held(14, "warm start after a short reset");
  endtask

  // 10 mV over 10 us at a slow parameter set. Where the step leaves the fine
  // range at the locked codes, loss_of_lock must be raised and the loop must
  // relock, where it stays four codes inside it must not be, and either way
  // the loop must end locked within a bounded number of cycles.
  task automatic case_supply_drift(input real drop);
    bit  settled;
    real lock_time;
    real start;
    real end_fine;

    settle_cold(14, 0.0, 5000, settled, lock_time);
    if (settled) begin
      start    = vdd;
      vdd      = start - drop;
      end_fine = fine_for(model.bias, model.medium_code, target_hz(14));
      vdd      = start;
      if (end_fine < 0.0) note("lock after the step lies outside the fine range of the locked codes");
      else                note($sformatf("lock after the step needs fine code %0.1f", end_fine));
      clear_history();
      for (int n = 1; n <= 100; n++) begin
        vdd = start - drop * n / 100.0;
        cycles(25);
      end
      if (end_fine < 0.0 && !seen_loss) fail("no loss_of_lock with the step beyond the fine range");
      if (end_fine >= 4.0 && end_fine <= 60.0 && seen_loss)
        fail("loss_of_lock with the step well inside the fine range");
      note($sformatf("%0d band searches over the step, loss_of_lock %0d", band_runs, seen_loss));
      clear_history();
      released = $realtime;
      wait_stable(6000, 500, settled, lock_time);
      if (!settled) fail($sformatf("no lock within 6000 cycles after the step (step %0d)", step_now));
      else check_held(14, "after the step");
    end
  endtask

  // ---------------------------------------------------------------------------
  // Lock under the DCO's noise
  // ---------------------------------------------------------------------------
  // These cases run with +shifts, the DCO's noise as a timing series on the
  // reference. A lock window and its gap take 76 reference cycles.
  localparam int WINDOW_CYCLES = 76;

  // Returns just after a ref_clk edge at which a lock window gave its result
  task automatic after_window_result();
    do begin
      cycles(1);
      #1.0;
    end while (model.ctrl.lock_detector.result !== 1'b1);
  endtask

  // Cycles until lock falls, at most limit (limit + 1 if it never does)
  task automatic cycles_to_drop(input int limit, output int taken);
    taken = limit + 1;
    for (int n = 1; n <= limit && taken > limit; n++) begin
      cycles(1);
      #1.0;
      if (lock !== 1'b1) taken = n;
    end
  endtask

  task automatic case_noisy_hold(input int ratio, input int hold);
    bit  settled;
    real lock_time;
    int  slips_before;
    int  drops;
    int  low;
    bit  was_locked;

    if (!shifts.opened()) fail("no DCO noise series given");
    settle_cold(ratio, 0.0, 5000, settled, lock_time);
    if (settled) begin
      note($sformatf("lock_time_us %0.3f", lock_time));
      clear_history();
      slips_before = model.slips;
      drops        = 0;
      low          = 0;
      was_locked   = 1'b1;
      repeat (hold) begin
        cycles(1);
        #1.0;
        if (was_locked && lock !== 1'b1) drops++;
        if (lock !== 1'b1) low++;
        was_locked = (lock === 1'b1);
      end
      note($sformatf("lock fell %0d times and was low %0d of %0d cycles", drops, low, hold));
      if (drops != 0) fail($sformatf("lock fell %0d times within %0d cycles of a settled lock", drops, hold));
      if (seen_loss) fail("loss_of_lock on a locked loop");
      if (seen_band) fail("band search on a locked loop");
      if (model.slips != slips_before) fail($sformatf("%0d slips on a locked loop", model.slips - slips_before));
    end
  endtask

  // The ring steps 1/30 fast, so the divider slips every 30 cycles while the
  // decisions stay balanced. The window holding the first slip clears lock,
  // and the next sets loss_of_lock.
  task automatic case_slip_from_lock();
    bit  settled;
    real lock_time;
    int  taken;
    int  lost;

    if (!shifts.opened()) fail("no DCO noise series given");
    settle_cold(14, 0.0, 5000, settled, lock_time);
    if (settled) begin
      cycles(137);
      clear_history();
      model.dco.set_speed(model.dco.speed_scale * (1.0 + 1.0 / 30.0));
      cycles_to_drop(2 * WINDOW_CYCLES, taken);
      note($sformatf("lock cleared %0d cycles after the ring stepped 1/30 fast", taken));
      if (taken > 2 * WINDOW_CYCLES) fail($sformatf("lock held %0d cycles while slipping", taken - 1));
      lost = -1;
      for (int n = taken; n <= 3 * WINDOW_CYCLES && lost < 0; n++) begin
        cycles(1);
        if (loss_of_lock === 1'b1 || seen_loss) lost = n;
        if (lock === 1'b1) fail($sformatf("lock rose again %0d cycles into the slips", n));
      end
      note($sformatf("loss_of_lock %0d cycles after the step", lost));
      if (lost < 0) fail($sformatf("no loss_of_lock within %0d cycles of the slips", 3 * WINDOW_CYCLES));
    end
  endtask

  // Steps of 0.1 % of the ring's frequency, up and down in turn. Step k
  // comes 9k cycles after a lock window's result, so that eight steps cover
  // the 76-cycle window and gap. The integrator then follows each within the
  // fine range. Lock must clear within 204 cycles of every step (the
  // detector's CLEAR_RUN of 200 and the decision's path to it), and the loop
  // must relock with no slip, no loss_of_lock and no band search.
  localparam int FREQUENCY_STEPS = 8;
  localparam int FREQUENCY_CLEAR = 204;

  task automatic case_frequency_error();
    bit  settled;
    real lock_time;
    int  taken;
    int  worst;
    int  slips_before;
    real scale;

    if (!shifts.opened()) fail("no DCO noise series given");
    settle_cold(14, 0.0, 5000, settled, lock_time);
    worst        = 0;
    slips_before = model.slips;
    clear_history();
    for (int k = 0; k < FREQUENCY_STEPS && settled; k++) begin
      cycles(2 * WINDOW_CYCLES);
      after_window_result();
      cycles(9 * k);
      scale = (k % 2 == 0) ? 1.001 : 1.0 / 1.001;
      model.dco.set_speed(model.dco.speed_scale * scale);
      cycles_to_drop(FREQUENCY_CLEAR, taken);
      note($sformatf("step %0d: lock cleared %0d cycles after a %s0.1 %% step", k, taken,
                     (k % 2 == 0) ? "+" : "-"));
      if (taken > worst) worst = taken;
      if (taken > FREQUENCY_CLEAR) fail($sformatf("lock held through a 0.1 %% frequency error (step %0d)", k));
      released = $realtime;
      wait_stable(3000, 256, settled, lock_time);
      if (!settled) fail($sformatf("no relock within 3000 cycles of 0.1 %% step %0d", k));
      else note($sformatf("step %0d: relocked %0.3f us after the step", k, lock_time));
    end
    note($sformatf("lock cleared within %0d cycles of every step", worst));
    if (seen_loss) fail("loss_of_lock after a 0.1 % step within the fine range");
    if (seen_band) fail("band search after a 0.1 % step within the fine range");
    if (model.slips != slips_before) fail($sformatf("%0d slips after 0.1 %% steps", model.slips - slips_before));
  endtask

  // ---------------------------------------------------------------------------
  // Case table
  // ---------------------------------------------------------------------------
  string names [$];

  initial begin
    names = '{"model_check", "cold_x12_a", "cold_x12_b", "cold_x12_c", "cold_x14_a", "cold_x14_b",
              "cold_x14_c", "cold_x16_a", "cold_x16_b", "cold_x16_c", "cal_fail_slow_x16",
              "cal_fail_fast_x12", "dead_ring", "ring_starts_on_retry", "count_rounding_tt",
              "count_rounding_ss", "count_margin_tt", "top_of_bias_step", "band_midpoint",
              "search_residual", "one_step_residual", "slipping_loop", "supply_step",
              "temperature_ramp", "drift_beyond_fine", "mode_switch", "long_run", "trim_locked",
              "trim_one_railed", "trim_both_railed",
              "warm_restart", "warm_no_restart", "register_range", "reset_in_bias", "reset_in_band",
              "reset_in_acquire", "reset_in_track", "reset_in_trim", "reset_in_fail",
              "modulator_mean", "count_1024_x16", "lock_after_trim", "settle_sequence",
              "warm_short_reset",
              "supply_step_ss", "supply_step_ss_cold", "temperature_ramp_ss",
              "temperature_ramp_ss_cold", "noisy_hold_x14", "noisy_hold_x16_ff_hot",
              "slip_from_lock", "frequency_error"};
  end

  task automatic run_case(input string name);
    string corner;
    int    seed;
    real   detector_ps;

    corner = "tt";
    if (name == "count_rounding_ss" || name == "supply_step_ss" || name == "temperature_ramp_ss")
      corner = "ss";
    if (name == "supply_step_ss_cold" || name == "temperature_ramp_ss_cold") corner = "ss_cold";
    if (name == "noisy_hold_x16_ff_hot") corner = "ff_hot";
    void'($value$plusargs("corner=%s", corner));
    model.params.load(corner);
    vdd  = model.params.vdd_nominal;
    temp = model.params.temp_nominal;
    if (!$value$plusargs("detector_noise_ps=%f", detector_ps)) detector_ps = 1.5;
    model.pd.noise_ps       = detector_ps;
    model.qec.iq_error_deg  = 2.3;
    model.qec.offset_deg    = 0.8;
    model.dco.set_start(0, 0.0);
    model.dco.set_speed(1.0);
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    model.pd.seed = seed;
    cycles(2);

    if      (name == "model_check") case_model_check();
    else if (name == "cold_x12_a") case_cold(12, 0.0, 0.0);
    else if (name == "cold_x12_b") case_cold(12, 0.37, 1.1);
    else if (name == "cold_x12_c") case_cold(12, 0.81, 2.7);
    else if (name == "cold_x14_a") case_cold(14, 0.0, 0.0);
    else if (name == "cold_x14_b") case_cold(14, 0.37, 1.1);
    else if (name == "cold_x14_c") case_cold(14, 0.81, 2.7);
    else if (name == "cold_x16_a") case_cold(16, 0.0, 0.0);
    else if (name == "cold_x16_b") case_cold(16, 0.37, 1.1);
    else if (name == "cold_x16_c") case_cold(16, 0.81, 2.7);
    else if (name == "cal_fail_slow_x16") case_cal_fail(16, 1'b1);
    else if (name == "cal_fail_fast_x12") case_cal_fail(12, 1'b0);
    else if (name == "dead_ring") case_dead_ring();
    else if (name == "ring_starts_on_retry") case_ring_starts_on_retry();
    else if (name == "count_rounding_tt") case_band_target(14, 4, 0.003, 0.0);
    else if (name == "count_rounding_ss") case_band_target(16, 13, 0.003, 0.0);
    else if (name == "count_margin_tt") case_band_target(14, 4, -0.003, 0.0);
    else if (name == "top_of_bias_step") case_band_target(14, 4, 0.0, 0.97);
    else if (name == "band_midpoint") case_band_midpoint();
    else if (name == "one_step_residual") case_residual(0.0063);
    else if (name == "search_residual") case_residual(0.004 + 1.0 / 896.0);
    else if (name == "slipping_loop") case_slipping();
    else if (name == "supply_step") case_supply_step();
    else if (name == "temperature_ramp") case_temperature_ramp();
    else if (name == "drift_beyond_fine") case_drift_beyond_fine();
    else if (name == "mode_switch") case_mode_switch();
    else if (name == "long_run") case_long_run();
    else if (name == "trim_locked") case_trim_locked();
    else if (name == "trim_one_railed") case_trim_railed(-2.0, 7.5, 1'b0);
    else if (name == "trim_both_railed") case_trim_railed(12.0, 0.8, 1'b1);
    else if (name == "warm_restart") case_warm(1'b1);
    else if (name == "warm_no_restart") case_warm(1'b0);
    else if (name == "register_range") case_registers();
    else if (name == "reset_in_bias") case_reset_in(STEP_BIAS);
    else if (name == "reset_in_band") case_reset_in(STEP_BAND);
    else if (name == "reset_in_acquire") case_reset_in(STEP_ACQUIRE);
    else if (name == "reset_in_track") case_reset_in(STEP_TRACK);
    else if (name == "reset_in_trim") case_reset_in(STEP_TRIM);
    else if (name == "reset_in_fail") case_reset_in(STEP_FAIL);
    else if (name == "modulator_mean") case_modulator();
    else if (name == "count_1024_x16") case_count_1024();
    else if (name == "lock_after_trim") case_lock_after_trim();
    else if (name == "settle_sequence") case_settle_sequence();
    else if (name == "warm_short_reset") case_warm_short_reset();
    else if (name == "supply_step_ss") case_supply_drift(0.010);
    else if (name == "supply_step_ss_cold") case_supply_drift(0.010);
    else if (name == "temperature_ramp_ss") case_temperature_ramp();
    else if (name == "temperature_ramp_ss_cold") case_temperature_ramp();
    else if (name == "noisy_hold_x14") case_noisy_hold(14, 2048);
    else if (name == "noisy_hold_x16_ff_hot") case_noisy_hold(16, 2048);
    else if (name == "slip_from_lock") case_slip_from_lock();
    else if (name == "frequency_error") case_frequency_error();
    else fail("unknown case");
  endtask

  initial begin
    #0.1 rst_n = 1'b0;
    if ($test$plusargs("list")) begin
      foreach (names[i]) $display("cases %s", names[i]);
      $finish(0);
    end
    if (!$value$plusargs("case=%s", case_name)) begin
      $display("case none FAIL no +case given");
      $finish(0);
    end

    run_case(case_name);
    if (model.assertion_failures() != 0)
      fail($sformatf("%0d model assertions", model.assertion_failures()));
    if (early_locks != 0)
      fail($sformatf("%0d lock edges before the trim, the first at %0.3f us", early_locks,
                     early_at * 1.0e-3));
    if (problems == 0) $display("case %s pass", case_name);
    else               $display("case %s FAIL %s", case_name, reason);
    $finish(0);
  end

endmodule
