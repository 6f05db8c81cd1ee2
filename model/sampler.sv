`timescale 1ns/1ps
// Sampler: tracks the source through its time constant and holds on the sampling edge.
module didsar_sampler #(
  parameter int SEED = 101
) (
  input  logic trk,
  input  real  vin,         // differential source voltage (V)
  input  real  tau_ns,
  input  real  gain,
  input  real  offset_mv,
  input  real  cap_pf,
  input  real  temp_c,
  input  logic noise_on,
  output real  vheld        // held differential (V)
);

  localparam real BOLTZMANN = 1.380649e-23;

  integer  seed = SEED;
  logic    tracking = 1'b0;
  real     tracked = 0.0;   // differential voltage on the capacitors
  real     source = 0.0;
  realtime last = 0.0;
  real     noise;

  initial vheld = 0.0;

  // The source is taken as constant between its updates, which is exact for dc levels and a
  // pure delay of half an update step for a sine stepped in time with the clock.
  task automatic settle();
    if (tracking) tracked = source + (tracked - source) * $exp(-($realtime - last) / tau_ns);
    last = $realtime;
  endtask

  always @(vin) begin
    settle();
    source = vin;
  end

  // TRACK
  // Tracking starts from what the capacitors hold.
  always @(posedge trk) begin
    tracked  = vheld;
    last     = $realtime;
    tracking = 1'b1;
  end

  // SAMPLE
  // kT/C of both capacitors adds in the differential held voltage.
  always @(negedge trk) begin
    settle();
    tracking = 1'b0;
    noise = 0.0;
    if (noise_on)
      noise = $sqrt(2.0 * BOLTZMANN * (temp_c + 273.15) / (cap_pf * 1.0e-12))
            * $dist_normal(seed, 0, 1000000) / 1.0e6;
    vheld = gain * tracked + offset_mv * 1.0e-3 + noise;
  end

endmodule
