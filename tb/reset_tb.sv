// ==============================================================================
// reset_tb.sv         Reset test of rhoquad_ctrl in every step
// ==============================================================================
`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD       = 4.0;
  localparam int  STEP_LIMIT   = 6000;
  localparam int  AFTER        = 16;

  localparam int  STEP_IDLE    = 0;
  localparam int  STEP_BIAS    = 1;
  localparam int  STEP_BAND    = 2;
  localparam int  STEP_ACQUIRE = 3;
  localparam int  STEP_TRACK   = 4;
  localparam int  STEP_TRIM    = 5;
  localparam int  STEP_FAIL    = 6;

  // rst_n starts unknown, so its first assertion is a falling edge, as at
  // power-on.
  logic        ref_clk = 1'b0;
  logic        rst_n = 1'bx;
  logic        pd_early = 1'b0;
  logic [11:0] count = '0;
  logic        qec_out = 1'b0;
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
  logic        reg_write = 1'b0;
  logic [3:0]  reg_addr = 4'h8;
  logic [15:0] reg_wdata = '0;
  logic [15:0] reg_rdata;
  logic        lock;
  logic        loss_of_lock;
  logic        cal_fail;

  int unknowns = 0;
  int missed   = 0;
  bit dead     = 1'b0;

  rhoquad_ctrl dut (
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

  always #(PERIOD / 2) ref_clk = ~ref_clk;

  // ---------------------------------------------------------------------------
  // Oscillator, counter, detectors
  // ---------------------------------------------------------------------------
  // A cycle model just good enough to walk the sequencer through its steps.
  real frequency;
  real counted;
  real phase;
  int  ratio;

  always @(posedge ref_clk) begin
    ratio     = (div_sel == 2'd0) ? 12 : (div_sel == 2'd2) ? 16 : 14;
    frequency = dead ? 0.0 : 2.0e9 * (1.0 + 0.12 * bias) * (1.0 - 0.008 * medium_code)
                                   * (1.0 - 2.6e-4 * $countones(fine_en));
    #(0.05);
    if (count_clear === 1'b1) begin
      counted = 0.0;
    end else if (count_enable === 1'b1) begin
      counted += frequency * PERIOD * 1e-9 / 2.0;
    end
    count = 12'($rtoi(counted));

    if (div_restart !== 1'b0) phase = 0.05;
    else                      phase += frequency * PERIOD * 1e-9 / ratio - 1.0;
    if (phase > 0.5)  phase -= 1.0;
    if (phase < -0.5) phase += 1.0;
    pd_early = (phase > 0.0);
    qec_out  = (trim < 5'd12) ^ chop;
  end

  initial begin
    counted = 0.0;
    phase   = 0.0;
  end

  // ---------------------------------------------------------------------------
  // Unknown count
  // ---------------------------------------------------------------------------
  function automatic int unknown_bits(input logic [87:0] value);
    int n = 0;
    for (int i = 0; i < 88; i++) if (value[i] !== 1'b0 && value[i] !== 1'b1) n++;
    return n;
  endfunction

  function automatic int unknown_word(input logic [15:0] value);
    int n = 0;
    for (int i = 0; i < 16; i++) if (value[i] !== 1'b0 && value[i] !== 1'b1) n++;
    return n;
  endfunction

  // Every register address is read, so the whole read mux is covered.
  task automatic check(input string name);
    int n;
    logic [3:0] address;
    address = reg_addr;
    n = unknown_bits({bias, medium_code, fine_en, trim, chop, div_sel, div_restart,
                      count_enable, count_clear, bias_settle, lock, loss_of_lock, cal_fail});
    for (int a = 0; a < 16; a++) begin
      reg_addr = 4'(a);
      #(0.01);
      n += unknown_word(reg_rdata);
    end
    reg_addr = address;
    if (n > 0) $display("unknown output bits in %s: %0d", name, n);
    unknowns += n;
  endtask

  // ---------------------------------------------------------------------------
  // Helpers
  // ---------------------------------------------------------------------------
  task automatic wait_step(input int wanted, input string name, output bit reached);
    int cycles = 0;
    reg_addr = 4'h8;
    reached  = 1'b0;
    while (cycles < STEP_LIMIT && !reached) begin
      @(posedge ref_clk);
      #(1.0);
      reached = (reg_rdata[7:4] === 4'(wanted));
      cycles++;
    end
    if (!reached) begin
      $display("step %0d not reached for %s", wanted, name);
      missed++;
    end
  endtask

  task automatic wait_high(input int which, input string name);
    int   cycles = 0;
    logic value;
    do begin
      @(posedge ref_clk);
      #(1.0);
      case (which)
        0:       value = count_enable;
        1:       value = div_restart;
        default: value = chop;
      endcase
      cycles++;
    end while (cycles < STEP_LIMIT && value !== 1'b1);
    if (value !== 1'b1) begin
      $display("condition not reached for %s", name);
      missed++;
    end
  endtask

  // Reset is asserted and released away from the clock edges, as an
  // asynchronous pin would be. After release the sequencer must restart a
  // cold start and reach its bias step.
  task automatic reset_pulse(input string name, input real offset);
    #(offset);
    rst_n = 1'b0;
    #(0.5);
    check({name, " while asserted"});
    if (bias_settle !== 1'b1) begin
      $display("bias_settle not high in reset in %s", name);
      missed++;
    end
    reg_write = 1'b0;
    repeat (3) @(posedge ref_clk);
    #(1.3);
    check({name, " before release"});
    rst_n = 1'b1;
    repeat (AFTER) begin
      @(posedge ref_clk);
      #(1.0);
      check({name, " after release"});
    end
    reg_addr = 4'h8;
    #(0.01);
    if (reg_rdata[7:4] !== 4'(STEP_BIAS)) begin
      $display("no cold start after reset in %s", name);
      missed++;
    end
  endtask

  task automatic write(input logic [3:0] address, input logic [15:0] data);
    @(negedge ref_clk);
    reg_write = 1'b1;
    reg_addr  = address;
    reg_wdata = data;
    @(negedge ref_clk);
    reg_write = 1'b0;
    reg_addr  = 4'h8;
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------
  initial begin : cases
    bit reached;

    #(1.0);
    reset_pulse("power-on", 0.0);

    wait_step(STEP_BIAS, "bias", reached);
    reset_pulse("bias step", 0.7);

    wait_step(STEP_BAND, "band", reached);
    wait_high(0, "band count");
    reset_pulse("band count", 1.1);

    wait_step(STEP_ACQUIRE, "acquire", reached);
    wait_high(1, "divider restart");
    reset_pulse("divider restart", 0.3);

    wait_step(STEP_TRACK, "track", reached);
    reset_pulse("track", 2.9);

    wait_step(STEP_TRIM, "trim", reached);
    wait_high(2, "chop pass");
    reset_pulse("trim", 1.7);

    wait_step(STEP_BIAS, "hold", reached);
    write(4'h7, 16'h0002);
    wait_step(STEP_IDLE, "idle", reached);
    reset_pulse("idle", 0.9);

    @(negedge ref_clk);
    reg_write = 1'b1;
    reg_addr  = 4'h1;
    reg_wdata = 16'h00FF;
    reset_pulse("register write", 1.5);

    dead = 1'b1;
    wait_step(STEP_FAIL, "fail", reached);
    reset_pulse("fail", 3.3);

    $display("reset_unknowns = %0d", unknowns);
    $display("reset_missed = %0d", missed);
    if (unknowns != 0 || missed != 0) $fatal(1, "reset test failed");
    $finish;
  end

endmodule
