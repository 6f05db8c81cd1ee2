* didsar model characterisation: sampler tracking, gain and pedestal in the converter's front

vdd vdd 0 {vdd}
vsup vsup 0 {vdd}
xiref iref vsup 0 iref_source

* INPUT
* Through 1 kohm a side around 1.2 V with 0.5 ns edges: -0.6 V, a full-scale step to +0.6 V while
* tracking, then 0 and -0.6 V for the next two samples
vinp dp 0 dc 0.9 ac 1 pwl(0 0.9 35n 0.9 35.5n 1.5 104n 1.5 104.5n 1.2 179n 1.2 179.5n 0.9)
vinn dn 0 pwl(0 1.5 35n 1.5 35.5n 0.9 104n 0.9 104.5n 1.2 179n 1.2 179.5n 1.5)
rinp dp inp 1k
rinn dn inn 1k

* SEQUENCER LEVELS
* As in a conversion, one cycle of hold recharges the bootstrap capacitors and two cycles of
* tracking follow. trk_req moves logic_delay after the rising edges of a 40 MHz clock that the
* bench leaves stopped, with the bridges' 0.1 ns edges, so the samples are taken at about 77,
* 152 and 227 ns. The DAC is parked at code 128 and the comparator is idle.
.param period=25n edge=0.5n
.param launch={edge/2 + logic_delay - 0.05n}
vtrk trkin 0 pwl(0 {vdd} {launch} {vdd} {launch+0.1n} 0
+ {period+launch} 0 {period+launch+0.1n} {vdd} {3*period+launch} {vdd} {3*period+launch+0.1n} 0
+ {4*period+launch} 0 {4*period+launch+0.1n} {vdd} {6*period+launch} {vdd} {6*period+launch+0.1n} 0
+ {7*period+launch} 0 {7*period+launch+0.1n} {vdd} {9*period+launch} {vdd} {9*period+launch+0.1n} 0)
rtrk trkin trk_req 50
vclk clk 0 0
vpd pd 0 0
vboost boost 0 0
vcmpen cmp_en 0 0
vb7 b7 0 {vdd}
vb6 b6 0 0
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
xfront inp inn clk pd iref boost trk_req cmp_en b7 b6 b5 b4 b3 b2 b1 b0 cmp sump sumn vdd 0 front

.control
save v(dp) v(dn) v(inp) v(xfront.hp) v(xfront.hn)

* SAMPLING CAPACITANCE
* Capacitance at hp while tracking, from the current through the 1 kohm source at 1 MHz. It holds
* the sampling capacitor, the VIC gate and the wiring, which all share the kT/C noise.
ac lin 1 1meg 1meg
let current = (v(dp) - v(inp)) / 1k
let capacitance = imag(current / v(xfront.hp)) / (2 * pi * 1e6)

tran 0.1n 233n
let failed = 0
let sentinel = 1e3
let source = v(dp) - v(dn)
let held = v(xfront.hp) - v(xfront.hn)

* TRACKING
* The error after the step falls from 10 % to 1 % of the step in ln(10) time constants.
let error = source - held
let t10 = sentinel
let t1 = sentinel
meas tran t10 when error=0.12 fall=1 from=35.5n to=77n
meas tran t1 when error=0.012 fall=1 from=35.5n to=77n
if (t10 = sentinel) | (t1 = sentinel) | (t1 <= t10)
  let failed = failed + 1
end
let sah_tau_ns = (t1 - t10) / ln(10) * 1e9

* SAMPLES
* source differential at the sampling edge, held differential 5 ns after it
echo "# source differential (V), held differential (V)" > model_sah.txt
foreach edge 77e-9 152e-9 227e-9
  let at_source = sentinel
  let at_held = sentinel
  meas tran at_source find source at=$edge
  meas tran at_held find held at={$edge+5e-9}
  if (at_source = sentinel) | (at_held = sentinel)
    let failed = failed + 1
  end
  echo "$&at_source $&at_held" >> model_sah.txt
end

let sah_cap_pf = ac1.capacitance * 1e12
if (sah_cap_pf <= 0) | (sah_cap_pf > 100)
  let failed = failed + 1
end
if failed = 0
  echo "sah_tau_ns = $&sah_tau_ns"
  echo "sah_cap_pf = $&sah_cap_pf"
end
.endc
