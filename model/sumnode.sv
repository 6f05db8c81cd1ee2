`timescale 1ns/1ps
// Summing nodes: the residue left for the comparator.
module didsar_sumnode (
  input  real vic_ua,
  input  real dac_ua,
  output real residue_ua
);

  always @* residue_ua = vic_ua - dac_ua;

endmodule
