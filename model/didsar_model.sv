`timescale 1ns/1ps
// Real-number model of the didsar macro around the sequencer RTL.
module didsar_model (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,
  input  logic       start,
  input  real        vin,     // differential source voltage (V), 1 kohm a side
  output logic [7:0] code,
  output logic       valid,
  output logic       ready
);

  // PARAMETERS
  real  corner_temp_c, sah_tau_ns, sah_gain, sah_offset_mv, sah_cap_pf;
  real  vic_offset_ua, vic_gm_ua_per_v, vic_cubic_ua_per_v3;
  real  dac_base_ua, dac_weight0_ua, dac_weight1_ua, dac_weight2_ua, dac_weight3_ua;
  real  dac_weight4_ua, dac_weight5_ua, dac_weight6_ua, dac_weight7_ua;
  real  cmp_offset_ua, cmp_noise_ua, cmp_delay_ns, cmp_tau_ns, settle_left, lat_delay_ns;
  logic noise_on;

  didsar_params params (
    .corner_temp_c, .sah_tau_ns, .sah_gain, .sah_offset_mv, .sah_cap_pf,
    .vic_offset_ua, .vic_gm_ua_per_v, .vic_cubic_ua_per_v3,
    .dac_base_ua, .dac_weight0_ua, .dac_weight1_ua, .dac_weight2_ua, .dac_weight3_ua,
    .dac_weight4_ua, .dac_weight5_ua, .dac_weight6_ua, .dac_weight7_ua,
    .cmp_offset_ua, .cmp_noise_ua, .cmp_delay_ns, .cmp_tau_ns, .settle_left, .lat_delay_ns, .noise_on
  );

  // SEQUENCER
  // The routed sequencer drives b, trk_req and cmp_en up to the flow's 2.0 ns output
  // constraint after the clock edge, and the transistor benches model it at that delay.
  localparam real LOGIC_DELAY_NS = 2.0;
  localparam real PERIOD_NS = 25.0;        // 40 MHz

  logic       cmp;
  logic       trk_req, trk_req_logic;
  logic       cmp_en, cmp_en_logic;
  logic       boost;     // bias settling is not modelled
  logic [7:0] b, b_logic;

  seq sequencer (
    .clk, .rst_n, .pd, .start, .cmp, .trk_req(trk_req_logic), .cmp_en(cmp_en_logic), .boost,
    .b(b_logic), .code, .valid, .ready
  );

  always @(trk_req_logic) trk_req <= #(LOGIC_DELAY_NS) trk_req_logic;
  always @(cmp_en_logic)  cmp_en  <= #(LOGIC_DELAY_NS) cmp_en_logic;
  always @(b_logic)       b       <= #(LOGIC_DELAY_NS) b_logic;

  // ANALOG BLOCKS
  logic trk;
  logic lat;
  real  vheld;
  real  vic_ua;
  real  dac_ua;
  real  residue_ua;

  didsar_clkgen clkgen (.clk, .pd, .trk_req, .cmp_en, .lat_delay_ns, .trk, .lat);

  didsar_sampler sampler (
    .trk, .vin, .tau_ns(sah_tau_ns), .gain(sah_gain), .offset_mv(sah_offset_mv),
    .cap_pf(sah_cap_pf), .temp_c(corner_temp_c), .noise_on, .vheld
  );

  didsar_vic vic (
    .vheld, .offset_ua(vic_offset_ua), .gm_ua_per_v(vic_gm_ua_per_v),
    .cubic_ua_per_v3(vic_cubic_ua_per_v3), .current_ua(vic_ua)
  );

  didsar_dac dac (
    .b, .base_ua(dac_base_ua),
    .weight0_ua(dac_weight0_ua), .weight1_ua(dac_weight1_ua), .weight2_ua(dac_weight2_ua),
    .weight3_ua(dac_weight3_ua), .weight4_ua(dac_weight4_ua), .weight5_ua(dac_weight5_ua),
    .weight6_ua(dac_weight6_ua), .weight7_ua(dac_weight7_ua), .current_ua(dac_ua)
  );

  // The DAC steps LOGIC_DELAY_NS after the rising edge, and the latch fires lat_delay_ns after
  // the falling edge.
  real settle_ns;
  always @* settle_ns = PERIOD_NS / 2.0 + lat_delay_ns - LOGIC_DELAY_NS;

  didsar_sumnode sumnode (.vic_ua, .dac_ua, .settle_left, .settle_ns, .residue_ua);

  didsar_comparator comparator (
    .lat, .residue_ua, .offset_ua(cmp_offset_ua), .noise_ua(cmp_noise_ua),
    .delay_ns(cmp_delay_ns), .tau_ns(cmp_tau_ns), .noise_on, .cmp
  );

endmodule
