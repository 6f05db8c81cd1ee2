* didsar model characterisation: residue at the comparator from dc operating points, and noise

vdd vdd 0 {vdd}
vsup vsup 0 {vdd}
xiref iref vsup 0 iref_source

* HELD INPUT
* The VIC gates through 1 kohm a side around 1.2 V, as the vic bench drives them. The model adds
* the sampler's kT/C itself, so these two resistors make no noise.
vinp dp 0 1.2
vinn dn 0 1.2
rinp dp hp 1k noisy=0
rinn dn hn 1k noisy=0

* SEQUENCER LEVELS
* DAC parked at code 128, comparator idle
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

* noise reference only, 0 A at dc
inoise sump sumn dc 0 ac 1

.control
* loop variables live in the const plot, which every later analysis can see
setplot const
let level = 0
let rows = 0
let failed = 0
let pushed_noise_ua = 0
let pushed_up = 0
let pushed_down = 0
let moved_up = 0
let moved_down = 0
let residue_up = 0
let residue_down = 0
echo "# held differential (V), DAC code, residue (uA): sink current of sumn less that of sump" > model_residue.txt

* NOISE
* At zero input and code 128. The comparator decides on the preamplifier outputs, so their noise
* is referred back by the low-frequency gain from inoise, then to the residue by the residue that
* each pushed uA moves (below). The comparator is clocked and ngspice has no periodic noise, so
* this is an estimate.
op
let level = op1.v(vdd)
let residue = ((i(v.xfront.vsrcn) - i(v.xfront.vvicn)) - (i(v.xfront.vsrcp) - i(v.xfront.vvicp))) * 1e6
let held = op1.v(hp) - op1.v(hn)
echo "$&held 128 $&residue" >> model_residue.txt
let rows = rows + 1
noise v(xfront.xcomparator.pre_p, xfront.xcomparator.pre_n) inoise dec 10 10k 10g
setplot noise1
let gain = abs(onoise_spectrum[0] / inoise_spectrum[0])
setplot noise2
let pushed_noise_ua = onoise_total / noise1.gain * 1e6
setplot const

* REFERRAL
* inoise pushes 1 uA each way from sump to sumn, and the held input then moves the probed
* residue by about 4 uA each way, both read at the preamplifier outputs. The probes do not see
* inoise, so the ratio is the residue per pushed current, 2 by design.
alter inoise dc = 1u
op
let pushed_up = v(xfront.xcomparator.pre_p) - v(xfront.xcomparator.pre_n)
alter inoise dc = -1u
op
let pushed_down = v(xfront.xcomparator.pre_p) - v(xfront.xcomparator.pre_n)
alter inoise dc = 0
let side = 1.2 + 0.0047
alter vinp dc = $&side
let side = 1.2 - 0.0047
alter vinn dc = $&side
op
let moved_up = v(xfront.xcomparator.pre_p) - v(xfront.xcomparator.pre_n)
let residue_up = (i(v.xfront.vsrcn) - i(v.xfront.vvicn)) - (i(v.xfront.vsrcp) - i(v.xfront.vvicp))
let side = 1.2 - 0.0047
alter vinp dc = $&side
let side = 1.2 + 0.0047
alter vinn dc = $&side
op
let moved_down = v(xfront.xcomparator.pre_p) - v(xfront.xcomparator.pre_n)
let residue_down = (i(v.xfront.vsrcn) - i(v.xfront.vvicn)) - (i(v.xfront.vsrcp) - i(v.xfront.vvicp))
alter vinp dc = 1.2
alter vinn dc = 1.2
setplot const
let moved_ua = (residue_up - residue_down) * 1e6
let noise_referral = (pushed_up - pushed_down) / (moved_up - moved_down) * moved_ua / 2
let cmp_noise_ua = pushed_noise_ua * noise_referral
echo "referral_step_ua = $&moved_ua"
echo "noise_referral = $&noise_referral"
echo "cmp_noise_ua = $&cmp_noise_ua"

* VIC
* Code 128 over the full scale and a little beyond, 13 points with zero among them
foreach diff -0.63 -0.525 -0.42 -0.315 -0.21 -0.105 0.105 0.21 0.315 0.42 0.525 0.63
  let side = 1.2 + $diff / 2
  alter vinp dc = $&side
  let side = 1.2 - $diff / 2
  alter vinn dc = $&side
  op
  let residue = ((i(v.xfront.vsrcn) - i(v.xfront.vvicn)) - (i(v.xfront.vsrcp) - i(v.xfront.vvicp))) * 1e6
  let held = v(hp) - v(hn)
  echo "$&held 128 $&residue" >> model_residue.txt
  let rows = rows + 1
end

* DAC
* Code 0 and each bit but the MSB alone, at zero input
alter vinp dc = 1.2
alter vinn dc = 1.2
alter vb7 dc = 0
foreach code 0 1 2 4 8 16 32 64
  let weight = 64
  foreach bit 6 5 4 3 2 1 0
    if $code = weight
      alter vb$bit dc = $&level
    else
      alter vb$bit dc = 0
    end
    let weight = weight / 2
  end
  op
  let residue = ((i(v.xfront.vsrcn) - i(v.xfront.vvicn)) - (i(v.xfront.vsrcp) - i(v.xfront.vvicp))) * 1e6
  let held = v(hp) - v(hn)
  echo "$&held $code $&residue" >> model_residue.txt
  let rows = rows + 1
end
echo "residue_points = $&rows"
.endc
