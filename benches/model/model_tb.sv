// ==============================================================================
// model_tb.sv         Cold start, ripple and transfer runs of the model
// ==============================================================================
`timescale 1ns / 1fs

module model_tb;

  localparam real REF_PERIOD = 4.0;
  localparam real REF_START  = 0.5;

  localparam logic [3:0] MODE   = 4'h0;
  localparam logic [3:0] STATUS = 4'h8;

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
  real shift_ns      = 0.0;
  longint ref_edges  = 0;

  initial begin
    real ideal;

    forever begin
      ideal    = REF_START + ref_edges * REF_PERIOD;
      shift_ns = modulation_ps * 1.0e-3 * $sin(2.0 * 3.14159265358979 * modulation_hz * ideal * 1.0e-9);
      #(ideal + shift_ns - $realtime);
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

  task automatic set_mode(input int ratio);
    @(negedge model.ref_clk);
    reg_write = 1'b1;
    reg_addr  = MODE;
    reg_wdata = 16'((ratio - 12) / 2);
    @(negedge model.ref_clk);
    reg_write = 1'b0;
    reg_addr  = STATUS;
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

  task automatic case_cold();
    bit  settled;
    real lock_us;

    cold_start(ratio, start_phase, release_delay, limit, settled, lock_us);
    if (!settled) $display("result settled 0");
    else begin
      $display("result settled 1");
      $display("result lock_time_us %0.4f", lock_us);
      $display("result alignment_ns %0.4f", model.div.alignment_ns);
    end
  endtask

  // Quiet lock, then 2 mV of 100 MHz on vdd with the DCO's 100 MHz
  // sensitivity. The ripple holds its mean, so the DC gain is replaced for
  // the whole span.
  task automatic case_ripple();
    bit     settled;
    real    lock_us;
    real    ripple_v;
    real    nominal;
    integer handle;
    int     samples;

    if (!$value$plusargs("ripple_v=%f", ripple_v)) ripple_v = 0.002;
    if (!$value$plusargs("samples=%d", samples)) samples = 8000;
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

  // Reference phase modulated at each tone in turn, noise at the detector
  task automatic case_transfer();
    bit     settled;
    real    lock_us;
    real    amplitude_ps;
    real    tone_hz;
    integer handle;
    int     tones;
    int     settle;
    int     span;

    if (!$value$plusargs("amplitude_ps=%f", amplitude_ps)) amplitude_ps = 0.5;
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
      modulation_ps = amplitude_ps;

      // two tone periods or 256 cycles to settle, 16 periods or 4096 cycles measured
      settle = $rtoi(2.0e9 / tone_hz / REF_PERIOD);
      if (settle < 256) settle = 256;
      span = $rtoi(16.0e9 / tone_hz / REF_PERIOD);
      if (span < 4096) span = 4096;
      @(posedge ref_in);
      repeat (settle) @(posedge ref_in);
      repeat (span) begin
        @(posedge ref_in);
        $fdisplay(handle, "%0.6e %0.4f %0.6f %0.6f", tone_hz, $realtime, shift_ns * 1.0e3,
                  follow_ns(ratio) * 1.0e3);
      end
      tone_hz = 2.0 * tone_hz;
    end
    modulation_ps = 0.0;
    $fclose(handle);
    $display("result tones %0d", tones);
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

    #0.1 rst_n = 1'b0;
    model.params.load(corner);
    vdd  = model.params.vdd_nominal;
    temp = model.params.temp_nominal;
    model.pd.noise_ps      = noise_ps;
    model.pd.seed          = seed;
    model.qec.iq_error_deg = 2.3;
    model.qec.offset_deg   = 0.8;
    cycles(2);

    if      (which == "cold")     case_cold();
    else if (which == "ripple")   case_ripple();
    else if (which == "transfer") case_transfer();
    else $display("result unknown_case 1");

    $display("result assertions %0d", model.assertion_failures());
    $display("result done 1");
    $finish(0);
  end

endmodule
