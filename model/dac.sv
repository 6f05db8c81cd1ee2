`timescale 1ns/1ps
// Current-steering DAC: differential trial current from the sequencer's bits.
module didsar_dac (
  input  logic [7:0] b,
  input  real        base_ua,
  input  real        weight0_ua,
  input  real        weight1_ua,
  input  real        weight2_ua,
  input  real        weight3_ua,
  input  real        weight4_ua,
  input  real        weight5_ua,
  input  real        weight6_ua,
  input  real        weight7_ua,
  output real        current_ua
);

  always @*
    current_ua = base_ua
               + (b[0] ? weight0_ua : 0.0) + (b[1] ? weight1_ua : 0.0)
               + (b[2] ? weight2_ua : 0.0) + (b[3] ? weight3_ua : 0.0)
               + (b[4] ? weight4_ua : 0.0) + (b[5] ? weight5_ua : 0.0)
               + (b[6] ? weight6_ua : 0.0) + (b[7] ? weight7_ua : 0.0);

endmodule
