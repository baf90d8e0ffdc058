// ==============================================================================
// edge_counter_model.sv  12-bit counter of div2 edges
// ==============================================================================
`timescale 1ns / 1fs

module edge_counter_model (
  input  logic        check_enable,
  input  logic        ref_clk,
  input  logic        count_enable,
  input  logic        count_clear,
  input  logic        running,
  input  real         div2_base,
  input  real         div2_phase,
  input  real         freq_hz,
  input  real         phase_base,
  input  real         phase_time,
  output logic [11:0] count
);

  int  failures = 0;
  int  windows  = 0;
  int  zeros    = 0;
  real held     = 0.0;
  real start    = 0.0;
  real last     = 0.0;
  bit  counting = 1'b0;

  initial count = 12'd0;

  function automatic real div2_edges(input real t);
    real phase;

    phase = phase_base + freq_hz * 1.0e-9 * (t - phase_time);
    if (!running || phase < div2_phase) return div2_base;
    return div2_base + $floor((phase - div2_phase) / 2.0) + 1.0;
  endfunction

  function automatic logic [11:0] wrap(input real edges);
    return 12'(longint'(edges) % 4096);
  endfunction

  // ---------------------------------------------------------------------------
  // Enable and clear
  // ---------------------------------------------------------------------------
  always @(posedge count_enable) begin
    start    = div2_edges($realtime);
    counting = (count_enable === 1'b1);
  end

  always @(negedge count_enable) begin
    if (counting && count_enable === 1'b0) begin
      counting = 1'b0;
      held += div2_edges($realtime) - start;
      last  = held;
      windows++;
      if (held == 0.0) zeros++;
      if (check_enable && held >= 4096.0) begin
        failures++;
        $display("assert counter %0.0f edges overflow 12 bits at %0.3f ns", held, $realtime);
      end
      count = wrap(held);
    end
  end

  always @(posedge count_clear) begin
    held  = 0.0;
    start = div2_edges($realtime);
    count = 12'd0;
  end

  // Live value while counting, as the ripple counter shows it
  always @(negedge ref_clk)
    if (count_enable === 1'b1 && count_clear !== 1'b1)
      count = wrap(held + div2_edges($realtime) - start);

endmodule
