.subckt bias iref pd boost vbp vbpc vbn vbcmp vsum vdd vss

* CONTROL
xpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ long, low leakage in power-down
xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* NMOS REFERENCE
* The copy that sinks the PMOS stack sits below vbpc, only 0.2 V at ss_cold, where an
* uncascoded copy lost 4 % of IREF against the diode. The diode and every copy now stand
* under equal lvt cascodes whose gates are the diode's own gate, so each sink drain sits about
* 0.11 V above ground on either side. The DAC unit then runs 0.3 to 0.8 % under IREF / 20 over
* the four corners.
xsw iref pdb vbr vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ 20 uA at 25 mV drop
xdrc vbr vbr dr vss sky130_fd_pr__nfet_01v8_lvt w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ weak inversion, drops vbr by all but 0.11 V
xdr dr vbr vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=8 mult=8 ad=2.32 as=2.32 pd=16.6 ps=16.6     $ W/L 16 at L=4
xoffr vbr pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ off rail in power-down

* PMOS REFERENCE STACK
* The stack is a unit replica with its cascode. The drop across rc sets the source
* devices' drain-source voltage near 0.33 V, which leaves 0.25 V for the cascode at 1.7 V.
xmr sr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.9 l=5.2 m=20 mult=20 ad=0.55 as=0.55 pd=4.38 ps=4.38   $ 20 DAC units
xmc vbp vbpc sr vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 m=20 mult=20 ad=0.44 as=0.44 pd=3.58 ps=3.58   $ 20 unit cascodes
xrc vbp rm vss sky130_fd_pr__res_high_po w=1 l=20                                               $ 6.9 kohm, 0.14 V at 20 uA
xrm rm vdd vbpc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ the boost switch's drop at a quarter of its current
xskc vbpc vbr ks vss sky130_fd_pr__nfet_01v8_lvt w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ as xdrc, saturated down to 0.08 V at ss_cold
xsk ks vbr vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=8 mult=8 ad=2.32 as=2.32 pd=16.6 ps=16.6        $ 20 uA copy of IREF
xoffp vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ off rail in power-down
xoffpc vbpc pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BOOST
* A 4x copy of the stack at 4x current keeps vbp and vbpc where they settle, with five
* times the charging current and a fifth of the impedance. Every gate of the copy leaves its
* line when boost falls. Left on the lines, the devices turning off pulled vbr down by 30 mV
* and vbp up by 20 mV, which took 1 us to settle.
xbi boostb boost vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbin boostb boost vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbli boostl boostb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ long: boostl falls after the gate switch opens
xblin boostl boostb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbr sb gb vdd vdd sky130_fd_pr__pfet_01v8 w=1.9 l=5.2 m=80 mult=80 ad=0.55 as=0.55 pd=4.38 ps=4.38    $ 80 units
xbc db gc sb vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 m=80 mult=80 ad=0.44 as=0.44 pd=3.58 ps=3.58
xbgc gc boost vbpc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ cascode gates join vbpc only in boost
xbuc gc boostl vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbg gb boost vbp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ gates join vbp only in boost
xbu gb boostl vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ gates off otherwise, once xbg is open
xbs0 db boost vbp vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6       $ drain joins only in boost
xbrc1 vbp yb vss sky130_fd_pr__res_high_po w=1 l=20                                             $ four copies of rc, so the drop
xbrc2 vbp yb vss sky130_fd_pr__res_high_po w=1 l=20                                             $ at 4x current matches over corners
xbrc3 vbp yb vss sky130_fd_pr__res_high_po w=1 l=20
xbrc4 vbp yb vss sky130_fd_pr__res_high_po w=1 l=20
xbs1 yb boost vbpc vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ connects the 4x branch
xbs2 vbpc boost zb vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xbskc zb gn zk vss sky130_fd_pr__nfet_01v8_lvt w=256 l=1 ad=74.24 as=74.24 pd=512.58 ps=512.58 $ 4x xskc, so the boosted density matches
xbsk zk gn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=32 mult=32 ad=2.32 as=2.32 pd=16.6 ps=16.6       $ 80 uA
xbgn gn boost vbr vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ sink gate joins vbr only in boost
xbdn gn boostb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42     $ sink off otherwise

* boost-off charge
* The switches left their channel charge on vbp and vbpc when boost fell. vbp stepped by 0.6
* to 0.9 mV, and the 20 uA branch alone took it back with a time constant near 290 ns at
* ss_hot, under the first conversion. A dummy of half the switch width that lands on each
* line takes the charge back as boostb rises.
xbdp vbp boostb vbp vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58    $ half of xbs0, xbg and xbs1 (through yb)
xbdpc vbpc boostb vbpc vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ half of xbs1, xbs2 and xbgc

* inner nodes parked when idle
xksb sb boostl vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkdb db boostl vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkzb zb boostb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* VIC TAIL GATE
xnr0 s0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.9 l=5.2 m=20 mult=20 ad=0.55 as=0.55 pd=4.38 ps=4.38   $ 20 uA
xnc0 vbn vbpc s0 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 m=20 mult=20 ad=0.44 as=0.44 pd=3.58 ps=3.58
xdn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ W/L 16: VIC tail is 16 x at L=1
xoffn vbn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ off rail in power-down

* COMPARATOR BIAS
xnr2 s2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.9 l=5.2 m=10 mult=10 ad=0.55 as=0.55 pd=4.38 ps=4.38   $ 10 uA
xnc2 vbcmp vbpc s2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 m=10 mult=10 ad=0.44 as=0.44 pd=3.58 ps=3.58
xdcmp vbcmp vbcmp vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ comparator tails copy W=4 L=1 at 10 uA
xoffcmp vbcmp pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SUMMING-NODE REFERENCE
* IREF across 54 kohm of the same poly as the 60 kohm reference resistor, so vsum is
* 0.9 x the SoC reference voltage at every corner.
xnr3 s3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.9 l=5.2 m=20 mult=20 ad=0.55 as=0.55 pd=4.38 ps=4.38   $ 20 uA
xnc3 vsum vbpc s3 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 m=20 mult=20 ad=0.44 as=0.44 pd=3.58 ps=3.58
xrsum vsum vss vss sky130_fd_pr__res_high_po w=1.41 l=233                                           $ 54 kohm, width of Rdeg and the IREF resistor
xoffsum vsum pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias
