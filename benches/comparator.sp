didsar comparator: decision time for a 0.5 uA differential input of either sign
.include analog/bias.spice
.include analog/clkgen.spice
.include analog/sah.spice
.include analog/vic.spice
.include analog/dac.spice
.include analog/sumnode.spice
.include analog/comparator.spice
.include benches/fixtures.inc

vdd vdd 0 {vdd}
vsup vsup 0 {vdd}
xiref iref vsup 0 iref_source

* INPUT
* +-0.25 LSB of differential input against codes 128 and 127 leaves -0.5 and +0.5 uA at
* the sinks, through 1 kohm a side at 1.2 V common mode. The sign changes at 75 ns. The
* shifts correct each input for the corner (control section).
.param half_lsb={0.25 / 213}
.param shift_neg=0
.param shift_pos=0
vinp dp 0 pwl(0 {1.2 + (half_lsb + shift_neg) / 2} 75n {1.2 + (half_lsb + shift_neg) / 2}
+ 75.5n {1.2 + (shift_pos - half_lsb) / 2})
vinn dn 0 pwl(0 {1.2 - (half_lsb + shift_neg) / 2} 75n {1.2 - (half_lsb + shift_neg) / 2}
+ 75.5n {1.2 - (shift_pos - half_lsb) / 2})
rinp dp inp 1k
rinn dn inn 1k

* SEQUENCER LEVELS
* A low pulse in cycle 0 charges the sampler's bootstrap capacitor, then it tracks throughout
* with the latch enabled. Code 64 stands from the start, and 128, 192 and 127 follow
* logic_delay after the rising edges of cycles 2, 3 and 4, with the bridges' 0.1 ns edges, so
* each small decision follows a large one of the other sign.
.param period=25n edge=0.5n
.param launch={edge/2 + logic_delay - 0.05n}
vclk clkin 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rclk clkin clk 50
vpd pd 0 0
vboost boost 0 0
vtrk trk_req 0 pwl(0 {vdd} {launch} {vdd} {launch+0.1n} 0 {period+launch} 0 {period+launch+0.1n} {vdd})
vcmpen cmp_en 0 {vdd}
vb7 b7 0 pwl(0 0 {2*period+launch} 0 {2*period+launch+0.1n} {vdd}
+ {4*period+launch} {vdd} {4*period+launch+0.1n} 0)
vb6 b6 0 pwl(0 {vdd} {2*period+launch} {vdd} {2*period+launch+0.1n} 0
+ {3*period+launch} 0 {3*period+launch+0.1n} {vdd})
vb5 b5 0 pwl(0 0 {4*period+launch} 0 {4*period+launch+0.1n} {vdd})
vb4 b4 0 pwl(0 0 {4*period+launch} 0 {4*period+launch+0.1n} {vdd})
vb3 b3 0 pwl(0 0 {4*period+launch} 0 {4*period+launch+0.1n} {vdd})
vb2 b2 0 pwl(0 0 {4*period+launch} 0 {4*period+launch+0.1n} {vdd})
vb1 b1 0 pwl(0 0 {4*period+launch} 0 {4*period+launch+0.1n} {vdd})
vb0 b0 0 pwl(0 0 {4*period+launch} 0 {4*period+launch+0.1n} {vdd})
xfront inp inn clk pd iref boost trk_req cmp_en b7 b6 b5 b4 b3 b2 b1 b0 cmp sump sumn vdd 0 front
ccmp cmp 0 5f

.control
save v(vdd) v(xfront.lat) v(cmp) v.xfront.vsrcp#branch v.xfront.vsrcn#branch v.xfront.vvicp#branch v.xfront.vvicn#branch

* INPUT CORRECTION
* The step between codes 127 and 128 is not 2 uA at every corner, and the conversion gain is not
* 213 LSB/V, so one correction at that gain left 0.83 to 0.92 uA at ss_hot and ff_hot. A first
* run measures the sink difference before each latch edge at no shift, a second at the shift
* that 213 LSB/V gives, and a secant step between the two places the third, measured run.
* The probe difference alternates by about 1.5 uA from one time point to the next while the
* node rings, and the residue still moves by about 2 uA/ns 1 ns ahead of the edge at ss_hot,
* so it is averaged over the 0.5 ns that end 0.1 ns ahead of the edge, before the latch kicks.
* Correction values live in the const plot, which every later run can see.
setplot const
let first_neg = 0
let first_pos = 0
let second_neg = 0
let second_pos = 0
let shift_neg = 0
let shift_pos = 0
let pass = 0
while pass < 2
  tran 50p 125n
  let half = v(vdd)[0] / 2
  let difference = ((v.xfront.vsrcn#branch - v.xfront.vvicn#branch) - (v.xfront.vsrcp#branch - v.xfront.vvicp#branch))
  meas tran edge_neg when v(xfront.lat)=half rise=3
  meas tran edge_pos when v(xfront.lat)=half rise=5
  let from_neg = edge_neg - 0.6n
  let to_neg = edge_neg - 0.1n
  let from_pos = edge_pos - 0.6n
  let to_pos = edge_pos - 0.1n
  let at_neg = 1
  let at_pos = 1
  meas tran at_neg avg difference from=$&from_neg to=$&to_neg
  meas tran at_pos avg difference from=$&from_pos to=$&to_pos
  if (at_neg = 1) | (at_pos = 1)
    echo "no sink difference in correction run $&pass"
    break
  end
  if pass = 0
    let first_neg = at_neg
    let first_pos = at_pos
    let shift_neg = (-0.5e-6 - at_neg) / (2e-6 * 213)
    let shift_pos = (0.5e-6 - at_pos) / (2e-6 * 213)
  else
    let second_neg = at_neg
    let second_pos = at_pos
    let shift_neg = shift_neg + (-0.5e-6 - at_neg) * shift_neg / (at_neg - first_neg)
    let shift_pos = shift_pos + (0.5e-6 - at_pos) * shift_pos / (at_pos - first_pos)
  end
  alterparam shift_neg = $&shift_neg
  alterparam shift_pos = $&shift_pos
  reset
  let pass = pass + 1
end
let first_neg_ua = first_neg * 1e6
let first_pos_ua = first_pos * 1e6
let second_neg_ua = second_neg * 1e6
let second_pos_ua = second_pos * 1e6
echo "first_neg_ua = $&first_neg_ua"
echo "first_pos_ua = $&first_pos_ua"
echo "second_neg_ua = $&second_neg_ua"
echo "second_pos_ua = $&second_pos_ua"
tran 50p 125n

* DECISIONS
* cmp falls in cycle 2 (sump sink larger by 0.5 uA) and rises in cycle 4.
let half = v(vdd)[0] / 2
let lat_neg = -1
let cmp_neg = -1
let lat_pos = -1
let cmp_pos = -1
let cmp_before_neg = half
let cmp_before_pos = half
meas tran lat_neg when v(xfront.lat)=half rise=3
meas tran cmp_neg when v(cmp)=half fall=1 from=62n to=75n
meas tran lat_pos when v(xfront.lat)=half rise=5
meas tran cmp_pos when v(cmp)=half rise=1 from=112n to=125n
meas tran cmp_before_neg find v(cmp) at=62n
meas tran cmp_before_pos find v(cmp) at=112n

* SINK CURRENTS
* sink = common-mode and DAC probe less VIC probe, averaged as in the first run
let sink_p = v.xfront.vsrcp#branch - v.xfront.vvicp#branch
let sink_n = v.xfront.vsrcn#branch - v.xfront.vvicn#branch
let from_neg = lat_neg - 0.6n
let to_neg = lat_neg - 0.1n
let from_pos = lat_pos - 0.6n
let to_pos = lat_pos - 0.1n
meas tran sink_p_neg avg sink_p from=$&from_neg to=$&to_neg
meas tran sink_n_neg avg sink_n from=$&from_neg to=$&to_neg
meas tran sink_p_pos avg sink_p from=$&from_pos to=$&to_pos
meas tran sink_n_pos avg sink_n from=$&from_pos to=$&to_pos
let sink_p_ua = sink_p_pos * 1e6
let sink_n_ua = sink_n_pos * 1e6
let sink_diff_neg_ua = (sink_n_neg - sink_p_neg) * 1e6
let sink_diff_pos_ua = (sink_n_pos - sink_p_pos) * 1e6
echo "sink_p_ua = $&sink_p_ua"
echo "sink_n_ua = $&sink_n_ua"
echo "sink_diff_neg_ua = $&sink_diff_neg_ua"
echo "sink_diff_pos_ua = $&sink_diff_pos_ua"

* FIGURE
* A sign with no correct decision before the next rising edge counts the whole 12.5 ns.
let t_neg_ns = 12.5
let t_pos_ns = 12.5
if (cmp_neg gt lat_neg) & (cmp_before_neg gt half)
  let t_neg_ns = (cmp_neg - lat_neg) * 1e9
end
if (cmp_pos gt lat_pos) & (cmp_before_pos lt half)
  let t_pos_ns = (cmp_pos - lat_pos) * 1e9
end
let t_resolve_ns = t_pos_ns
if t_neg_ns gt t_pos_ns
  let t_resolve_ns = t_neg_ns
end
echo "t_neg_ns = $&t_neg_ns"
echo "t_pos_ns = $&t_pos_ns"

* APPLIED DIFFERENCE
* The figure stands only when each sign's sink difference lies within 5 % of 0.5 uA.
let applied_error_ua = abs(sink_diff_neg_ua + 0.5)
if abs(sink_diff_pos_ua - 0.5) gt applied_error_ua
  let applied_error_ua = abs(sink_diff_pos_ua - 0.5)
end
echo "applied_error_ua = $&applied_error_ua"
if applied_error_ua le 0.025
  echo "t_resolve_ns = $&t_resolve_ns"
else
  echo "applied sink difference is off 0.5 uA by more than 5 %, so t_resolve_ns is not given"
end
* SLACK
* Time from the slower decision to the rising edge that reads it (mid-rail at 75.25 and
* 125.25 ns), less the 50 ps of the sequencer's input bridge
if (t_neg_ns < 12.5) & (t_pos_ns < 12.5)
  let slack_neg_ns = (75.25n - cmp_neg - 50p) * 1e9
  let slack_pos_ns = (125.25n - cmp_pos - 50p) * 1e9
  let slack_ns = slack_pos_ns
  if slack_neg_ns lt slack_pos_ns
    let slack_ns = slack_neg_ns
  end
  let latch_after_clock_ns = (lat_neg - 50.25n) * 1e9
  echo "latch_after_clock_ns = $&latch_after_clock_ns"
  echo "slack_ns = $&slack_ns"
end
.endc
.end
