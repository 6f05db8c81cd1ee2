.subckt clkgen clk pd trk_req cmp_en trk trkb bp bpb lat vdd vss

* CLOCK GATE
* The pd PMOS sits at the rail so that the clock input sees a discharged stack in power-down.
xnor_p1 nor_mid pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up, pairs the weak hvt PMOS
xnor_p2 clk_low clk nor_mid vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up, pairs the weak hvt PMOS
xnor_n1 clk_low clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on the bench clock
xnor_n2 clk_low pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the gated clock low
xpdinv_n pd_n pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static while awake
xpdinv_p pd_n pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static while awake

* LATCH DELAY
* The latch edge waits for a slow discharge after the falling clock edge, because the summing
* nodes still ring 11 ns after a DAC step at ss_hot. A long NMOS sets the delay, so it grows with
* temperature as the settling does; a poly RC gave the longest delay at ss_cold instead. The
* reset at the rising edge is not delayed, so the NAND takes the clock directly too.
xlate_inv_n late_a clk_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the latch delay: 7.3 ns at ss_hot, 6.0 at ss_cold, 3.5 at ff_hot (L=3 left 0.56 uA at ss_hot)
xlate_inv_p late_a clk_low vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ recharges within the high phase
xlate_c late_a vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 50 fF, most of the delay node's load
xlate_sq_n clk_late late_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ squares the slow edge
xlate_sq_p clk_late late_a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ squares the slow edge

* LATCH PHASE
xlat_nand_n1 lat_n cmp_en lat_x vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series three at three times the width
xlat_nand_n2 lat_x clk_low lat_y vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series three at three times the width
xlat_nand_n3 lat_y clk_late vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series three at three times the width
xlat_nand_p1 lat_n cmp_en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the lat driver
xlat_nand_p2 lat_n clk_low vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the lat driver
xlat_nand_p3 lat_n clk_late vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the lat driver
xlat_drv_n lat lat_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.2 ns edge into 40 fF
xlat_drv_p lat lat_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.2 ns edge into 40 fF

* TRACK REQUEST
xtrk_nand_n1 trk_q trk_req trk_x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair at twice the width
xtrk_nand_n2 trk_x pd_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair at twice the width
xtrk_nand_p1 trk_q trk_req vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one inverter and the delay line
xtrk_nand_p2 trk_q pd_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one inverter and the delay line
xreq_n req trk_q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ feeds one OAI input
xreq_p req trk_q vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ feeds one OAI input

* S1 DELAY
xdly1_n dly1 trk_q vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.53 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ long channel sets the S1 delay
xdly1_p dly1 trk_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.53 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets the S1 delay
xdly2_n dly2 dly1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.53 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ long channel sets the S1 delay
xdly2_p dly2 dly1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.53 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets the S1 delay
xdly3_n dly3 dly2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.53 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ long channel sets the S1 delay
xdly3_p dly3 dly2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.53 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets the S1 delay
xtrk_pre_n trk_n dly3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives both trk drivers
xtrk_pre_p trk_n dly3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives both trk drivers
* The trkb, bp and bpb drivers take standard-Vt PMOS, because the rising input of an hvt driver
* coupled its output up to 70 mV over vdd at ff_hot through the gate-drain overlap before the NMOS
* took over, and the sampler's devices on trkb and bpb then saw 1.97 V. An NMOS on trk_n, which
* falls as trk_m rises, takes back most of the charge that the trkb driver couples in.
xtrk_drv_n trk trk_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.2 ns edge into 50 fF
xtrk_drv_p trk trk_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ stays hvt: a faster trk rise releases the base reset sooner and the base dips further below ground
xtrk_mid_n trk_m trk_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fans out to the trkb driver
xtrk_mid_p trk_m trk_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fans out to the trkb driver
xtrkb_drv_n trkb trk_m vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.2 ns edge into 50 fF
xtrkb_drv_p trkb trk_m vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ standard Vt holds the line through the input edge
xtrkb_neutral trkb trk_n trkb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source and drain both on trkb, so it only couples; its overlap about matches the driver pair's

* S2 RECLOSE DELAY
xdly4_n dly4 dly3 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.45 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ long channel sets the S2 reclose delay
xdly4_p dly4 dly3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.45 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets the S2 reclose delay
xdly5_n dly5 dly4 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.45 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ long channel sets the S2 reclose delay
xdly5_p dly5 dly4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.45 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets the S2 reclose delay
xdly6_n dly6 dly5 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.45 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ long channel sets the S2 reclose delay
xdly6_p dly6 dly5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.45 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets the S2 reclose delay

* BOTTOM-PLATE PHASE
* bp is low from the fall of the request until the late tap rises, and low in power-down.
xbp_oai_n1 bp_n req bp_x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pair over the pd switch
xbp_oai_n2 bp_n dly6 bp_x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pair over the pd switch
xbp_oai_n3 bp_x pd_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries either branch
xbp_oai_p1 bp_n req bp_y vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
xbp_oai_p2 bp_y dly6 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
xbp_oai_p3 bp_n pd_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pd path, not timed
xbp_drv_n bp bp_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.2 ns edge into 30 fF
xbp_drv_p bp bp_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ standard Vt holds the line through the input edge
xbp_mid_n bp_m bp_n vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ fans out to the bpb driver
xbp_mid_p bp_m bp_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ slow rise, so that the bpb driver input kicks bpb less
xbpb_drv_n bpb bp_m vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.2 ns edge into 30 fF
xbpb_drv_p bpb bp_m vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ standard Vt holds the line through the input edge

.ends
