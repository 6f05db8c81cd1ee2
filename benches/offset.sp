didsar offset: zero-input conversion with mismatch
.include analog/bias.spice
.include analog/clkgen.spice
.include analog/sah.spice
.include analog/vic.spice
.include analog/dac.spice
.include analog/sumnode.spice
.include analog/comparator.spice
.include analog/didsar_core.spice
.include analog/didsar.spice
.include benches/fixtures.inc

.model seq_cosim d_cosim simulation="$ROOT/build/cosim/seq_cosim.so" delay={cosim_delay}

vdd vdd 0 {vdd}
vsup vsup 0 {vdd}
xiref iref vsup 0 iref_source

* Reset ends before the second clock edge, start waits for the hold-off and the launch's
* recharge and tracking cycles, and four conversions follow, of -0.375, +0.125, -0.125 and
* +0.375 LSB at 213 LSB/V. Their mean code less 127 resolves the offset to a quarter LSB,
* where a zero input alone resolves one LSB.
vclk clkin 0 pulse(0 {vdd} 0 0.5n 0.5n 12n 25n)
rclk clkin clk 50
vrst rstin 0 pwl(0 0 12.5n 0 13n {vdd})
rrst rstin rst_n 50
vpd pdin 0 0
rpd pdin pd 50
vstart startin 0 {vdd}
rstart startin start 50
.param t0={41*25n}
.param d0={-0.375/213}
.param d1={0.125/213}
.param d2={-0.125/213}
.param d3={0.375/213}
vinp dp 0 pwl(0 {1.2+d0/2} {t0+100n} {1.2+d0/2} {t0+100.5n} {1.2+d1/2}
+ {t0+350n} {1.2+d1/2} {t0+350.5n} {1.2+d2/2} {t0+600n} {1.2+d2/2} {t0+600.5n} {1.2+d3/2})
vinn dn 0 pwl(0 {1.2-d0/2} {t0+100n} {1.2-d0/2} {t0+100.5n} {1.2-d1/2}
+ {t0+350n} {1.2-d1/2} {t0+350.5n} {1.2-d2/2} {t0+600n} {1.2-d2/2} {t0+600.5n} {1.2-d3/2})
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

.tran 0.5n 2050n

.control
save v(vdd) v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
run
let half = v(vdd)[0] / 2
echo "# code bits MSB first (V)" > offset_codes.txt
let rise = 1
while rise <= 4
  let tvalid = -1
  meas tran tvalid when v(valid)=half rise=$&rise
  if tvalid > 0
    let read = tvalid + 12.5n
    meas tran b7 find v(code7) at=$&read
    meas tran b6 find v(code6) at=$&read
    meas tran b5 find v(code5) at=$&read
    meas tran b4 find v(code4) at=$&read
    meas tran b3 find v(code3) at=$&read
    meas tran b2 find v(code2) at=$&read
    meas tran b1 find v(code1) at=$&read
    meas tran b0 find v(code0) at=$&read
    echo "$&b7 $&b6 $&b5 $&b4 $&b3 $&b2 $&b1 $&b0" >> offset_codes.txt
  end
  let rise = rise + 1
end
.endc
.end
