.subckt sah inp inn hp hn trk trkb bp bpb vdd vss

* P SIDE SWITCH
xs1p inp gatep hp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tau near 1.5 ns with the 1 kohm source
xs1dummyp hp trkb hp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of S1

* P SIDE BOOTSTRAP
xcboostp topp basep sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 0.2 pF, boost 0.92 vdd over the gate load
xchargep vdd gatep topp topp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ refills the top within a 25 ns refresh
xpassp topp controlp gatep topp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate rise under 1 ns
xbasefollowp inp gatep basep vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ base settles with the input
xcontrolfollowp controlp gatep basep vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate load only
xcontrolonp controlp trk basep vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate load only
xcontroloffp controlp trk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate load only

* P SIDE GATE RESET
* The boosted gate reaches 3.2 V at ff_hot with a 1.5 V input. The hold device keeps the guard's
* source at vdd while tracking, so the guard sees the gate minus vdd (1.3 V) instead of 2 V.
* The guard sits in its own p-well over deep n-well, tied to its source: with the well at vss
* its drain junction saw the whole 3.2 V.
xholdp stackp trkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ charges the stack node only
xguardp gatep vdd stackp stackp sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate falls in about 0.2 ns
xresetp stackp trkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate falls in about 0.2 ns

* P SIDE BASE RESET
* The base is grounded only once the gate is low. Grounding it on trkb pulled the input node through the
* still conducting base switch at the sampling edge and doubled the pedestal.
* The release device reads the gate through the sense device, which stops at vdd less a threshold,
* because the boosted gate was 3.2 V above the release drain. The sense device has its own
* p-well over deep n-well, tied to its source, like the guard.
xsensep gatep vdd sensep sensep sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives one gate
xreleasep releasep sensep vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, loses to the clear device
xclearp releasep trk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 4x the release device
xbaseresetp basep releasep vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ base to ground within a refresh

* P SIDE SAMPLING CAPACITOR
xcsp hp bottomp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF for 64 uV kT/C
xs2p bottomp bp vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 0.1 kohm in series with Cs
xs2dummyp bottomp bpb bottomp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of S2

* N SIDE SWITCH
xs1n inn gaten hn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as p side
xs1dummyn hn trkb hn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as p side

* N SIDE BOOTSTRAP
xcboostn topn basen sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ as p side
xchargen vdd gaten topn topn sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as p side
xpassn topn controln gaten topn sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as p side
xbasefollown inn gaten basen vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as p side
xcontrolfollown controln gaten basen vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as p side
xcontrolonn controln trk basen vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as p side
xcontroloffn controln trk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as p side

* N SIDE GATE RESET
xholdn stackn trkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as p side
xguardn gaten vdd stackn stackn sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as p side
xresetn stackn trkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as p side

* N SIDE BASE RESET
xsensen gaten vdd sensen sensen sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as p side
xreleasen releasen sensen vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as p side
xclearn releasen trk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as p side
xbaseresetn basen releasen vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as p side

* N SIDE SAMPLING CAPACITOR
xcsn hn bottomn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ as p side
xs2n bottomn bp vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as p side
xs2dummyn bottomn bpb bottomn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as p side

.ends sah
