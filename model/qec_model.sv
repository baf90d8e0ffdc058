// ==============================================================================
// qec_model.sv        Chopped XOR quadrature detector with trim
// ==============================================================================
`timescale 1ns / 1fs

module qec_model (
  input  logic       check_enable,
  input  logic       ref_clk,
  input  logic [4:0] trim,
  input  logic       chop,
  output logic       qec_out
);

  // ---------------------------------------------------------------------------
  // Case settings
  // ---------------------------------------------------------------------------
  // iq_error_deg is the untrimmed lag of Q behind I beyond 90 degrees, and
  // offset_deg an offset referred to it, which chop does not turn over. Both
  // add to the detector's own offset and skew in the parameter set.
  real iq_error_deg = 0.0;
  real offset_deg   = 0.0;
  real valid_ns     = 1.0;

  int  failures     = 0;
  real error_deg    = 0.0;
  real average_1    = 0.0;
  real average_2    = 0.0;
  real input_deg    = 0.0;
  real updated      = 0.0;

  initial qec_out = 1'b0;

  // The RC ladder is taken as two equal poles, solved exactly over each span
  // of constant input.
  task automatic settle(input real now);
    real span;
    real decay;

    span  = now - updated;
    decay = $exp(-span / params.qec_tau_ns);
    average_2 = input_deg + ((average_2 - input_deg)
                             + (average_1 - input_deg) * span / params.qec_tau_ns) * decay;
    average_1 = input_deg + (average_1 - input_deg) * decay;
    updated   = now;
  endtask

  // ---------------------------------------------------------------------------
  // XOR averages follow trim and chop
  // ---------------------------------------------------------------------------
  task automatic follow();
    error_deg = iq_error_deg - (int'(trim) - 16) * params.qec_deg_per_lsb;
    input_deg = chop ? -(error_deg + params.qec_skew_deg) : error_deg + params.qec_skew_deg;
  endtask

  always @(trim or chop or params.loaded) begin
    settle($realtime);
    if (!($isunknown(trim) || $isunknown(chop))) begin
      follow();
      if (check_enable && (error_deg <= -45.0 || error_deg >= 45.0)) begin
        failures++;
        $display("assert qec Q lags I by %0.2f degrees at %0.3f ns", 90.0 + error_deg, $realtime);
      end
    end else if (check_enable) begin
      failures++;
      $display("assert qec unknown trim or chop at %0.3f ns", $realtime);
    end
  end

  // ---------------------------------------------------------------------------
  // Clocked comparator
  // ---------------------------------------------------------------------------
  always @(posedge ref_clk) begin
    settle($realtime);
    if (!($isunknown(trim) || $isunknown(chop))) follow();
    qec_out <= #(valid_ns) (average_2 + offset_deg + params.qec_offset_deg > 0.0);
  end

endmodule
