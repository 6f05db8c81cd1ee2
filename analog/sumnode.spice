.subckt sumnode sump sumn c7 c6 c5 c4 c3 c2 c1 c0 steer7 steer6 steer5 steer4 steer3 steer2 steer1 steer0
+ steerb7 steerb6 steerb5 steerb4 steerb3 steerb2 steerb1 steerb0 vbp vbpc vdd vss

* COMMON-MODE SOURCES
* Each returns (640 - 255) / 2 uA of the VIC tails plus the 200 uA comparator bias.
* L=1 keeps vbp's load near 2 pF; the L=1 to L=5.2 ratio held within 2 % over corners.
xcmp sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=7.65 l=1 m=20 mult=20 ad=2.22 as=2.22 pd=15.9 ps=15.9     $ 392.5 uA at 0.33 V drain-source
xcmn sn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=7.65 l=1 m=20 mult=20 ad=2.22 as=2.22 pd=15.9 ps=15.9
xccp sump vbpc sp vdd sky130_fd_pr__pfet_01v8 w=7.35 l=0.5 m=80 mult=80 ad=2.13 as=2.13 pd=15.3 ps=15.3 $ unit cascode density, 392 x 1.5 um
xccn sumn vbpc sn vdd sky130_fd_pr__pfet_01v8 w=7.35 l=0.5 m=80 mult=80 ad=2.13 as=2.13 pd=15.3 ps=15.3

* STEERING PAIRS
* lvt: with the body at vdd and the source near 1.1 V a standard PMOS is barely on at ss_cold.
* Widths follow the bit current for about 40 mV across the MSB switch.
xs7p c7 steer7 sump vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.6 ps=64.6   $ 128 uA
xs7n c7 steerb7 sumn vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.6 ps=64.6
xs6p c6 steer6 sump vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.6 ps=32.6
xs6n c6 steerb6 sumn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.6 ps=32.6
xs5p c5 steer5 sump vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
xs5n c5 steerb5 sumn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
xs4p c4 steer4 sump vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs4n c4 steerb4 sumn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3p c3 steer3 sump vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3n c3 steerb3 sumn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2p c2 steer2 sump vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2n c2 steerb2 sumn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1p c1 steer1 sump vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.15 as=0.15 pd=1.58 ps=1.58
xs1n c1 steerb1 sumn vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.15 as=0.15 pd=1.58 ps=1.58
xs0p c0 steer0 sump vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs0n c0 steerb0 sumn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends sumnode
