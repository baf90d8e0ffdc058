// ==============================================================================
// model_tb.sv         Cold start, locked, ripple and transfer runs of the model
// ==============================================================================
`timescale 1ns / 1fs

module model_tb;

  localparam real REF_PERIOD = 4.0;
  localparam real REF_START  = 0.5;

  localparam logic [3:0] MODE     = 4'h0;
  localparam logic [3:0] GAIN     = 4'h1;
  localparam logic [3:0] OVR_BAND = 4'h2;
  localparam logic [3:0] OVR_FINE = 4'h3;
  localparam logic [3:0] OVR_FRAC = 4'h4;
  localparam logic [3:0] OVR_TRIM = 4'h5;
  localparam logic [3:0] WARM     = 4'h6;
  localparam logic [3:0] STATUS   = 4'h8;
  localparam logic [3:0] SETTLE   = 4'hC;

  localparam int STEP_TRACK = 4;
  localparam int STEP_TRIM  = 5;
  localparam int STEP_ACQ   = 3;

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
  // Reference with optional phase modulation
  // ---------------------------------------------------------------------------
  // Edge k rises at REF_START + k T + x_k, and x_k follows the tone while
  // modulation_ps is above zero.
  real modulation_ps = 0.0;
  real modulation_hz = 1.0e6;
  real tone_ns       = 0.0;
  real file_ns       = 0.0;
  real shift_ns      = 0.0;
  real offset_ns     = 0.0;
  longint ref_edges  = 0;

  // A timing series read with +shifts adds to every edge from the start and
  // wraps around at its end. The DCO's noise enters this way, negated, so
  // the DCO's own time error is follow_ns less the edge's file_ns.
  noise_series shifts ();

  initial begin
    real ideal;

    forever begin
      ideal    = REF_START + ref_edges * REF_PERIOD;
      tone_ns  = modulation_ps * 1.0e-3 * $sin(2.0 * 3.14159265358979 * modulation_hz * ideal * 1.0e-9);
      file_ns  = 0.0;
      if (shifts.opened()) file_ns = shifts.next_ps() * 1.0e-3;
      shift_ns = tone_ns + file_ns;
      #(ideal + shift_ns + offset_ns - $realtime);
      ref_in = 1'b1;
      #(REF_PERIOD / 2.0);
      ref_in = 1'b0;
      ref_edges++;
    end
  end

  // ---------------------------------------------------------------------------
  // Step history from STATUS
  // ---------------------------------------------------------------------------
  int  step_now   = 0;
  int  trims_done = 0;
  real released   = 0.0;

  always @(posedge model.ref_clk) begin
    #0.5;
    if (reg_addr == STATUS && rst_n === 1'b1) begin
      if (step_now == STEP_TRIM && int'(reg_rdata[7:4]) == STEP_ACQ) trims_done++;
      step_now = int'(reg_rdata[7:4]);
    end
  end

  task automatic cycles(input int count);
    repeat (count) @(posedge model.ref_clk);
  endtask

  task automatic write_reg(input logic [3:0] address, input logic [15:0] data);
    @(negedge model.ref_clk);
    reg_write = 1'b1;
    reg_addr  = address;
    reg_wdata = data;
    @(negedge model.ref_clk);
    reg_write = 1'b0;
    reg_addr  = STATUS;
  endtask

  task automatic set_mode(input int ratio);
    write_reg(MODE, 16'((ratio - 12) / 2));
  endtask

  // ---------------------------------------------------------------------------
  // Lock windows of the track step
  // ---------------------------------------------------------------------------
  // Each window is judged from the decisions the lock detector sees, with the
  // longest run of equal decisions since the window before it, and with the
  // lock pin as it stood while the window ran. Sampled on the rising edge,
  // before the detector's own update.
  integer window_file   = 0;
  int     decision_run  = 0;
  int     run_longest   = 0;
  logic   last_decision = 1'b0;

  always @(posedge model.ref_clk) begin
    if (model.ctrl.lock_detector.enable !== 1'b1) begin
      decision_run = 0;
      run_longest  = 0;
    end else begin
      if (decision_run == 0 || model.ctrl.early !== last_decision) decision_run = 1;
      else                                                        decision_run++;
      last_decision = model.ctrl.early;
      if (decision_run > run_longest) run_longest = decision_run;

      if (model.ctrl.lock_detector.result === 1'b1) begin
        if (window_file != 0)
          $fdisplay(window_file, "%0.3f %0d %0d %0d %0d %0d", $realtime, run_longest,
                    model.ctrl.lock_detector.early_count, model.ctrl.lock_detector.late_count,
                    int'(model.ctrl.lock_detector.count_value)
                    - int'(model.ctrl.lock_detector.count_target),
                    lock === 1'b1);
        run_longest = decision_run;
      end
    end
  end

  task automatic open_windows(input string path);
    window_file = $fopen(path, "w");
    if (window_file == 0) $fatal(1, "cannot open %s", path);
    $fdisplay(window_file, "time_ns run early late count_error locked");
  endtask

  // ---------------------------------------------------------------------------
  // Lock pin after its first settled rise
  // ---------------------------------------------------------------------------
  // Counted on every cycle of count, with loss_of_lock and slips beside it.
  task automatic watch_lock(input int count, output int drops, output int low,
                            output int losses, output int slipped);
    logic was_locked;
    int   slips_before;

    drops        = 0;
    low          = 0;
    losses       = 0;
    slips_before = model.slips;
    was_locked   = lock;
    repeat (count) begin
      cycles(1);
      #1.0;
      if (was_locked === 1'b1 && lock !== 1'b1) drops++;
      if (lock !== 1'b1) low++;
      if (loss_of_lock === 1'b1) losses++;
      was_locked = lock;
    end
    slipped = model.slips - slips_before;
  endtask

  // ---------------------------------------------------------------------------
  // Cold start to settled lock
  // ---------------------------------------------------------------------------
  // Settled is lock in the track step after the trim step has run.
  task automatic cold_start(input int ratio, input real start_phase, input real release_delay,
                            input int limit, output bit settled, output real lock_us);
    model.dco.set_start(0, start_phase);
    @(posedge model.ref_clk);
    #0.3 rst_n = 1'b0;
    cycles(3);
    #(release_delay) rst_n = 1'b1;
    released   = $realtime;
    trims_done = 0;
    step_now   = 0;
    if (ratio != 14) begin
      cycles(2);
      set_mode(ratio);
    end

    settled = 1'b0;
    lock_us = 0.0;
    for (int n = 0; n < limit && !settled; n++) begin
      cycles(1);
      #1.0;
      if (lock === 1'b1 && step_now == STEP_TRACK && trims_done > 0) begin
        settled = 1'b1;
        lock_us = ($realtime - released) * 1.0e-3;
      end
    end
  endtask

  // ---------------------------------------------------------------------------
  // Output time error
  // ---------------------------------------------------------------------------
  // Reference time less DCO phase in reference time, so that a loop that
  // follows the reference reads the reference's own shift.
  function automatic real follow_ns(input int ratio);
    real phase;

    phase = model.phase_base + model.freq_hz * 1.0e-9 * ($realtime - model.phase_time);
    return $realtime - phase * REF_PERIOD / ratio;
  endfunction

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------
  int    ratio;
  real   start_phase;
  real   release_delay;
  real   noise_ps;
  int    seed;
  int    limit;
  string which;
  string corner;

  // A MODE write after a settled lock, to the next ratio of 14, 16, 12, timed
  // from the ref_clk edge that takes it
  task automatic relock(input int from_ratio, input int limit, output int to_ratio,
                        output bit settled, output real relock_us);
    to_ratio   = (from_ratio == 14) ? 16 : (from_ratio == 16) ? 12 : 14;
    trims_done = 0;
    set_mode(to_ratio);
    released  = $realtime - REF_PERIOD / 2.0;
    settled   = 1'b0;
    relock_us = 0.0;
    for (int n = 0; n < limit && !settled; n++) begin
      cycles(1);
      #1.0;
      if (lock === 1'b1 && step_now == STEP_TRACK && trims_done > 0) begin
        settled   = 1'b1;
        relock_us = ($realtime - released) * 1.0e-3;
      end
    end
  endtask

  // After the settled lock the pin is watched for +watch cycles, and then
  // for as long again after each of +relocks MODE writes.
  task automatic case_cold();
    bit  settled;
    real lock_us;
    int  watch;
    int  relocks;
    int  now_ratio;
    int  drops;
    int  low;
    int  losses;
    int  slipped;
    int  watched;
    int  total_drops;
    int  total_low;
    int  total_losses;
    int  total_slips;

    if (!$value$plusargs("watch=%d", watch)) watch = 0;
    if (!$value$plusargs("relocks=%d", relocks)) relocks = 0;
    open_windows("windows.txt");
    cold_start(ratio, start_phase, release_delay, limit, settled, lock_us);
    $display("result settled %0d", settled);
    if (settled) begin
      $display("result lock_time_us %0.4f", lock_us);
      $display("result alignment_ns %0.4f", model.div.alignment_ns);
    end

    watched      = 0;
    total_drops  = 0;
    total_low    = 0;
    total_losses = 0;
    total_slips  = 0;
    now_ratio    = ratio;
    for (int k = 0; k <= relocks && settled && watch > 0; k++) begin
      if (k > 0) begin
        relock(now_ratio, limit, now_ratio, settled, lock_us);
        $display("result relock_%0d_settled %0d", k, settled);
        if (!settled) break;
        $display("result relock_%0d_x%0d_us %0.4f", k, now_ratio, lock_us);
      end
      watch_lock(watch, drops, low, losses, slipped);
      watched      += watch;
      total_drops  += drops;
      total_low    += low;
      total_losses += losses;
      total_slips  += slipped;
    end
    if (watch > 0) begin
      $display("result watched %0d", watched);
      $display("result lock_drops %0d", total_drops);
      $display("result lock_low_cycles %0d", total_low);
      $display("result loss_cycles %0d", total_losses);
      $display("result slips %0d", total_slips);
    end
    $fclose(window_file);
  endtask

  // Cold start to settled lock, then +held cycles locked with every fall of
  // the lock pin counted. +decisions names a file that takes one hex digit a
  // cycle of what the lock detector sees and gives (lock, result, window,
  // early, sampled before the edge's update), for a study of its limits.
  task automatic case_held();
    bit     settled;
    real    lock_us;
    int     held;
    int     drops;
    int     low;
    int     losses;
    int     slipped;
    string  path;
    integer handle;
    int     column;

    if (!$value$plusargs("held=%d", held)) held = 1048576;
    handle = 0;
    if ($value$plusargs("decisions=%s", path)) begin
      handle = $fopen(path, "w");
      if (handle == 0) $fatal(1, "cannot open %s", path);
    end
    open_windows("windows.txt");
    cold_start(ratio, start_phase, release_delay, limit, settled, lock_us);
    $display("result settled %0d", settled);
    if (settled) begin
      $display("result lock_time_us %0.4f", lock_us);
      if (handle != 0) begin
        column = 0;
        fork
          forever begin
            @(posedge model.ref_clk);
            $fwrite(handle, "%h", {lock === 1'b1, model.ctrl.lock_detector.result,
                                   model.ctrl.lock_detector.window, model.ctrl.early});
            column++;
            if (column == 64) begin
              $fwrite(handle, "\n");
              column = 0;
            end
          end
        join_none
      end
      watch_lock(held, drops, low, losses, slipped);
      disable fork;
      $display("result held %0d", held);
      $display("result lock_drops %0d", drops);
      $display("result lock_low_cycles %0d", low);
      $display("result loss_cycles %0d", losses);
      $display("result slips %0d", slipped);
    end
    if (handle != 0) $fclose(handle);
    $fclose(window_file);
  endtask

  // Quiet lock, then 2 mV of 100 MHz on vdd with the DCO's 100 MHz
  // sensitivity, or +supply_ac in its place. The ripple holds its mean, so
  // the DC gain is replaced for the whole span.
  task automatic case_ripple();
    bit     settled;
    real    lock_us;
    real    ripple_v;
    real    sensitivity;
    real    nominal;
    integer handle;
    int     samples;

    if (!$value$plusargs("ripple_v=%f", ripple_v)) ripple_v = 0.002;
    if (!$value$plusargs("samples=%d", samples)) samples = 8000;
    if ($value$plusargs("supply_ac=%f", sensitivity)) model.params.supply_100mhz_per_v = sensitivity;
    cold_start(ratio, start_phase, release_delay, limit, settled, lock_us);
    if (!settled) begin
      $display("result settled 0");
      return;
    end
    $display("result settled 1");
    cycles(256);

    handle = $fopen("ripple.txt", "w");
    $fdisplay(handle, "phase time_ns follow_ns pd_error_ps");
    nominal = vdd;
    for (int n = 0; n < samples; n++) begin
      #0.125;
      $fdisplay(handle, "quiet %0.4f %0.6f %0.4f", $realtime, follow_ns(ratio), model.pd.phase_error_ps);
    end

    model.params.supply_dc_per_v = model.params.supply_100mhz_per_v;
    for (int n = 0; n < samples; n++) begin
      #0.125;
      vdd = nominal + ripple_v * $sin(2.0 * 3.14159265358979 * 0.1 * $realtime);
      $fdisplay(handle, "ripple %0.4f %0.6f %0.4f", $realtime, follow_ns(ratio), model.pd.phase_error_ps);
    end
    $fclose(handle);
    $display("result ripple_done 1");
  endtask

  // Reference phase modulated at each tone in turn, noise at the detector.
  // Below knee_hz the amplitude grows as 1/f, so that the small error the
  // loop leaves there stands above the noise.
  task automatic case_transfer();
    bit     settled;
    real    lock_us;
    real    amplitude_ps;
    real    knee_hz;
    real    tone_hz;
    integer handle;
    int     tones;
    int     settle;
    int     span;

    if (!$value$plusargs("amplitude_ps=%f", amplitude_ps)) amplitude_ps = 0.5;
    if (!$value$plusargs("knee_hz=%f", knee_hz)) knee_hz = 0.0;
    cold_start(ratio, start_phase, release_delay, limit, settled, lock_us);
    if (!settled) begin
      $display("result settled 0");
      return;
    end
    $display("result settled 1");
    cycles(256);

    handle = $fopen("transfer.txt", "w");
    $fdisplay(handle, "tone_hz time_ns shift_ps follow_ps");
    if (!$value$plusargs("tone_low=%f", tone_hz)) tone_hz = 0.25e6;
    if (!$value$plusargs("tones=%d", tones)) tones = 9;
    for (int k = 0; k < tones; k++) begin
      modulation_hz = tone_hz;
      modulation_ps = (tone_hz < knee_hz) ? amplitude_ps * knee_hz / tone_hz : amplitude_ps;

      // two tone periods or 256 cycles to settle, 16 periods or 4096 cycles measured
      settle = $rtoi(2.0e9 / tone_hz / REF_PERIOD);
      if (settle < 256) settle = 256;
      span = $rtoi(16.0e9 / tone_hz / REF_PERIOD);
      if (span < 4096) span = 4096;
      @(posedge ref_in);
      repeat (settle) @(posedge ref_in);
      repeat (span) begin
        @(posedge ref_in);
        $fdisplay(handle, "%0.6e %0.4f %0.6f %0.6f", tone_hz, $realtime, tone_ns * 1.0e3,
                  (follow_ns(ratio) - file_ns) * 1.0e3);
      end
      tone_hz = 2.0 * tone_hz;
    end
    modulation_ps = 0.0;
    $fclose(handle);
    $display("result tones %0d", tones);
  endtask

  // Cold start, then one sample a reference edge of the edge's shift, the
  // DCO's time error and the detector's phase error
  task automatic case_noise();
    bit     settled;
    real    lock_us;
    integer handle;
    int     samples;

    if (!$value$plusargs("samples=%d", samples)) samples = 65536;
    open_windows("windows.txt");
    cold_start(ratio, start_phase, release_delay, limit, settled, lock_us);
    $display("result settled %0d", settled);
    if (settled) $display("result lock_time_us %0.4f", lock_us);
    cycles(256);

    // sampled whether or not the loop settled, so a loop that cannot hold
    // the noise shows it in its time error
    handle = $fopen("noise.txt", "w");
    $fdisplay(handle, "shift_ps follow_ps pd_error_ps");
    repeat (samples) begin
      @(posedge ref_in);
      #0.5;
      $fdisplay(handle, "%0.6f %0.6f %0.6f", shift_ns * 1.0e3, follow_ns(ratio) * 1.0e3,
                model.pd.phase_error_ps);
    end
    $fclose(handle);
    $fclose(window_file);
    $display("result samples %0d", samples);
  endtask

  task automatic open_shifts();
    string path;

    if ($value$plusargs("shifts=%s", path)) shifts.open(path);
  endtask

  // Warm start from given codes without a divider restart, as the loop
  // bench's transistor run does, straight from reset with no cold start, so
  // that the run needs only the parameters that the loop bench measures.
  // Until the first loop edge the codes are forced to the given band codes
  // and the held fine code, as the co-simulated logic presets them, and the
  // DCO is scaled so that the fine preset runs at error_lsb. The reference is
  // moved so that div lags it by step_ps at the first loop edge, which is
  // lag_0. Each lag is t_div - t_ref on the edges, without the detector's
  // offset, the sign of the loop bench.
  logic [3:0]  held_bias;
  logic [4:0]  held_medium;
  logic [63:0] held_cells;

  function automatic real lag_at(input real t);
    real phase;
    real since;

    phase = model.phase_base + model.freq_hz * 1.0e-9 * (t - model.phase_time);
    since = phase - model.edge_phase;
    since = since - model.ratio * $floor(since / model.ratio);
    if (since > model.ratio / 2.0) since = since - model.ratio;
    return -since * 1.0e12 / model.freq_hz;
  endfunction

  task automatic case_step();
    int     bias;
    int     medium_code;
    real    fine;
    int     held;
    real    error_lsb;
    real    step_ps;
    int     acquire;
    int     kp_sel;
    int     ki_sel;
    int     acquire_kp;
    int     acquire_ki;
    int     settle;
    int     count;
    int     whole;
    int     waited;
    real    lower;
    real    upper;
    real    preset_hz;
    real    target_hz;
    real    next_ref;

    if (!$value$plusargs("bias=%d", bias)) bias = 0;
    if (!$value$plusargs("medium=%d", medium_code)) medium_code = 0;
    if (!$value$plusargs("fine=%f", fine)) fine = 32.0;
    if (!$value$plusargs("held=%d", held)) held = int'($floor(fine + 0.5));
    if (!$value$plusargs("error_lsb=%f", error_lsb)) error_lsb = 0.0;
    if (!$value$plusargs("step_ps=%f", step_ps)) step_ps = 10.0;
    if (!$value$plusargs("acquire=%d", acquire)) acquire = 8;
    if (!$value$plusargs("kp_sel=%d", kp_sel)) kp_sel = 1;
    if (!$value$plusargs("ki_sel=%d", ki_sel)) ki_sel = 6;
    if (!$value$plusargs("acquire_kp=%d", acquire_kp)) acquire_kp = kp_sel;
    if (!$value$plusargs("acquire_ki=%d", acquire_ki)) acquire_ki = ki_sel;
    if (!$value$plusargs("settle=%d", settle)) settle = 1;
    if (!$value$plusargs("cycles=%d", count)) count = 60;

    // reset released with the ring running and the sequencer idle
    model.dco.set_start(0, 0.0);
    @(posedge model.ref_clk);
    #0.3 rst_n = 1'b1;
    cycles(2);
    if (ratio != 14) set_mode(ratio);

    // preset codes and gains as the warm start loads them
    whole = int'($floor(fine));
    write_reg(OVR_BAND, 16'((medium_code << 4) | bias));
    write_reg(OVR_FINE, 16'(whole));
    write_reg(OVR_FRAC, 16'(int'($floor((fine - whole) * 4096.0))));
    write_reg(OVR_TRIM, 16'd16);
    write_reg(GAIN, 16'(kp_sel | (ki_sel << 3) | (acquire_kp << 8) | (acquire_ki << 11)));
    write_reg(SETTLE, 16'(settle));

    // held codes and DCO scale until the first loop edge
    held_bias   = 4'(bias);
    held_medium = 5'(medium_code);
    held_cells  = (held >= 64) ? '1 : (64'(1) << held) - 64'(1);
    @(negedge model.ref_clk);
    force model.bias        = held_bias;
    force model.medium_code = held_medium;
    force model.trim        = 5'd16;
    force model.fine_en     = held_cells;
    #0.001;
    lower     = model.dco.frequency(bias, medium_code, whole, 16, vdd, temp);
    upper     = model.dco.frequency(bias, medium_code, whole + 1, 16, vdd, temp);
    preset_hz = lower + (upper - lower) * (fine - whole);
    target_hz = ratio * 1.0e9 / REF_PERIOD;
    model.dco.set_speed(model.dco.speed_scale * target_hz
                        * (1.0 + error_lsb * (lower - upper) / target_hz) / preset_hz);

    // The transistor run's divider was released long before the warm start
    // by a source, so a restart pulse is forced here where the logic has none.
    force model.div_restart = 1'b1;
    #0.001 force model.div_restart = 1'b0;
    #0.001 release model.div_restart;

    // warm start: request, up to the acquire step, then the first loop edge
    write_reg(WARM, 16'h8000 | 16'(acquire));
    waited = 0;
    do begin
      @(posedge model.ref_clk);
      #0.5;
      waited++;
    end while (int'(reg_rdata[7:4]) != STEP_ACQ && waited < 16);
    if (int'(reg_rdata[7:4]) != STEP_ACQ) begin
      $display("assert step warm start did not reach the acquire step");
      return;
    end
    next_ref  = REF_START + (ref_edges + 1) * REF_PERIOD + offset_ns;
    offset_ns = offset_ns + (lag_at(next_ref) - step_ps) * 1.0e-3;
    @(posedge model.ref_clk);
    $display("result lag_0 %0.4f", lag_at($realtime));
    #0.001;
    release model.bias;
    release model.medium_code;
    release model.trim;
    release model.fine_en;

    for (int k = 1; k < count; k++) begin
      @(posedge model.ref_clk);
      $display("result lag_%0d %0.4f", k, lag_at($realtime));
    end
  endtask

  initial begin
    if (!$value$plusargs("case=%s", which)) which = "none";
    if (!$value$plusargs("corner=%s", corner)) corner = "tt";
    if (!$value$plusargs("ratio=%d", ratio)) ratio = 14;
    if (!$value$plusargs("phase=%f", start_phase)) start_phase = 0.0;
    if (!$value$plusargs("release=%f", release_delay)) release_delay = 0.0;
    if (!$value$plusargs("noise_ps=%f", noise_ps)) noise_ps = 0.0;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("limit=%d", limit)) limit = 5000;

    open_shifts();
    #0.1 rst_n = 1'b0;
    model.params.load(corner);
    vdd  = model.params.vdd_nominal;
    temp = model.params.temp_nominal;
    model.pd.noise_ps      = noise_ps;
    model.pd.seed          = seed;
    model.qec.iq_error_deg = 2.3;
    cycles(2);

    if      (which == "cold")     case_cold();
    else if (which == "ripple")   case_ripple();
    else if (which == "transfer") case_transfer();
    else if (which == "step")     case_step();
    else if (which == "noise")    case_noise();
    else if (which == "held")     case_held();
    else $display("result unknown_case 1");

    $display("result assertions %0d", model.assertion_failures());
    $display("result done 1");
    $finish(0);
  end

endmodule
