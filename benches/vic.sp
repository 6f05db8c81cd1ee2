didsar vic: transconductance, linearity and tail margin between its real neighbours
.include analog/bias.spice
.include analog/clkgen.spice
.include analog/vic.spice
.include analog/dac.spice
.include analog/sumnode.spice
.include analog/comparator.spice
.include benches/fixtures.inc

vdd vdd 0 {vdd}
vsup vsup 0 {vdd}
xiref iref vsup 0 iref_source

* INPUT
* Differential sweep around 1.2 V through 1 kohm a side into the VIC gates, which the sampler
* holds in a conversion
vdiff diff 0 0
bp dp 0 v = 1.2 + v(diff) / 2
bn dn 0 v = 1.2 - v(diff) / 2
rinp dp hp 1k
rinn dn hn 1k

* SEQUENCER LEVELS
* The DAC parks at code 128, so each side's residue stays within 128 uA over the sweep.
vclk clk 0 0
vpd pd 0 0
vboost boost 0 0
vtrk trk_req 0 {vdd}
vcmpen cmp_en 0 0
vb7 b7 0 {vdd}
vb6 b6 0 0
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
xfront hp hn clk pd iref boost trk_req cmp_en b7 b6 b5 b4 b3 b2 b1 b0 cmp sump sumn vdd 0 front_held

* TAIL REPLICAS
* Device probes do not survive extraction, so a bench copy of each tail, at the tail's gate and
* drain voltages, gives its saturation voltage.
bgate rgate 0 v = v(xfront.vbn)
bdrainp rdp 0 v = v(xfront.xvic.sp)
bdrainn rdn 0 v = v(xfront.xvic.sn)
xrepp rdp rgate 0 0 sky130_fd_pr__nfet_01v8 w=256 l=1 ad=74.24 as=74.24 pd=512.58 ps=512.58
xrepn rdn rgate 0 0 sky130_fd_pr__nfet_01v8 w=256 l=1 ad=74.24 as=74.24 pd=512.58 ps=512.58

.control
save v(diff) v.xfront.vvicp#branch v.xfront.vvicn#branch v.xiref.vsense#branch
save v(xfront.xvic.sp) v(xfront.xvic.sn)
save @m.xrepp.msky130_fd_pr__nfet_01v8[vdsat] @m.xrepn.msky130_fd_pr__nfet_01v8[vdsat]
let points = 0
dc vdiff -0.6 0.6 0.01
let points = length(v(diff))

if points = 121
  * least-squares line through the differential current
  let x = v(diff)
  let y = v.xfront.vvicp#branch - v.xfront.vvicn#branch
  let xmean = mean(x)
  let ymean = mean(y)
  let slope = mean((x - xmean)*(y - ymean))/mean((x - xmean)*(x - xmean))
  let residual = y - ymean - slope*(x - xmean)

  * Gm referred to a 20 uA reference, because the DAC unit scales with the same resistor
  let iref = abs(v.xiref.vsense#branch)
  let gm_raw = 1e6*slope/2
  let gm = gm_raw*20e-6/iref[0]
  let iref_ua = 1e6*iref[0]
  let lin = vecmax(abs(residual))/2e-6

  * tail margin at the sweep ends
  let marginp = v(xfront.xvic.sp) - @m.xrepp.msky130_fd_pr__nfet_01v8[vdsat]
  let marginn = v(xfront.xvic.sn) - @m.xrepn.msky130_fd_pr__nfet_01v8[vdsat]
  let ends = vector(4)
  let ends[0] = marginp[0]
  let ends[1] = marginp[120]
  let ends[2] = marginn[0]
  let ends[3] = marginn[120]
  let margin = vecmin(ends)

  echo "gm_uav = $&gm"
  echo "gm_raw_uav = $&gm_raw"
  echo "iref_ua = $&iref_ua"
  echo "lin_err_lsb = $&lin"
  echo "tail_margin_v = $&margin"
end
.endc

.end
