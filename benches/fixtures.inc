* didsar testbench fixtures

* SEQUENCER DELAY
* The routed logic's clock-to-output constraint, from the clock's mid-rail crossing to each
* output's. The bridges around d_cosim add 50 ps each (input bridge delay, half the output edge),
* so d_cosim takes the rest. Decks that drive the sequencer's levels from sources put each edge's
* middle logic_delay after the clock's.
.param logic_delay=2.0n
.param cosim_delay={logic_delay - 0.1n}

* IREF
* The SoC reference: 1.2 V across a 60 kohm res_high_po, mirrored into iref by a PMOS pair on
* its own supply, so the macro's supply current leaves it out.
.subckt iref_source iref vsup vss
vbandgap bg vss 1.2
xrref bg rr vss sky130_fd_pr__res_high_po w=1.41 l=258.9
vsense rr vss 0
fmirror m1 vss vsense 1
xm1 m1 m1 vsup vsup sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 iref m1 vsup vsup sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends iref_source

* ANALOG FRONT WITH CURRENT PROBES
* The blocks of didsar_core that meet at the summing nodes, with 0 V probes in the
* common-mode/DAC and VIC branches of each node. The sink current of each side is the
* difference of its two probes. vsumac, 0 V at DC, lets an ac run drive the comparator's
* reference input, which closes the shunt loops from outside.
.subckt front inp inn clk pd iref boost trk_req cmp_en b7 b6 b5 b4 b3 b2 b1 b0 cmp sump sumn
+ vdd vss
xbias iref pd boost vbp vbpc vbn vbcmp vsum vdd vss bias
xclkgen clk pd trk_req cmp_en trk trkb bp bpb lat vdd vss clkgen
xsah inp inn hp hn trk trkb bp bpb vdd vss sah
xvic hp hn vicp vicn vbn vdd vss vic
xdac b7 b6 b5 b4 b3 b2 b1 b0 c7 c6 c5 c4 c3 c2 c1 c0 st7 st6 st5 st4 st3 st2 st1 st0
+ sb7 sb6 sb5 sb4 sb3 sb2 sb1 sb0 vbp vbpc vdd vss dac
xsumnode srcp srcn c7 c6 c5 c4 c3 c2 c1 c0 st7 st6 st5 st4 st3 st2 st1 st0
+ sb7 sb6 sb5 sb4 sb3 sb2 sb1 sb0 vbp vbpc vdd vss sumnode
xcomparator sump sumn vsumc lat cmp vbcmp vdd vss comparator
vsumac vsumc vsum dc 0 ac 1
vsrcp srcp sump 0
vsrcn srcn sumn 0
vvicp sump vicp 0
vvicn sumn vicn 0
cwhp hp vss 10f
cwhn hn vss 10f
cwvbn vbn vss 20f
cwvsum vsum vss 20f
cwsump sump vss 20f
cwsumn sumn vss 20f
cwc7 c7 vss 10f
cwc6 c6 vss 10f
cwc5 c5 vss 10f
cwc4 c4 vss 10f
cwc3 c3 vss 10f
cwc2 c2 vss 10f
cwc1 c1 vss 10f
cwc0 c0 vss 10f
.ends front

* FRONT WITHOUT THE SAMPLER
* The front with the VIC gates as ports, for dc sweeps over the full scale. In dc the sampler's
* bootstrap capacitor carries no charge, so its switch stops passing near 1.45 V.
.subckt front_held hp hn clk pd iref boost trk_req cmp_en b7 b6 b5 b4 b3 b2 b1 b0 cmp sump sumn
+ vdd vss
xbias iref pd boost vbp vbpc vbn vbcmp vsum vdd vss bias
xclkgen clk pd trk_req cmp_en trk trkb bp bpb lat vdd vss clkgen
xvic hp hn vicp vicn vbn vdd vss vic
xdac b7 b6 b5 b4 b3 b2 b1 b0 c7 c6 c5 c4 c3 c2 c1 c0 st7 st6 st5 st4 st3 st2 st1 st0
+ sb7 sb6 sb5 sb4 sb3 sb2 sb1 sb0 vbp vbpc vdd vss dac
xsumnode srcp srcn c7 c6 c5 c4 c3 c2 c1 c0 st7 st6 st5 st4 st3 st2 st1 st0
+ sb7 sb6 sb5 sb4 sb3 sb2 sb1 sb0 vbp vbpc vdd vss sumnode
xcomparator sump sumn vsum lat cmp vbcmp vdd vss comparator
vsrcp srcp sump 0
vsrcn srcn sumn 0
vvicp sump vicp 0
vvicn sumn vicn 0
cwhp hp vss 10f
cwhn hn vss 10f
cwvbn vbn vss 20f
cwvsum vsum vss 20f
cwsump sump vss 20f
cwsumn sumn vss 20f
cwc7 c7 vss 10f
cwc6 c6 vss 10f
cwc5 c5 vss 10f
cwc4 c4 vss 10f
cwc3 c3 vss 10f
cwc2 c2 vss 10f
cwc1 c1 vss 10f
cwc0 c0 vss 10f
.ends front_held

* CONVERTER WITH CURRENT PROBES
* didsar with the front in place of didsar_core, for benches that read the sink currents: device
* probes do not survive extraction. Sequencer and bridges as in didsar; the deck defines seq_cosim.
.subckt didsar_probed inp inn clk rst_n pd start iref code7 code6 code5 code4 code3 code2 code1
+ code0 valid ready vdd vss
xfront inp inn clk pd iref boost trk_req cmp_en b7 b6 b5 b4 b3 b2 b1 b0 cmp sump sumn vdd vss front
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
.ends didsar_probed
