// ==============================================================================
// bbpd_model.sv       Bang-bang detector with offset and timing noise
// ==============================================================================
`timescale 1ns / 1fs

module bbpd_model (
  input  logic ref_clk,
  input  logic running,
  input  real  edge_phase,
  input  int   ratio,
  input  int   high_cycles,
  input  real  freq_hz,
  input  real  phase_base,
  input  real  phase_time,
  output logic pd_early
);

  // ---------------------------------------------------------------------------
  // Case settings
  // ---------------------------------------------------------------------------
  // alternate replaces the decision by early, late, early ... for benches of
  // the filter alone, and early_run forces that many early decisions.
  real noise_ps  = 0.0;
  int  seed      = 1;
  bit  alternate = 1'b0;
  int  early_run = 0;
  real valid_ns  = 1.0;

  real phase_error_ps = 0.0;
  real div_edges      = 0.0;
  bit  toggle         = 1'b0;

  initial pd_early = 1'b0;

  function automatic real phase_at(input real t);
    return phase_base + freq_hz * 1.0e-9 * (t - phase_time);
  endfunction

  // ---------------------------------------------------------------------------
  // Decision at each reference edge
  // ---------------------------------------------------------------------------
  // The latch samples div at the reference edge moved by the detector's own
  // offset and noise. div high there means its rising edge came first.
  always @(posedge ref_clk) begin
    real jitter_ps;
    real phase;
    real since;
    real period_ns;
    logic early;

    jitter_ps = params.bbpd_offset_ps;
    if (noise_ps > 0.0) jitter_ps += noise_ps * $dist_normal(seed, 0, 1000) / 1000.0;
    phase = phase_at($realtime + jitter_ps * 1.0e-3);

    early = 1'b0;
    phase_error_ps = 0.0;
    if (running && phase >= edge_phase && freq_hz > 0.0) begin
      since     = phase - edge_phase;
      div_edges = $floor(since / ratio) + 1.0;
      since     = since - ratio * $floor(since / ratio);
      period_ns = 1.0 / (freq_hz * 1.0e-9);
      early     = (since < high_cycles);
      phase_error_ps = (since < ratio / 2.0) ? since * period_ns * 1.0e3
                                             : -(ratio - since) * period_ns * 1.0e3;
    end else begin
      div_edges = 0.0;
    end

    if (alternate) begin
      toggle = !toggle;
      early  = toggle;
    end
    if (early_run > 0) begin
      early_run--;
      early = 1'b1;
    end
    pd_early <= #(valid_ns) early;
  end

endmodule
