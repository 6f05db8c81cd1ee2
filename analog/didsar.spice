* The deck defines the d_cosim model seq_cosim, because only a deck may name the project root.

.subckt didsar inp inn clk rst_n pd start iref code7 code6 code5 code4 code3 code2 code1 code0
+ valid ready vdd vss
xcore inp inn clk pd iref boost trk_req cmp_en b7 b6 b5 b4 b3 b2 b1 b0 cmp vdd vss didsar_core

* SEQUENCER
* Bridges carry the sequencer's levels into the transistor buffers of dac, clkgen and bias.
aseqin [clk rst_n pd start cmp] [d_clk d_rst_n d_pd d_start d_cmp] seq_in
aseq [d_clk d_rst_n d_pd d_start d_cmp]
+ [d_trk_req d_cmp_en d_boost d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0
+ d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid d_ready] seq_cosim
aseqout [d_trk_req d_cmp_en d_boost d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0
+ d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid d_ready]
+ [trk_req cmp_en boost b7 b6 b5 b4 b3 b2 b1 b0 code7 code6 code5 code4 code3 code2 code1 code0
+ valid ready] seq_out
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1n t_fall=0.1n
.ends didsar
