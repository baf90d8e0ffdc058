// ==============================================================================
// timing_tb.sv        Cold start and ratio switch trace of the model
// ==============================================================================
`timescale 1ns / 1fs

module timing_tb;

  localparam real REF_PERIOD = 4.0;
  localparam real REF_START  = 0.5;

  localparam logic [3:0] MODE   = 4'h0;
  localparam logic [3:0] STATUS = 4'h8;

  localparam int STEP_TRACK = 4;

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
  // Reference
  // ---------------------------------------------------------------------------
  initial begin
    #(REF_START);
    forever begin
      ref_in = 1'b1;
      #(REF_PERIOD / 2.0);
      ref_in = 1'b0;
      #(REF_PERIOD / 2.0);
    end
  end

  // ---------------------------------------------------------------------------
  // Trace, one row a reference cycle
  // ---------------------------------------------------------------------------
  // Sampled 1 ns after the ref_clk edge, once the logic's outputs and the
  // DCO's frequency have followed it, and stamped with the edge's own time.
  // Reset is released 1.5 ns after an edge with a row of its own, so that
  // the rows stay in time order.
  integer trace    = 0;
  longint rows     = 0;

  function automatic int ratio_of(input logic [1:0] mode);
    return (mode == 2'd0) ? 12 : (mode == 2'd2) ? 16 : 14;
  endfunction

  task automatic write_row(input real stamp_ns);
    real target_hz;

    if (trace == 0) return;
    target_hz = ratio_of(model.div_sel) * 1.0e9 / REF_PERIOD;
    $fdisplay(trace, "%0.3f,%0d,%0d,%0d,%0d,%0d,%0.4f,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0.6f,%0.4f",
              stamp_ns, rst_n, model.ctrl.step, model.bias_settle, model.bias, model.medium_code,
              model.ctrl.integrator / 4096.0, model.trim, model.chop, model.div_sel,
              model.div_restart, lock, loss_of_lock, cal_fail, model.freq_hz * 1.0e-9,
              (model.freq_hz / target_hz - 1.0) * 1.0e6);
    rows++;
  endtask

  always @(posedge model.ref_clk) begin
    real edge_ns;

    edge_ns = $realtime;
    #1.0 write_row(edge_ns);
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

  // Reported lock, which comes only in a track step after the trim step
  task automatic wait_lock(input int limit, output bit locked);
    locked = 1'b0;
    for (int n = 0; n < limit && !locked; n++) begin
      cycles(1);
      #1.0;
      if (lock === 1'b1 && model.ctrl.step == STEP_TRACK) locked = 1'b1;
    end
  endtask

  // ---------------------------------------------------------------------------
  // Cold start, ratio switch and relock
  // ---------------------------------------------------------------------------
  string corner;
  string path;
  int    start_ratio;
  int    switch_ratio;
  int    limit;
  int    dwell;
  int    tail;
  bit    locked;

  initial begin
    if (!$value$plusargs("corner=%s", corner)) corner = "tt";
    if (!$value$plusargs("trace=%s", path)) path = "trace.csv";
    if (!$value$plusargs("start=%d", start_ratio)) start_ratio = 14;
    if (!$value$plusargs("switch=%d", switch_ratio)) switch_ratio = 16;
    if (!$value$plusargs("limit=%d", limit)) limit = 5000;
    if (!$value$plusargs("dwell=%d", dwell)) dwell = 250;
    if (!$value$plusargs("tail=%d", tail)) tail = 250;

    trace = $fopen(path, "w");
    if (trace == 0) $fatal(1, "cannot open the trace %s", path);
    $fdisplay(trace, "time_ns,rst_n,step,bias_settle,bias,medium,fine,trim,chop,div_sel,",
              "div_restart,lock,loss_of_lock,cal_fail,freq_ghz,error_ppm");

    #0.1 rst_n = 1'b0;
    model.params.load(corner);
    vdd  = model.params.vdd_nominal;
    temp = model.params.temp_nominal;
    model.qec.iq_error_deg = 2.3;
    model.dco.set_start(0, 0.0);
    cycles(4);

    // release, then the start ratio once writes are taken
    #1.5 rst_n = 1'b1;
    write_row($realtime);
    if (start_ratio != 14) begin
      cycles(2);
      write_reg(MODE, 16'((start_ratio - 12) / 2));
    end

    wait_lock(limit, locked);
    $display("result start_locked %0d", locked);
    if (locked) begin
      cycles(dwell);
      write_reg(MODE, 16'((switch_ratio - 12) / 2));
      wait_lock(limit, locked);
      $display("result relocked %0d", locked);
      if (locked) cycles(tail);
    end

    $fclose(trace);
    trace = 0;
    $display("result rows %0d", rows);
    $display("result assertions %0d", model.assertion_failures());
    $display("result done 1");
    $finish(0);
  end

endmodule
