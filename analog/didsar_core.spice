.subckt didsar_core inp inn clk pd iref boost trk_req cmp_en b7 b6 b5 b4 b3 b2 b1 b0 cmp vdd vss
xbias iref pd boost vbp vbpc vbn vbcmp vsum vdd vss bias
xclkgen clk pd trk_req cmp_en trk trkb bp bpb lat vdd vss clkgen
xsah inp inn hp hn trk trkb bp bpb vdd vss sah
xvic hp hn sump sumn vbn vdd vss vic
xdac b7 b6 b5 b4 b3 b2 b1 b0 c7 c6 c5 c4 c3 c2 c1 c0 st7 st6 st5 st4 st3 st2 st1 st0
+ sb7 sb6 sb5 sb4 sb3 sb2 sb1 sb0 vbp vbpc vdd vss dac
xsumnode sump sumn c7 c6 c5 c4 c3 c2 c1 c0 st7 st6 st5 st4 st3 st2 st1 st0
+ sb7 sb6 sb5 sb4 sb3 sb2 sb1 sb0 vbp vbpc vdd vss sumnode
xcomparator sump sumn vsum lat cmp vbcmp vdd vss comparator

* WIRING
cwhp hp vss 10f     $ wire estimate, sampler to VIC gate
cwhn hn vss 10f
cwvbn vbn vss 20f   $ wire estimate, bias to VIC tails
cwvsum vsum vss 20f
cwsump sump vss 20f   $ wire estimate, summing node between the drawn blocks
cwsumn sumn vss 20f
cwc7 c7 vss 10f       $ wire estimate, DAC array to switch row
cwc6 c6 vss 10f
cwc5 c5 vss 10f
cwc4 c4 vss 10f
cwc3 c3 vss 10f
cwc2 c2 vss 10f
cwc1 c1 vss 10f
cwc0 c0 vss 10f
.ends didsar_core
