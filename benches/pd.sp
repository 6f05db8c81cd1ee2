didsar pd: supply current in power-down with the clock running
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

* power-down from the start, clock running, no conversion requested
vclk clkin 0 pulse(0 {vdd} 0 0.5n 0.5n 12n 25n)
rclk clkin clk 50
vrst rstin 0 {vdd}
rrst rstin rst_n 50
vpd pdin 0 {vdd}
rpd pdin pd 50
vstart startin 0 0
rstart startin start 50
vinp dp 0 1.2
vinn dn 0 1.2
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

.control
save v(vdd) i(vdd)
tran 0.5n 400n
* The supply sources current, so i(vdd) is negative. A failed measure keeps the start value.
* At the cold crossings the average is a fraction of a nA into vdd, which prints as negative.
let idd = 1e3
meas tran idd avg i(vdd) from=200n to=400n
if idd < 1
  let idd_ua = -idd * 1e6
  echo "idd_ua = $&idd_ua"
end
.endc
.end
