// ==============================================================================
// div_model.sv        div2 and div678 with restart latency
// ==============================================================================
`timescale 1ns / 1fs

module div_model (
  input  logic       check_enable,
  input  logic       ref_clk,
  input  logic [1:0] div_sel,
  input  logic       div_restart,
  input  real        freq_hz,
  input  real        phase_base,
  input  real        phase_time,
  output logic       running,
  output real        edge_phase,
  output int         ratio,
  output int         high_cycles,
  output real        div2_base,
  output real        div2_phase
);

  int  failures      = 0;
  int  restarts      = 0;
  int  epoch         = 0;
  real alignment_ns  = 0.0;
  real last_ref_rise = -1.0;
  real ref_period    = 4.0;

  initial begin
    running     = 1'b0;
    edge_phase  = 0.0;
    ratio       = 14;
    high_cycles = 6;
    div2_base   = 0.0;
    div2_phase  = 0.0;
  end

  function automatic real phase_at(input real t);
    return phase_base + freq_hz * 1.0e-9 * (t - phase_time);
  endfunction

  function automatic int select_index(input logic [1:0] select);
    return (select == 2'b00) ? 0 : (select == 2'b01) ? 1 : 2;
  endfunction

  function automatic real div2_edges(input real phase);
    if (!running || phase < div2_phase) return div2_base;
    return div2_base + $floor((phase - div2_phase) / 2.0) + 1.0;
  endfunction

  // ---------------------------------------------------------------------------
  // Reference edge times for the alignment figure
  // ---------------------------------------------------------------------------
  always @(posedge ref_clk) begin
    if (last_ref_rise >= 0.0) ref_period = $realtime - last_ref_rise;
    last_ref_rise = $realtime;
  end

  // ---------------------------------------------------------------------------
  // Restart hold and release
  // ---------------------------------------------------------------------------
  always @(posedge div_restart) begin
    div2_base = div2_edges(phase_at($realtime));
    running   = 1'b0;
  end

  always @(negedge div_restart) begin
    real now;
    real phase;
    real latency_cycles;
    real first_edge;
    real offset;
    int  index;

    // The latency was measured with the ring at the ratio's own target
    // (N times 250 MHz), so it is carried as DCO cycles and scales with the
    // ring's actual rate.
    now            = $realtime;
    phase          = phase_at(now);
    index          = select_index(div_sel);
    ratio          = 12 + 2 * index;
    high_cycles    = params.div_high_cycles[index];
    latency_cycles = params.restart_latency_ns[index] * ratio * 0.25;
    edge_phase     = phase + latency_cycles;
    div2_phase     = phase + 1.0;
    running        = 1'b1;
    restarts++;
    epoch++;

    // Signed distance of the first div edge from the nearest ref_clk rise
    if (freq_hz > 0.0 && last_ref_rise >= 0.0) begin
      first_edge   = now + latency_cycles / (freq_hz * 1.0e-9);
      offset       = first_edge - last_ref_rise;
      offset       = offset - ref_period * $floor(offset / ref_period + 0.5);
      alignment_ns = offset;
    end
  end

  // ---------------------------------------------------------------------------
  // Ratio change while running
  // ---------------------------------------------------------------------------
  // The edge due next keeps the old ratio and the new one counts from it,
  // as div678 takes the new mode when its state returns to the start.
  always @(div_sel) begin
    real phase;
    real periods;

    if (check_enable && ($isunknown(div_sel) || div_sel == 2'b11)) begin
      failures++;
      $display("assert div div_sel %b out of range at %0.3f ns", div_sel, $realtime);
    end
    if (running && !$isunknown(div_sel)) begin
      phase = phase_at($realtime);
      if (phase > edge_phase) begin
        periods    = $floor((phase - edge_phase) / ratio) + 1.0;
        edge_phase = edge_phase + periods * ratio;
      end
      if (ratio != 12 + 2 * select_index(div_sel)) epoch++;
      ratio       = 12 + 2 * select_index(div_sel);
      high_cycles = params.div_high_cycles[select_index(div_sel)];
    end
  end

endmodule
