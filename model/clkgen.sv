`timescale 1ns/1ps
// Clock phases: track while requested, latch in the clock's low phase of a bit cycle.
module didsar_clkgen (
  input  logic clk,
  input  logic pd,
  input  logic trk_req,
  input  logic cmp_en,
  output logic trk,
  output logic lat
);

  assign trk = trk_req & ~pd;
  assign lat = cmp_en & ~clk & ~pd;

endmodule
