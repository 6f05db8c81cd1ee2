`timescale 1ns/1ps
// Summing nodes: the residue left for the comparator, settling after each DAC step.
module didsar_sumnode (
  input  real vic_ua,
  input  real dac_ua,
  input  real settle_left,   // share of a DAC step still to come at the latch edge, below zero past it
  input  real settle_ns,     // DAC step to latch edge
  output real residue_ua
);

  localparam real UPDATE_NS  = 0.1;
  localparam real SETTLED_UA = 1.0e-6;

  real     node_dac_ua = 0.0;   // DAC current that the nodes have taken up
  real     start_ua = 0.0;
  real     target_ua = 0.0;
  real     error_ua;
  realtime step_at = 0.0;
  logic    settling = 1'b0;

  // An envelope that decays from the step to settle_left of it at the latch edge, with the sign
  // of settle_left, so that the latch sees what the bench saw and older steps have died away.
  function automatic real error_at(realtime at);
    real magnitude = settle_left < 0.0 ? -settle_left : settle_left;
    real sign = settle_left < 0.0 ? -1.0 : 1.0;
    if (magnitude == 0.0) return 0.0;
    return sign * (start_ua - target_ua) * $exp(-(at - step_at) / settle_ns * $ln(1.0 / magnitude));
  endfunction

  // STEP
  // A step can come before the last one has settled, so it starts from the exact node value.
  always @(dac_ua) begin
    start_ua    = settling ? target_ua + error_at($realtime) : target_ua;
    target_ua   = dac_ua;
    step_at     = $realtime;
    node_dac_ua = start_ua;
    settling    = 1'b1;
  end

  // SETTLING
  // Updates fall half an update off the clock grid and carry the value of the middle of the
  // interval that follows, so a latch edge between two updates sees the node within a quarter
  // update on either side.
  initial begin
    #(UPDATE_NS / 2);
    forever begin
      if (settling) begin
        error_ua = error_at($realtime + UPDATE_NS / 2);
        node_dac_ua = target_ua + error_ua;
        if (error_ua < SETTLED_UA && error_ua > -SETTLED_UA) begin
          node_dac_ua = target_ua;
          settling = 1'b0;
        end
      end
      #(UPDATE_NS);
    end
  end

  always @* residue_ua = vic_ua - node_dac_ua;

endmodule
