.subckt vic hp hn sump sumn vbn vdd vss

* INPUT PAIR
* The pair's 2/gm and its drain and body terms scale the degeneration differently at each
* corner. W=240 at the shortest lvt length holds the static Gm within 3.6 % over the corners
* (5.3 % at W=60 L=0.5).
xmp sump hp sp vss sky130_fd_pr__nfet_01v8_lvt w=240 l=0.35 ad=69.6 as=69.6 pd=480.58 ps=480.58 $ static Gm within 3.6 % over corners
xmn sumn hn sn vss sky130_fd_pr__nfet_01v8_lvt w=240 l=0.35 ad=69.6 as=69.6 pd=480.58 ps=480.58 $ as xmp

* DEGENERATION
xrdeg sp sn vss sky130_fd_pr__res_high_po w=1.41 l=17.05 $ 4.21 kohm for 209 LSB/V at tt, same width as the reference resistor

* TAILS
xtp sp vbn vss vss sky130_fd_pr__nfet_01v8 w=256 l=1 ad=74.24 as=74.24 pd=512.58 ps=512.58 $ 16x the vbn diode, 0.19 V margin at ss_cold
xtn sn vbn vss vss sky130_fd_pr__nfet_01v8 w=256 l=1 ad=74.24 as=74.24 pd=512.58 ps=512.58 $ as xtp

.ends vic
