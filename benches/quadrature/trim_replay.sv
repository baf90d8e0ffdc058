// ==============================================================================
// trim_replay.sv      Trim search replayed on measured decisions
// ==============================================================================
`timescale 1ns / 1ps

// decisions.txt holds one bit a line, the comparator's decision at chop low
// for trim codes 0 to 31, then at chop high, with x for a code not measured.
// Each vote reads the settled decision, since the bench holds every code
// until it settles.

module trim_replay;

  localparam int LIMIT = 4000;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       enable = 1'b0;
  logic       start = 1'b0;
  logic       qec = 1'b0;
  logic [4:0] trim;
  logic       chop;
  logic       done;
  logic       decisions [0:63];
  logic       read_bit;
  logic [5:0] shown = '1;
  logic       listed = 1'b0;
  int         cycles = 0;

  always #2 clk = ~clk;

  qec_trim search (
    .clk        (clk),
    .rst_n      (rst_n),
    .enable     (enable),
    .start      (start),
    .load       (1'b0),
    .load_value (5'd16),
    .qec        (qec),
    .trim       (trim),
    .chop       (chop),
    .done       (done)
  );

  // falling-edge capture, as in rhoquad_ctrl
  always @(negedge clk) qec <= decisions[{chop, trim}];

  // ---------------------------------------------------------------------------
  // Visits, one line for each code and chop state the search holds
  // ---------------------------------------------------------------------------
  // Icarus misreads $isunknown on a concatenated index, so the bit is copied
  // and compared first.
  always @(posedge clk) begin
    cycles <= cycles + 1;
    if (cycles > LIMIT) begin
      $display("replay_error = 1");
      $display("trim search did not finish in %0d cycles", LIMIT);
      $finish;
    end
    if (enable && !start && !done && (!listed || {chop, trim} != shown)) begin
      listed = 1'b1;
      shown = {chop, trim};
      read_bit = decisions[{chop, trim}];
      $display("visit %0d %0d", chop, trim);
      if (read_bit !== 1'b0 && read_bit !== 1'b1) begin
        $display("missing_code = %0d", trim);
        $finish;
      end
    end
  end

  initial begin
    $readmemb("decisions.txt", decisions);

    repeat (3) @(posedge clk);
    rst_n <= 1'b1;
    @(posedge clk);
    enable <= 1'b1;
    start  <= 1'b1;
    @(posedge clk);
    start  <= 1'b0;

    @(posedge done);
    #0.1;
    $display("trim_code = %0d", trim);
    $finish;
  end

endmodule
