// ==============================================================================
// dco_model.sv        Real-number ring DCO, phase integrated from frequency
// ==============================================================================
`timescale 1ns / 1fs

module dco_model (
  input  logic        check_enable,
  input  logic [3:0]  bias,
  input  logic [4:0]  medium_code,
  input  logic [63:0] fine_en,
  input  logic [4:0]  trim,
  input  real         vdd,
  input  real         temp,
  output real         freq_hz,
  output real         phase_base,
  output real         phase_time
);

  // ---------------------------------------------------------------------------
  // Case settings
  // ---------------------------------------------------------------------------
  // start_mode 0 runs, 1 stays latched, 2 stays latched until the bias code
  // changes after a count has read zero (a ring that starts on the retry).
  real speed_scale = 1.0;
  int  start_mode  = 0;
  bit  latched     = 1'b0;
  bit  armed       = 1'b0;
  int  failures    = 0;

  event retune;
  event bias_moved;

  initial begin
    phase_base = 0.0;
    phase_time = 0.0;
    freq_hz    = 0.0;
  end

  // ---------------------------------------------------------------------------
  // Frequency from codes
  // ---------------------------------------------------------------------------
  function automatic real frequency(input int bias_code, input int band_code,
                                    input int fine_code, input int trim_code,
                                    input real supply, input real temperature);
    return frequency_at(params.bias_freq_hz[bias_code], band_code, fine_code, trim_code,
                        supply, temperature);
  endfunction

  function automatic real frequency_at(input real bias_hz, input int band_code,
                                       input int fine_code, input int trim_code,
                                       input real supply, input real temperature);
    real load;

    load = 1.0 + fine_code * params.fine_cell_frac + (trim_code - 16) * params.trim_frac;
    for (int i = 0; i < 5; i++)
      if ((band_code >> i) & 1) load += params.medium_bit_frac[i];
    return bias_hz / load * speed_scale
           * (1.0 + params.supply_dc_per_v * (supply - params.vdd_nominal))
           * (1.0 + params.tempco_per_c * (temperature - params.temp_nominal));
  endfunction

  // ---------------------------------------------------------------------------
  // Bias settling
  // ---------------------------------------------------------------------------
  // The bias term moves from where it stood to the new code's level with the
  // time constant of the bias-step run, and the frequency is stepped along it
  // every SETTLE_STEPS-th of that time constant for 12 time constants. That
  // run holds the settle switches closed, as the band search does. The same
  // step with them open gave 0.247 ns against 0.244 ns closed at tt
  // (schematic), so one time constant serves both.
  localparam int SETTLE_STEPS = 8;

  real bias_start_hz = 0.0;
  real bias_end_hz   = 0.0;
  real bias_time     = 0.0;
  real bias_tau      = 0.0;
  bit  bias_known    = 1'b0;

  function automatic real bias_hz_at(input real t);
    if (bias_tau <= 0.0 || t - bias_time >= 12.0 * bias_tau) return bias_end_hz;
    return bias_end_hz + (bias_start_hz - bias_end_hz) * $exp(-(t - bias_time) / bias_tau);
  endfunction

  // A new parameter set voids the level the bias term stood at.
  always @(params.loaded) begin
    bias_known = 1'b0;
    -> retune;
  end

  // A bias step during the settling of the last one extends the loop.
  always @(bias_moved)
    while (bias_tau > 0.0 && $realtime - bias_time < 12.0 * bias_tau) begin
      #(bias_tau / SETTLE_STEPS);
      -> retune;
    end

  function automatic real phase_at(input real t);
    return phase_base + freq_hz * 1.0e-9 * (t - phase_time);
  endfunction

  task automatic set_speed(input real scale);
    speed_scale = scale;
    -> retune;
  endtask

  task automatic set_start(input int mode, input real phase);
    start_mode = mode;
    latched    = (mode != 0);
    armed      = 1'b0;
    phase_base = phase;
    -> retune;
  endtask

  // ---------------------------------------------------------------------------
  // Phase update on every change
  // ---------------------------------------------------------------------------
  logic [3:0] last_bias = 4'd0;

  always @(bias or medium_code or fine_en or trim or vdd or temp or retune or params.loaded) begin
    real now;
    int  cells;

    now        = $realtime;
    cells      = $countones(fine_en);
    phase_base = phase_at(now);
    phase_time = now;

    if (start_mode == 2 && latched && armed && !$isunknown(bias) && bias != last_bias)
      latched = 1'b0;

    if (!$isunknown(bias) && (!bias_known || bias != last_bias)) begin
      bias_start_hz = bias_known ? bias_hz_at(now) : params.bias_freq_hz[bias];
      bias_end_hz   = params.bias_freq_hz[bias];
      bias_time     = now;
      bias_tau      = bias_known ? params.bias_settle_ns : 0.0;
      bias_known    = 1'b1;
      -> bias_moved;
    end
    if (!$isunknown(bias)) last_bias = bias;

    if ($isunknown(bias) || $isunknown(medium_code) || $isunknown(fine_en) || $isunknown(trim)) begin
      if (check_enable) begin
        failures++;
        $display("assert dco unknown code at %0.3f ns", now);
      end
    end else begin
      if (check_enable && fine_en != (64'(1) << cells) - 64'(1)) begin
        failures++;
        $display("assert dco fine_en %h is not a thermometer code at %0.3f ns", fine_en, now);
      end
      freq_hz = latched ? 0.0 : frequency_at(bias_hz_at(now), medium_code, cells, trim, vdd, temp);
    end
  end

endmodule
