* didsar sine testbench body: 64 conversions of a near-Nyquist coherent sine, codes and held values

.model seq_cosim d_cosim simulation="$ROOT/build/cosim/seq_cosim.so" delay={cosim_delay}
.param period=25n

* INPUT
* 31 cycles in 64 conversions (1.9375 MHz at 4 MS/s), 0.58 V peak differential around 1.2 V.
* The samples fall on a 5.625 degree grid of phases, and the phase keeps every one of them
* about 2.8 degrees off the zero crossings, where the input sits on a code edge. The sine is
* delayed by the launch's two cycles, so every sample keeps its phase.
.param fin=1.9375e6
.param peak=0.58
.param phase=3

* TIMING
* Reset ends before the second clock edge. The launch at the end of the wake hold-off, 39
* edges later, spends a recharge and a tracking cycle, so the first conversion's cycle 0
* starts at edge 41. Conversions run back to back, 10 cycles each.
.param edge=0.5n
.param lead={2*period}
.param t0={41*period}
vperiod period 0 {period}

vdd vdd 0 {vdd}
vsup vsup 0 {vdd}
xiref iref vsup 0 iref_source

vclk clkin 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rclk clkin clk 50
vrst rstin 0 pwl(0 0 {period/2} 0 {period/2+edge} {vdd})
rrst rstin rst_n 50
vpd pdin 0 0
rpd pdin pd 50
vstart startin 0 {vdd}
rstart startin start 50

vinp dp 0 sin(1.2 {peak/2} {fin} {lead} 0 {phase})
vinn dn 0 sin(1.2 {-peak/2} {fin} {lead} 0 {phase})
rinp dp inp 1k
rinn dn inn 1k

xdut inp inn clk rst_n pd start iref code7 code6 code5 code4 code3 code2 code1 code0 valid ready
+ vdd 0 didsar
ccode7 code7 0 5f
ccode6 code6 0 5f
ccode5 code5 0 5f
ccode4 code4 0 5f
ccode3 code3 0 5f
ccode2 code2 0 5f
ccode1 code1 0 5f
ccode0 code0 0 5f
cvalid valid 0 5f

* 681 cycles: the hold-off, the launch and 64 conversions
.tran 0.5n {681*period}

.control
save v(period) v(vdd) v(dp) v(dn) v(xdut.xcore.hp) v(xdut.xcore.hn) v(valid)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
run

* CODES
* The input is read at the sampling instant, the held value in the first bit cycle.
let period = v(period)[0]
let half = v(vdd)[0] / 2
let t0 = 41 * period
echo "# differential input (V), held differential (V), code bits MSB first (V)" > sine_codes.txt
let k = 0
let good = 0
while k < 64
  let sample = t0 + (10 * k + 1) * period - 0.25n
  let held = t0 + (10 * k + 2) * period
  let expected = t0 + (10 * k + 9) * period
  let rise = k + 1
  let tvalid = -1
  meas tran tvalid when v(valid)=half rise=$&rise
  meas tran vp find v(dp) at=$&sample
  meas tran vn find v(dn) at=$&sample
  meas tran hp find v(xdut.xcore.hp) at=$&held
  meas tran hn find v(xdut.xcore.hn) at=$&held
  let read = expected + period / 2
  if abs(tvalid - expected) < period / 4
    let vd = vp - vn
    let hd = hp - hn
    meas tran b7 find v(code7) at=$&read
    meas tran b6 find v(code6) at=$&read
    meas tran b5 find v(code5) at=$&read
    meas tran b4 find v(code4) at=$&read
    meas tran b3 find v(code3) at=$&read
    meas tran b2 find v(code2) at=$&read
    meas tran b1 find v(code1) at=$&read
    meas tran b0 find v(code0) at=$&read
    echo "$&vd $&hd $&b7 $&b6 $&b5 $&b4 $&b3 $&b2 $&b1 $&b0" >> sine_codes.txt
    let good = good + 1
  else
    echo "conversion $&k: valid at $&tvalid, expected $&expected"
  end
  let k = k + 1
end
echo "conversions = $&good"
.endc
