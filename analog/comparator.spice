.subckt comparator sump sumn vsum lat cmp vbcmp vdd vss

* SHUNT SINKS
xsink_p sump gate_p vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 0.95 mS at Ib: more gate swing per uA of residue than W=10, so the preamplifier's noise and offset count for less, and the preamplifier tail gets 0.1 V more
xsink_n sumn gate_n vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches xsink_p

* ERROR AMPLIFIERS
* The node drives the diode side of the mirror, so the sink gate follows the node upward.
xsense_p mirror_p sump tail_p vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ moderate inversion at 40 uA, for gm against its own noise; source low enough for the sink gate swing
xref_p gate_p vsum tail_p vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xsense_p
xdiode_p mirror_p mirror_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short, for a mirror pole well above the crossover; W=2 at 40 uA left xsense in triode at sf_cold
xload_p gate_p mirror_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xdiode_p
xtail_p tail_p vbcmp vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ eight vbcmp units, 80 uA; the wider mirror keeps sf_cold at 58 degrees

xsense_n mirror_n sumn tail_n vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the sump side
xref_n gate_n vsum tail_n vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the sump side
xdiode_n mirror_n mirror_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the sump side
xload_n gate_n mirror_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the sump side
xtail_n tail_n vbcmp vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the sump side

* LOOP COMPENSATION
* The node pole sets the crossover, so the lead-lag on the sink gate brings the high-frequency
* amplifier gain down to gm x Rz while the low-frequency gain keeps the node impedance low.
xzero_p gate_p comp_p vss sky130_fd_pr__res_high_po w=0.35 l=1.5 $ sets the damping; shorter than before because the amplifier gm doubled, which keeps the crossover and lifts the gate pole
xcomp_p comp_p vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 0.97 pF, zero time constant within that of the 1.8 um resistor and 0.8 pF
xzero_n gate_n comp_n vss sky130_fd_pr__res_high_po w=0.35 l=1.5 $ matches xzero_p
xcomp_n comp_n vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ matches xcomp_p

* PREAMPLIFIER
* The latch kicks its inputs by tens of mV at each edge. On the sink gates the two shunt loops
* recovered from that at rates set by the DAC code and flipped late decisions, so a
* resistor-loaded pair takes the gates and the latch sits on its matched outputs.
* Each output is the drain on the opposite gate, so pre_p rises with gate_p.
xamp_p pre_n gate_p amp_tail vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16 um2 standard-Vt for offset; W/L four times that of L=2 for gm against its own noise and for tail headroom
xamp_n pre_p gate_n amp_tail vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xamp_p
xamp_tail amp_tail vbcmp vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ten vbcmp units, 50 uA a side, 0.75 V across the loads
xamp_load_p pre_p vdd vss sky130_fd_pr__res_high_po w=0.69 l=29 $ about 15 kohm: the drawn outputs lagged a still-moving residue by 1 ns at 30 kohm; 0.75 V at 50 uA over res corners because vbcmp follows IREF
xamp_load_n pre_n vdd vss sky130_fd_pr__res_high_po w=0.69 l=29 $ matches xamp_load_p
xamp_cap_p pre_p vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 32 fF, lowers the output pole from 250 to about 135 MHz at tt for less noise; larger ones left the output behind a settling residue at ss_cold
xamp_cap_n pre_n vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ matches xamp_cap_p

* REGENERATIVE LATCH
xinput_p drain_p pre_p common vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 um2, its offset divided by the preamplifier gain
xinput_n drain_n pre_n common vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xinput_p
xclock common lat switch vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small drop at 80 uA
xlatch_tail switch vbcmp vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ eight vbcmp units, 80 uA while deciding
xcross_np out_p out_n drain_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum length for regeneration speed
xcross_nn out_n out_p drain_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xcross_np
xcross_pp out_p out_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ hvt for leakage, wide for regeneration
xcross_pn out_n out_p vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xcross_pp
xreset_op out_p lat vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge within the 12.5 ns reset
xreset_on out_n lat vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xreset_op
xreset_dp drain_p lat vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge within the 12.5 ns reset
xreset_dn drain_n lat vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xreset_dp
xhold_p out_p awake vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds the outputs high in power-down
xhold_n out_n awake vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xhold_p

* SR LATCH
* Inverters keep the latch state off the regenerating nodes. A NAND latch there loaded out_p and
* out_n unequally by state and kept the last decision for inputs under about 1 mV.
xbuffer_pp clear out_p vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hvt for leakage
xbuffer_pn clear out_p vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long for leakage
xbuffer_np set out_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xbuffer_pp
xbuffer_nn set out_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xbuffer_pn

* out_n falls when the sumn sink carries more, which sets cmp. sleep holds cmp low in power-down.
xstate_pa state_stack1 clear vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series, hvt for leakage
xstate_pb state_stack2 state_b state_stack1 vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series, hvt for leakage
xstate_pc state sleep state_stack2 vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series, hvt for leakage
xstate_na state clear vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long for leakage
xstate_nb state state_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long for leakage
xstate_nc state sleep vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long for leakage
xstate_b_pa state_b_stack set vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, hvt for leakage
xstate_b_pb state_b state state_b_stack vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, hvt for leakage
xstate_b_na state_b set vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long for leakage
xstate_b_nb state_b state vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long for leakage
xout_p cmp state_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the sequencer input
xout_n cmp state_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the sequencer input

* POWER-DOWN DETECT
* vbcmp falls to 0 V in power-down. A copy of its diode outpulls a weak hvt load while the bias
* is up, so sleep rises only in power-down.
xdetect sleep vbcmp vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one vbcmp unit, 10 uA against the load
xweak sleep vss vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, well under 1 uA, holds sleep near 10 mV while biased
xawake_p awake sleep vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for leakage
xawake_n awake sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for leakage
xpark_p gate_p sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on the sink gate
xpark_n gate_n sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xpark_p

.ends comparator
