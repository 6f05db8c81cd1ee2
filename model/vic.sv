`timescale 1ns/1ps
// V-I converter: differential current from the held voltage.
module didsar_vic (
  input  real vheld,            // V
  input  real offset_ua,
  input  real gm_ua_per_v,
  input  real cubic_ua_per_v3,
  output real current_ua
);

  always @* current_ua = offset_ua + gm_ua_per_v * vheld + cubic_ua_per_v3 * vheld * vheld * vheld;

endmodule
