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
  real  cmp_offset_ua, cmp_noise_ua, cmp_delay_ns, cmp_tau_ns;
  logic noise_on;

  didsar_params params (
    .corner_temp_c, .sah_tau_ns, .sah_gain, .sah_offset_mv, .sah_cap_pf,
    .vic_offset_ua, .vic_gm_ua_per_v, .vic_cubic_ua_per_v3,
    .dac_base_ua, .dac_weight0_ua, .dac_weight1_ua, .dac_weight2_ua, .dac_weight3_ua,
    .dac_weight4_ua, .dac_weight5_ua, .dac_weight6_ua, .dac_weight7_ua,
    .cmp_offset_ua, .cmp_noise_ua, .cmp_delay_ns, .cmp_tau_ns, .noise_on
  );

  // SEQUENCER
  logic       cmp;
  logic       trk_req;
  logic       cmp_en;
  logic       boost;     // bias settling is not modelled
  logic [7:0] b;

  seq sequencer (
    .clk, .rst_n, .pd, .start, .cmp, .trk_req, .cmp_en, .boost, .b, .code, .valid, .ready
  );

  // ANALOG BLOCKS
  logic trk;
  logic lat;
  real  vheld;
  real  vic_ua;
  real  dac_ua;
  real  residue_ua;

  didsar_clkgen clkgen (.clk, .pd, .trk_req, .cmp_en, .trk, .lat);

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

  didsar_sumnode sumnode (.vic_ua, .dac_ua, .residue_ua);

  didsar_comparator comparator (
    .lat, .residue_ua, .offset_ua(cmp_offset_ua), .noise_ua(cmp_noise_ua),
    .delay_ns(cmp_delay_ns), .tau_ns(cmp_tau_ns), .noise_on, .cmp
  );

endmodule
