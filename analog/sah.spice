.subckt sah inp inn hp hn trk trkb bp bpb vdd vss

* BASE CLOCK
* baseclock is a slow copy of trkb. It grounds the bases after the falling base has taken the
* gates down, and releases them only once the bootstrap capacitors have charged the gates.
xclockp baseclock trk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ rise in 0.3 to 0.55 ns, after the base drop has started
xclockn baseclock trk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ fall in 0.25 to 0.45 ns, after the gate has risen
xclockcap baseclock vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ sets both edges, keeps the trk kick under 10 mV

* P SIDE SWITCH
xs1p inp gatep hp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tau near 1.5 ns with the 1 kohm source
xs1dummyp hp baseclock hp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ full S1 overlap, bottom plate dip near 40 mV at ff_hot

* P SIDE BOOTSTRAP
* The pass device's control is pulled to vdd by a PMOS on the switch gate, not on trk. On trk it
* pushed the control and the base up in the gap before trkb, and the base rose 0.2 V over inp.
xcboostp topp basep sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 0.2 pF, boost 0.92 vdd over the gate load
xchargep vdd gatep topp topp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ refills the top within a 25 ns refresh
xpassp topp controlp gatep topp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate rise under 1 ns
xbasefollowp inp trkb basep inp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ base settles with the input, own n-well at the input
xcontrolfollowp controlp gatep basep vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate load only
xcontrolonp controlp trk basep vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate load only
xcontroloffp controlp gatep vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate load only, on the gate so it waits for the base drop

* P SIDE GATE RESET
* The hold device keeps the guard's source at vdd while tracking. At the sampling edge the stack
* is reset to the falling base rather than to ground, so the guard never sees more than the boost.
* The guard sits in its own p-well over deep n-well tied to the stack, and the reset in its own
* p-well over deep n-well tied to the base. The stack rises up to 45 mV over vdd at the edges,
* which left the reset's drain junction with no margin on a grounded well.
xholdp stackp trkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ charges the stack node only
xguardp gatep vdd stackp stackp sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate falls in about 0.2 ns
xstackcapp stackp vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ 12 fF, the rising gate kicked the bare stack 60 mV over vdd
xresetp stackp trkb basep basep sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate falls in about 0.2 ns

* P SIDE BASE RESET
* The base is pulled down first, with the base switch already off, and the pass device still on
* carries the gate and the top plate down with it. The top plate then never stands more than the
* boost above the gate or the base.
xbasedropp basep trkb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08 $ base falls in 0.15 to 0.3 ns, slow enough for the gate to follow
xbaseresetp basep baseclock vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds the base near ground while the top shares its charge with the gate

* P SIDE SAMPLING CAPACITOR
xcsp hp bottomp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF for 64 uV kT/C
xs2p bottomp bp vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 0.1 kohm in series with Cs
xs2dummyp bottomp bpb bottomp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of S2

* N SIDE SWITCH
xs1n inn gaten hn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as p side
xs1dummyn hn baseclock hn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as p side

* N SIDE BOOTSTRAP
xcboostn topn basen sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ as p side
xchargen vdd gaten topn topn sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as p side
xpassn topn controln gaten topn sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as p side
xbasefollown inn trkb basen inn sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as p side
xcontrolfollown controln gaten basen vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as p side
xcontrolonn controln trk basen vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as p side
xcontroloffn controln gaten vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as p side

* N SIDE GATE RESET
xholdn stackn trkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as p side
xguardn gaten vdd stackn stackn sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as p side
xstackcapn stackn vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as p side
xresetn stackn trkb basen basen sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as p side

* N SIDE BASE RESET
xbasedropn basen trkb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08 $ as p side
xbaseresetn basen baseclock vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as p side

* N SIDE SAMPLING CAPACITOR
xcsn hn bottomn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ as p side
xs2n bottomn bp vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as p side
xs2dummyn bottomn bpb bottomn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as p side

.ends sah
