* didsar ramp testbench body: 16 conversions of a full-scale ramp, back to back

* RAMP INPUTS
* Bin centres (n - 127) / 213 V of the codes 1, 22, 43, 48, 69, 90, 111, 116, 137, 158, 163, 184,
* 204, 215, 226 and 253. The ends lie 1.8 LSB inside the full scale of +-0.6 V, and the low four
* bits take all sixteen values, so a crossed bit moves some codes.
.param v0=-0.591549
.param v1=-0.492958
.param v2=-0.394366
.param v3=-0.370892
.param v4=-0.272300
.param v5=-0.173709
.param v6=-0.075117
.param v7=-0.051643
.param v8=0.046948
.param v9=0.145540
.param v10=0.169014
.param v11=0.267606
.param v12=0.361502
.param v13=0.413146
.param v14=0.464789
.param v15=0.591549

* TIMING
* Reset ends before the second clock edge. The launch at the end of the wake hold-off, 39
* edges later, spends a recharge and a tracking cycle, so the first conversion's cycle 0
* starts at edge 41. Each input changes in cycle 4 of the conversion before.
.param edge=0.5n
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

vinp dp 0 pwl(
+ 0 {1.2+v0/2} {t0+4*period} {1.2+v0/2} {t0+4*period+edge} {1.2+v1/2}
+ {t0+14*period} {1.2+v1/2} {t0+14*period+edge} {1.2+v2/2}
+ {t0+24*period} {1.2+v2/2} {t0+24*period+edge} {1.2+v3/2}
+ {t0+34*period} {1.2+v3/2} {t0+34*period+edge} {1.2+v4/2}
+ {t0+44*period} {1.2+v4/2} {t0+44*period+edge} {1.2+v5/2}
+ {t0+54*period} {1.2+v5/2} {t0+54*period+edge} {1.2+v6/2}
+ {t0+64*period} {1.2+v6/2} {t0+64*period+edge} {1.2+v7/2}
+ {t0+74*period} {1.2+v7/2} {t0+74*period+edge} {1.2+v8/2}
+ {t0+84*period} {1.2+v8/2} {t0+84*period+edge} {1.2+v9/2}
+ {t0+94*period} {1.2+v9/2} {t0+94*period+edge} {1.2+v10/2}
+ {t0+104*period} {1.2+v10/2} {t0+104*period+edge} {1.2+v11/2}
+ {t0+114*period} {1.2+v11/2} {t0+114*period+edge} {1.2+v12/2}
+ {t0+124*period} {1.2+v12/2} {t0+124*period+edge} {1.2+v13/2}
+ {t0+134*period} {1.2+v13/2} {t0+134*period+edge} {1.2+v14/2}
+ {t0+144*period} {1.2+v14/2} {t0+144*period+edge} {1.2+v15/2})
vinn dn 0 pwl(
+ 0 {1.2-v0/2} {t0+4*period} {1.2-v0/2} {t0+4*period+edge} {1.2-v1/2}
+ {t0+14*period} {1.2-v1/2} {t0+14*period+edge} {1.2-v2/2}
+ {t0+24*period} {1.2-v2/2} {t0+24*period+edge} {1.2-v3/2}
+ {t0+34*period} {1.2-v3/2} {t0+34*period+edge} {1.2-v4/2}
+ {t0+44*period} {1.2-v4/2} {t0+44*period+edge} {1.2-v5/2}
+ {t0+54*period} {1.2-v5/2} {t0+54*period+edge} {1.2-v6/2}
+ {t0+64*period} {1.2-v6/2} {t0+64*period+edge} {1.2-v7/2}
+ {t0+74*period} {1.2-v7/2} {t0+74*period+edge} {1.2-v8/2}
+ {t0+84*period} {1.2-v8/2} {t0+84*period+edge} {1.2-v9/2}
+ {t0+94*period} {1.2-v9/2} {t0+94*period+edge} {1.2-v10/2}
+ {t0+104*period} {1.2-v10/2} {t0+104*period+edge} {1.2-v11/2}
+ {t0+114*period} {1.2-v11/2} {t0+114*period+edge} {1.2-v12/2}
+ {t0+124*period} {1.2-v12/2} {t0+124*period+edge} {1.2-v13/2}
+ {t0+134*period} {1.2-v13/2} {t0+134*period+edge} {1.2-v14/2}
+ {t0+144*period} {1.2-v14/2} {t0+144*period+edge} {1.2-v15/2})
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
cready ready 0 5f

* 201 cycles: the hold-off, the launch and sixteen conversions
.tran 0.5n {201*period}

.control
save v(period) v(dp) v(dn) v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) i(vdd) v(vdd) v(xdut.xcore.sump) v(xdut.xcore.sumn)
run

let period = v(period)[0]
let half = v(vdd)[0] / 2
let t0 = 41 * period
echo "# differential input (V), code bits MSB first (V)" > ramp_codes.txt
let k = 0
let good = 0
while k < 16
  let sample = t0 + (10 * k + 1) * period - 0.25n
  let expected = t0 + (10 * k + 9) * period
  let rise = k + 1
  let tvalid = -1
  meas tran tvalid when v(valid)=half rise=$&rise
  meas tran vp find v(dp) at=$&sample
  meas tran vn find v(dn) at=$&sample
  let read = expected + period / 2
  if abs(tvalid - expected) < period / 4
    let vd = vp - vn
    meas tran b7 find v(code7) at=$&read
    meas tran b6 find v(code6) at=$&read
    meas tran b5 find v(code5) at=$&read
    meas tran b4 find v(code4) at=$&read
    meas tran b3 find v(code3) at=$&read
    meas tran b2 find v(code2) at=$&read
    meas tran b1 find v(code1) at=$&read
    meas tran b0 find v(code0) at=$&read
    echo "$&vd $&b7 $&b6 $&b5 $&b4 $&b3 $&b2 $&b1 $&b0" >> ramp_codes.txt
    let good = good + 1
  else
    echo "conversion $&k: valid at $&tvalid, expected $&expected"
  end
  let k = k + 1
end

* POWER
* Macro supply only: the reference mirror and the input sources have their own supplies.
let tstart = t0
let tstop = 201 * period
meas tran idd avg i(vdd) from=$&tstart to=$&tstop
let power_mw = -idd * v(vdd)[0] * 1e3
if good = 16
  echo "power_mw = $&power_mw"
end

* SUMMING NODES
* Lowest and highest node voltage from the first sample to the end, park steps included.
let sentinel = 1e3
let sump_min = sentinel
let sump_max = sentinel
let sumn_min = sentinel
let sumn_max = sentinel
meas tran sump_min min v(xdut.xcore.sump) from=$&tstart to=$&tstop
meas tran sump_max max v(xdut.xcore.sump) from=$&tstart to=$&tstop
meas tran sumn_min min v(xdut.xcore.sumn) from=$&tstart to=$&tstop
meas tran sumn_max max v(xdut.xcore.sumn) from=$&tstart to=$&tstop
if (sump_min < sentinel) & (sump_max < sentinel) & (sumn_min < sentinel) & (sumn_max < sentinel)
  let sum_min_v = min(sump_min, sumn_min)
  let sum_max_v = max(sump_max, sumn_max)
  echo "sum_min_v = $&sum_min_v"
  echo "sum_max_v = $&sum_max_v"
end
.endc
.end
