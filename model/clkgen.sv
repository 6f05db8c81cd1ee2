`timescale 1ns/1ps
// Clock phases: track while requested, latch in the clock's low phase of a bit cycle.
module didsar_clkgen (
  input  logic clk,
  input  logic pd,
  input  logic trk_req,
  input  logic cmp_en,
  input  real  lat_delay_ns,   // falling clock edge to the latch edge
  output logic trk,
  output logic lat
);

  // The latch edge waits for a delay after the falling edge and resets with the rising edge.
  logic clk_late = 1'b0;
  always @(clk) clk_late <= #(lat_delay_ns) ~clk;

  assign trk = trk_req & ~pd;
  assign lat = cmp_en & ~clk & clk_late & ~pd;

endmodule
