`timescale 1ns/1ps
// Current comparator: regenerative decision on the latch edge, held by the SR latch.
module didsar_comparator #(
  parameter int SEED = 202
) (
  input  logic lat,
  input  real  residue_ua,
  input  real  offset_ua,
  input  real  noise_ua,      // rms, referred to the residue, an estimate from .noise
  input  real  delay_ns,      // latch edge to cmp at 0.5 uA
  input  real  tau_ns,        // regeneration time constant
  input  logic noise_on,
  output logic cmp
);

  localparam real REFERENCE_UA = 0.5;

  integer seed = SEED;
  real    input_ua;
  real    decision_ns;
  logic   decision;

  initial cmp = 1'b0;

  // DECISION
  // A large input would give a delay below zero, so the delay stops at the latch edge. A latch
  // edge with no input at all never resolves, so cmp keeps its value.
  always @(posedge lat) begin : regenerate
    input_ua = residue_ua + offset_ua;
    if (noise_on) input_ua += noise_ua * $dist_normal(seed, 0, 1000000) / 1.0e6;
    decision = input_ua > 0.0;
    if (input_ua != 0.0) begin
      decision_ns = delay_ns + tau_ns * $ln(REFERENCE_UA / (input_ua > 0.0 ? input_ua : -input_ua));
      if (decision_ns < 0.0) decision_ns = 0.0;
      #(decision_ns) cmp = decision;
    end
  end

  // RESET PHASE
  // The latch edge falls with the next rising clock edge, which is where the sequencer reads
  // cmp. A decision still regenerating then is lost and the SR latch keeps the previous cmp.
  always @(negedge lat) disable regenerate;

endmodule
