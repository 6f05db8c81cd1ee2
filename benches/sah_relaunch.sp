sah relaunch from idle with drained boost capacitors
.include analog/sah.spice
.include analog/vic.spice

vdd vdd 0 {vdd}

* INPUT
* full scale through 1 kohm a side, held from the start
vsrcp srcp 0 1.5
vsrcn srcn 0 0.9
rsrcp srcp inp 1k
rsrcn srcn inn 1k

* CLOCK PHASES
* The clock has stood still with trk high, and its first edge at 25 ns launches a conversion:
* one 25 ns recharge cycle, 50 ns tracking and the sample at 100 ns, then a normal conversion
* of the same input: 25 ns held, 50 ns tracking and the sample at 175 ns
vtrkdrive trkdrive 0 pwl(
+ 0n {0} 25n {0} 25.2n {vdd} 50n {vdd} 50.2n {0} 100n {0} 100.2n {vdd} 125n {vdd}
+ 125.2n {0} 175n {0} 175.2n {vdd})
vbpdrive bpdrive 0 pwl(
+ 0n {0} 24.6n {0} 24.8n {vdd} 25.6n {vdd} 25.8n {0} 99.6n {0} 99.8n {vdd} 100.6n {vdd}
+ 100.8n {0} 174.6n {0} 174.8n {vdd} 175.6n {vdd} 175.8n {0})
xinvtrkp trk trkdrive vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinvtrkn trk trkdrive 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvtrkbp trkb trk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinvtrkbn trkb trk 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvbpp bp bpdrive vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinvbpn bp bpdrive 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvbpbp bpb bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinvbpbn bpb bp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VIC LOAD
vbandgap rtop 0 1.2
xrref rtop rsense 0 sky130_fd_pr__res_high_po w=1.41 l=258.9
vsense rsense 0 0
firef vdd vbn vsense 1
xdiode vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
vsump sump 0 1.08
vsumn sumn 0 1.08
xvic hp hn sump sumn vbn vdd 0 vic

xsah inp inn hp hn trk trkb bp bpb vdd 0 sah

* DRAINED START
* Both plates of each boost capacitor start at vdd, so the capacitors hold no charge. Plates at ground
* are not used because the top plate is the charge device's well and would start forward biased.
.ic v(xsah.topp)={vdd} v(xsah.basep)={vdd} v(xsah.topn)={vdd} v(xsah.basen)={vdd}
.ic v(hp)=0.9 v(hn)=1.5 v(xsah.bottomp)=0 v(xsah.bottomn)=0

.control
save v(hp) v(hn) v(srcp) v(srcn) v(xsah.topp) v(xsah.basep) v(xsah.topn) v(xsah.basen)
tran 0.05n 185n 0 0.05n

let lsb = 4.6875e-3
let input = v(srcp) - v(srcn)
let held = v(hp) - v(hn)
let boostp = v(xsah.topp) - v(xsah.basep)
let boostn = v(xsah.topn) - v(xsah.basen)

* MEASURE HELPERS
* A failed meas keeps the old value, so every value starts at a sentinel and is checked.
let failed = 0
let sentinel = 1e3

* START STATE
let bp0 = sentinel
let bn0 = sentinel
let h0 = sentinel
meas tran bp0 find boostp at=0
meas tran bn0 find boostn at=0
meas tran h0 find held at=0
if bp0 = sentinel
  let failed = failed + 1
end
if bn0 = sentinel
  let failed = failed + 1
end
if h0 = sentinel
  let failed = failed + 1
end
let start_boost = abs(bp0)
if abs(bn0) > start_boost
  let start_boost = abs(bn0)
end
* not drained, or hp and hn not at the opposite full scale
if start_boost > 0.01
  let failed = failed + 1
end
if abs(h0 + 0.6) > 0.01
  let failed = failed + 1
end

* AT THE LAUNCH EDGE
* The held value must still be stale here, or the case proves nothing.
let d1 = sentinel
let t1 = sentinel
meas tran d1 find input at=24.5n
meas tran t1 find held at=24.5n
if d1 = sentinel
  let failed = failed + 1
end
if t1 = sentinel
  let failed = failed + 1
end
* at least half the full scale still to travel
if abs(d1 - t1)/lsb < 128
  echo "held value no longer stale at the launch edge"
  let failed = failed + 1
end

* BOOST AFTER THE RECHARGE CYCLE
* smaller of the two sides at the end of the recharge cycle
let bp1 = sentinel
let bn1 = sentinel
meas tran bp1 find boostp at=49.9n
meas tran bn1 find boostn at=49.9n
if bp1 = sentinel
  let failed = failed + 1
end
if bn1 = sentinel
  let failed = failed + 1
end
let recharge_boost = bp1
if bn1 < recharge_boost
  let recharge_boost = bn1
end

* HELD AFTER THE RELAUNCH
* 5 ns after the trk edge at 100.1 ns
let d2 = sentinel
let t2 = sentinel
meas tran d2 find input at=105.1n
meas tran t2 find held at=105.1n
if d2 = sentinel
  let failed = failed + 1
end
if t2 = sentinel
  let failed = failed + 1
end

* HELD IN A NORMAL CONVERSION
let t3 = sentinel
meas tran t3 find held at=180.1n
if t3 = sentinel
  let failed = failed + 1
end
let start_boost_mv = 1e3*start_boost
let stale_err_lsb = abs(d1 - t1)/lsb
let recharge_boost_v = recharge_boost
let relaunch_err_lsb = abs(t2 - d2)/lsb
let relaunch_diff_lsb = abs(t2 - t3)/lsb
if failed = 0
  echo "start_boost_mv = $&start_boost_mv"
  echo "stale_err_lsb = $&stale_err_lsb"
  echo "recharge_boost_v = $&recharge_boost_v"
  echo "relaunch_err_lsb = $&relaunch_err_lsb"
  echo "relaunch_diff_lsb = $&relaunch_diff_lsb"
end
.endc

.end
