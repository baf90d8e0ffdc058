// ==============================================================================
// model_params.sv     Corner parameter sets of the block models
// ==============================================================================
`timescale 1ns / 1fs

module model_params;

  string corner_name;
  real   vdd_nominal;
  real   temp_nominal;
  real   rfac;
  real   cfac;

  real   bias_freq_hz [0:15];
  real   medium_bit_frac [0:4];
  real   fine_cell_frac;
  real   trim_frac;
  real   supply_dc_per_v;
  real   supply_100mhz_per_v;
  real   tempco_per_c;
  real   bias_settle_ns;

  real   restart_latency_ns [0:2];
  int    div_high_cycles [0:2];

  real   bbpd_offset_ps;
  real   qec_deg_per_lsb;
  real   qec_mv_per_deg;
  real   qec_offset_deg;
  real   qec_skew_deg;
  real   qec_tau_ns;

  // The corner sets do not carry the bias settling, so they take the slowest
  // time constant of the model bench's bias-step run over the five corners
  // (0.381 ns at ss, 0.169 to 0.244 ns elsewhere, schematic). A fitted set
  // carries its own.
  localparam real BIAS_SETTLE_NS = 0.381;

  // Only the model bench's fitted set carries the quadrature detector's own
  // figures. Elsewhere the detector is ideal and each test sets its errors.
  localparam real QEC_MV_PER_DEG = 7.78;

  // Set by load; blocks wait on it before their first evaluation.
  event  loaded;

  // The model bench compiles with FITTED_PARAMS and finds fitted_params.svh,
  // written by its own block runs, in its run folder.
  task automatic load(input string corner);
    bias_settle_ns = BIAS_SETTLE_NS;
    qec_mv_per_deg = QEC_MV_PER_DEG;
    qec_offset_deg = 0.0;
    qec_skew_deg   = 0.0;
`ifdef FITTED_PARAMS
`include "fitted_params.svh"
    if (corner != corner_name) begin
      $display("assert params fitted at %s, asked for %s", corner_name, corner);
      $finish(1);
    end
`else
    // String case items compare wrongly in Icarus, so the corner is picked by if.
    if (corner == "tt") begin
`include "params/tt.svh"
    end else if (corner == "ss") begin
`include "params/ss.svh"
    end else if (corner == "ss_cold") begin
`include "params/ss_cold.svh"
    end else if (corner == "ff") begin
`include "params/ff.svh"
    end else if (corner == "ff_hot") begin
`include "params/ff_hot.svh"
    end else begin
      $display("assert params unknown corner %s", corner);
      $finish(1);
    end
`endif
    -> loaded;
  endtask

endmodule
