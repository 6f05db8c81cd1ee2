sah tracking, held error and droop
.include analog/sah.spice
.include analog/vic.spice

vdd vdd 0 {vdd}
vss vss 0 0

* INPUT
* 1.2 V common mode through 1 kohm a side, 0.5 ns edges
vdiff diff 0 pwl(
+ 0n 0.6 370n 0.6 370.5n -0.6 655n -0.6 655.5n 0.6 940n 0.6
+ 940.5n -0.6 2155n -0.6 2155.5n 0.6 2225n 0.6 2225.5n -0.6 2510n -0.6
+ 2510.5n -0.4 2795n -0.4 2795.5n -0.2 3080n -0.2 3080.5n 0 3365n 0
+ 3365.5n 0.2 3650n 0.2 3650.5n 0.4 3935n 0.4 3935.5n 0.6 4220n 0.6
+ 4220.5n -0.6)
esrcp srcp 0 vol='1.2+v(diff)/2'
esrcn srcn 0 vol='1.2-v(diff)/2'
rsrcp srcp inp 1k
rsrcn srcn inn 1k

* CLOCK PHASES
* pd until 300 ns, three conversions, four idle refresh cycles, one conversion after idle, seven levels
vtrkdrive trkdrive 0 pwl(
+ 0n {vdd} 300n {vdd} 300.2n {0} 350.4n {0} 350.6n {vdd} 585n {vdd}
+ 585.2n {0} 635.4n {0} 635.6n {vdd} 870n {vdd} 870.2n {0} 920.4n {0}
+ 920.6n {vdd} 1155n {vdd} 1155.2n {0} 1380.4n {0} 1380.6n {vdd} 1405n {vdd}
+ 1405.2n {0} 1630.4n {0} 1630.6n {vdd} 1655n {vdd} 1655.2n {0} 1880.4n {0}
+ 1880.6n {vdd} 1905n {vdd} 1905.2n {0} 2130.4n {0} 2130.6n {vdd} 2155n {vdd}
+ 2155.2n {0} 2205.4n {0} 2205.6n {vdd} 2440n {vdd} 2440.2n {0} 2490.4n {0}
+ 2490.6n {vdd} 2725n {vdd} 2725.2n {0} 2775.4n {0} 2775.6n {vdd} 3010n {vdd}
+ 3010.2n {0} 3060.4n {0} 3060.6n {vdd} 3295n {vdd} 3295.2n {0} 3345.4n {0}
+ 3345.6n {vdd} 3580n {vdd} 3580.2n {0} 3630.4n {0} 3630.6n {vdd} 3865n {vdd}
+ 3865.2n {0} 3915.4n {0} 3915.6n {vdd} 4150n {vdd} 4150.2n {0} 4200.4n {0}
+ 4200.6n {vdd})
vbpdrive bpdrive 0 pwl(
+ 0n {vdd} 300n {vdd} 300.2n {0} 350n {0} 350.2n {vdd} 351.3n {vdd}
+ 351.5n {0} 635n {0} 635.2n {vdd} 636.3n {vdd} 636.5n {0} 920n {0}
+ 920.2n {vdd} 921.3n {vdd} 921.5n {0} 1380n {0} 1380.2n {vdd} 1381.3n {vdd}
+ 1381.5n {0} 1630n {0} 1630.2n {vdd} 1631.3n {vdd} 1631.5n {0} 1880n {0}
+ 1880.2n {vdd} 1881.3n {vdd} 1881.5n {0} 2130n {0} 2130.2n {vdd} 2131.3n {vdd}
+ 2131.5n {0} 2205n {0} 2205.2n {vdd} 2206.3n {vdd} 2206.5n {0} 2490n {0}
+ 2490.2n {vdd} 2491.3n {vdd} 2491.5n {0} 2775n {0} 2775.2n {vdd} 2776.3n {vdd}
+ 2776.5n {0} 3060n {0} 3060.2n {vdd} 3061.3n {vdd} 3061.5n {0} 3345n {0}
+ 3345.2n {vdd} 3346.3n {vdd} 3346.5n {0} 3630n {0} 3630.2n {vdd} 3631.3n {vdd}
+ 3631.5n {0} 3915n {0} 3915.2n {vdd} 3916.3n {vdd} 3916.5n {0} 4200n {0}
+ 4200.2n {vdd} 4201.3n {vdd} 4201.5n {0})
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

xsah inp inn hp hn trk trkb bp bpb vdd vss sah

* hp and the bottom plates have leaked to ground after a long power-down
.ic v(hp)=0 v(hn)=0 v(xsah.bottomp)=0 v(xsah.bottomn)=0

.control
save v(hp) v(hn) v(srcp) v(srcn) v(diff) v(inp) v(inn) v(trk) v(trkb) v(bp) v(bpb) v(vdd) v(vss)
save v(xsah.baseclock)
foreach side p n
  save v(xsah.gate$side) v(xsah.top$side) v(xsah.base$side) v(xsah.control$side)
  save v(xsah.stack$side) v(xsah.bottom$side)
end
tran 0.05n 4440n 0 0.05n

let lsb = 4.6875e-3
let errorp = v(srcp) - v(hp)
let errorn = v(srcn) - v(hn)
let held = v(hp) - v(hn)

* MEASURE HELPERS
* A failed meas keeps the old value, so every value starts at a sentinel and is checked.
let failed = 0
let sentinel = 1e3

* TRACKING
* conversions ending a full-scale step: after pd, two alternations, after idle, before the levels
let err09 = 0
let err15 = 0
foreach ts 349.9e-9 634.9e-9 919.9e-9 2204.9e-9 2489.9e-9
  let mp = sentinel
  let mn = sentinel
  let md = sentinel
  meas tran mp find errorp at=$ts
  meas tran mn find errorn at=$ts
  meas tran md find v(diff) at=$ts
  if mp = sentinel
    let failed = failed + 1
  end
  if mn = sentinel
    let failed = failed + 1
  end
  if md = sentinel
    let failed = failed + 1
  end
  if md > 0
    let e09 = abs(mn)
    let e15 = abs(mp)
  else
    let e09 = abs(mp)
    let e15 = abs(mn)
  end
  if e09 > err09
    let err09 = e09
  end
  if e15 > err15
    let err15 = e15
  end
end

* HELD ERROR AND DROOP
* held 5 ns after the sample, droop over the next 225 ns with the input moved in between
let level = vector(7)
let hold_error = vector(7)
let droop = 0
let k = 0
foreach ts 2490e-9 2775e-9 3060e-9 3345e-9 3630e-9 3915e-9 4200e-9
  let md = sentinel
  let h1 = sentinel
  let h2 = sentinel
  meas tran md find v(diff) at=$ts
  meas tran h1 find held at={$ts+5e-9}
  meas tran h2 find held at={$ts+230e-9}
  if md = sentinel
    let failed = failed + 1
  end
  if h1 = sentinel
    let failed = failed + 1
  end
  if h2 = sentinel
    let failed = failed + 1
  end
  let level[k] = md
  let hold_error[k] = h1 - md
  if abs(h2 - h1) > droop
    let droop = abs(h2 - h1)
  end
  let k = k + 1
end

* bent part: largest distance from the least-squares line
let xmean = mean(level)
let ymean = mean(hold_error)
let slope = mean((level - xmean)*(hold_error - ymean))/mean((level - xmean)*(level - xmean))
let bend = vecmax(abs(hold_error - ymean - slope*(level - xmean)))

* DEVICE VOLTAGES
* Every MOS of the sampler as name, polarity (1 NMOS, -1 PMOS), drain, gate, source and body.
* The gate counts against source and drain alike. The body counts against either terminal,
* reverse (body below an NMOS terminal, above a PMOS one) and forward apart.
set devices = ( xclockp -1 xsah.baseclock trk vdd vdd
+ xclockn 1 xsah.baseclock trk vss vss
+ xs1p 1 inp xsah.gatep hp vss
+ xs1dummyp 1 hp xsah.baseclock hp vss
+ xchargep -1 vdd xsah.gatep xsah.topp xsah.topp
+ xpassp -1 xsah.topp xsah.controlp xsah.gatep xsah.topp
+ xbasefollowp -1 inp trkb xsah.basep inp
+ xcontrolfollowp 1 xsah.controlp xsah.gatep xsah.basep vss
+ xcontrolonp 1 xsah.controlp trk xsah.basep vss
+ xcontroloffp -1 xsah.controlp xsah.gatep vdd vdd
+ xholdp -1 xsah.stackp trkb vdd vdd
+ xguardp 1 xsah.gatep vdd xsah.stackp xsah.stackp
+ xresetp 1 xsah.stackp trkb xsah.basep xsah.basep
+ xbaseresetp 1 xsah.basep xsah.baseclock vss vss
+ xbasedropp 1 xsah.basep trkb vss vss
+ xs2p 1 xsah.bottomp bp vss vss
+ xs2dummyp 1 xsah.bottomp bpb xsah.bottomp vss
+ xs1n 1 inn xsah.gaten hn vss
+ xs1dummyn 1 hn xsah.baseclock hn vss
+ xchargen -1 vdd xsah.gaten xsah.topn xsah.topn
+ xpassn -1 xsah.topn xsah.controln xsah.gaten xsah.topn
+ xbasefollown -1 inn trkb xsah.basen inn
+ xcontrolfollown 1 xsah.controln xsah.gaten xsah.basen vss
+ xcontrolonn 1 xsah.controln trk xsah.basen vss
+ xcontroloffn -1 xsah.controln xsah.gaten vdd vdd
+ xholdn -1 xsah.stackn trkb vdd vdd
+ xguardn 1 xsah.gaten vdd xsah.stackn xsah.stackn
+ xresetn 1 xsah.stackn trkb xsah.basen xsah.basen
+ xbaseresetn 1 xsah.basen xsah.baseclock vss vss
+ xbasedropn 1 xsah.basen trkb vss vss
+ xs2n 1 xsah.bottomn bp vss vss
+ xs2dummyn 1 xsah.bottomn bpb xsah.bottomn vss )

let vds_max = 0
let vgs_max = 0
let vbs_max = 0
let vbs_forward = 0
set vds_device = none
set vgs_device = none
set vbs_device = none
set forward_device = none
let row = 0
let rows = $#devices / 6
while row < rows
  let column = 6*row + 1
  set name = $devices[$&column]
  let column = column + 1
  set kind = $devices[$&column]
  let column = column + 1
  set drain = $devices[$&column]
  let column = column + 1
  set gate = $devices[$&column]
  let column = column + 1
  set source = $devices[$&column]
  let column = column + 1
  set body = $devices[$&column]

  let dvds = -1
  let dvgs = -1
  let dvgd = -1
  let dsource = -1e3
  let ddrain = -1e3
  let dvds = vecmax(abs(v($drain) - v($source)))
  let dvgs = vecmax(abs(v($gate) - v($source)))
  let dvgd = vecmax(abs(v($gate) - v($drain)))
  if dvds < 0 | dvgs < 0 | dvgd < 0
    echo "no voltages for $name"
    let failed = failed + 1
  end
  if dvgd > dvgs
    let dvgs = dvgd
  end

  * body below an NMOS terminal or above a PMOS one is reverse
  let polarity = $kind
  let dsource = vecmax(polarity*(v($source) - v($body)))
  let ddrain = vecmax(polarity*(v($drain) - v($body)))
  let dreverse = dsource
  if ddrain > dsource
    let dreverse = ddrain
  end
  let dsource = -1e3
  let ddrain = -1e3
  let dsource = vecmax(polarity*(v($body) - v($source)))
  let ddrain = vecmax(polarity*(v($body) - v($drain)))
  let dforward = dsource
  if ddrain > dsource
    let dforward = ddrain
  end
  if dreverse < -100 | dforward < -100
    echo "no body voltages for $name"
    let failed = failed + 1
  end
  if dvds > vds_max
    let vds_max = dvds
    set vds_device = $name
  end
  if dvgs > vgs_max
    let vgs_max = dvgs
    set vgs_device = $name
  end
  if dreverse > vbs_max
    let vbs_max = dreverse
    set vbs_device = $name
  end
  if dforward > vbs_forward
    let vbs_forward = dforward
    set forward_device = $name
  end
  let row = row + 1
end
if rows <> 32
  let failed = failed + 1
end
echo "worst drain-source: $vds_device, gate: $vgs_device, body reverse: $vbs_device, body forward: $forward_device"

let track09 = 1e3*err09
let track15 = 1e3*err15
let bend_lsb = bend/lsb
let droop_lsb = droop/lsb
if failed = 0
  echo "track_err_09_mv = $&track09"
  echo "track_err_15_mv = $&track15"
  echo "hold_bend_lsb = $&bend_lsb"
  echo "droop_lsb = $&droop_lsb"
  echo "vds_max_v = $&vds_max"
  echo "vgs_max_v = $&vgs_max"
  echo "vbs_max_v = $&vbs_max"
  echo "vbs_forward_v = $&vbs_forward"
end
.endc

.end
