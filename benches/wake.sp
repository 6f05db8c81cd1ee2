didsar wake: first conversion 1 us after power-down is released, both clock phases
.include analog/bias.spice
.include analog/clkgen.spice
.include analog/sah.spice
.include analog/vic.spice
.include analog/dac.spice
.include analog/sumnode.spice
.include analog/comparator.spice
.include benches/fixtures.inc

.model seq_cosim d_cosim simulation="$ROOT/build/cosim/seq_cosim.so" delay={cosim_delay}

* TIMING
* Case 0 releases pd 0.45 ns before a rising clock edge (600.25 ns), case 1 0.45 ns after
* one (3025.25 ns). start rises 1 us after each release and stays high for three
* back-to-back conversions, then pd rises again.
.param wake0=599.8n
.param wake1=3025.7n

vdd vdd 0 {vdd}
vsup vsup 0 {vdd}
xiref iref vsup 0 iref_source

vclk clkin 0 pulse(0 {vdd} 0 0.5n 0.5n 12n 25n)
rclk clkin clk 50
vrst rstin 0 pwl(0 0 12.5n 0 13n {vdd})
rrst rstin rst_n 50
vpd pdin 0 pwl(0 {vdd} {wake0-0.25n} {vdd} {wake0+0.25n} 0 2400n 0 2400.5n {vdd}
+ {wake1-0.25n} {vdd} {wake1+0.25n} 0)
rpd pdin pd 50
vstart startin 0 pwl(0 0 {wake0+1u-0.25n} 0 {wake0+1u+0.25n} {vdd} 2200n {vdd} 2200.5n 0
+ {wake1+1u-0.25n} 0 {wake1+1u+0.25n} {vdd} 4650n {vdd} 4650.5n 0)
rstart startin start 50

* +0.52734375 V differential (bin centre of code 240 at 256 codes over 1.2 V), 1.2 V common
* mode, through 1 kohm a side. By hand it converts to 247 at 227 LSB/V and to 235 at 204 LSB/V,
* at least 3 LSB inside the top at every conversion gain the corners allow, and it still tests
* the parked DAC's recovery near the top of the range.
vinp dp 0 1.463671875
vinn dn 0 0.936328125
rinp dp inp 1k
rinn dn inn 1k

xdut inp inn clk rst_n pd start iref code7 code6 code5 code4 code3 code2 code1 code0 valid ready
+ vdd 0 didsar_probed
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

.tran 0.5n 4850n

.control
save v(vdd) v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
save v(xdut.xfront.lat) v(xdut.xfront.vbp)
save v.xdut.xfront.vsrcp#branch v.xdut.xfront.vsrcn#branch v.xdut.xfront.vvicp#branch v.xdut.xfront.vvicn#branch
save @m.xdut.xfront.xdac.xu7_0.msky130_fd_pr__pfet_01v8[id]
run

let half = v(vdd)[0] / 2
* Each sink carries what its node's source branch brings less what the VIC pair takes.
let sink_p = v.xdut.xfront.vsrcp#branch - v.xdut.xfront.vvicp#branch
let sink_n = v.xdut.xfront.vsrcn#branch - v.xdut.xfront.vvicn#branch
let unit = @m.xdut.xfront.xdac.xu7_0.msky130_fd_pr__pfet_01v8[id]
let residue = sink_n - sink_p
echo "# case, conversion after wake, code bits MSB first (V)" > wake_codes.txt
echo "# case, conversion after wake, residue at the last decision (A), DAC unit current (A), vbp (V)" > wake_residue.txt

* The case comes from the time of valid (pd rises again at 2400 ns), and conversions are
* counted within each case, so a missing conversion cannot move a code into the other case.
let rows = 0
let failed = 0
let settled0 = -1
let settled1 = -1
let count0 = 0
let count1 = 0
let rise = 1
while rise <= 6
  let tvalid = -1
  meas tran tvalid when v(valid)=half rise=$&rise
  if tvalid > 0
    let read = tvalid + 12.5n
    if tvalid < 2400n
      let case = 0
      let conversion = count0
      let count0 = count0 + 1
    else
      let case = 1
      let conversion = count1
      let count1 = count1 + 1
    end
    meas tran b7 find v(code7) at=$&read
    meas tran b6 find v(code6) at=$&read
    meas tran b5 find v(code5) at=$&read
    meas tran b4 find v(code4) at=$&read
    meas tran b3 find v(code3) at=$&read
    meas tran b2 find v(code2) at=$&read
    meas tran b1 find v(code1) at=$&read
    meas tran b0 find v(code0) at=$&read
    echo "$&case $&conversion $&b7 $&b6 $&b5 $&b4 $&b3 $&b2 $&b1 $&b0" >> wake_codes.txt

    * RESIDUE AT THE LAST DECISION
    * The LSB decision is latched on the last lat edge, 12.5 ns before valid rises. The sink
    * currents are read 0.2 ns ahead of it, before the latch kicks the sink gates. The DAC
    * unit and vbp are averaged over the eight decisions.
    let search = tvalid - 20n
    let tlatch = -1
    let sampled = -1
    let unit_mean = -1
    let vbp_mean = -1
    meas tran tlatch when v(xdut.xfront.lat)=half rise=1 td=$&search
    if tlatch < search | tlatch > tvalid
      let failed = failed + 1
    end
    let before = tlatch - 0.2n
    let start = tlatch - 175.2n
    meas tran sampled find residue at=$&before
    meas tran unit_mean avg unit from=$&start to=$&before
    meas tran vbp_mean avg v(xdut.xfront.vbp) from=$&start to=$&before
    if sampled = -1 | unit_mean <= 0 | vbp_mean <= 0
      let failed = failed + 1
    end
    echo "$&case $&conversion $&sampled $&unit_mean $&vbp_mean" >> wake_residue.txt
    if case = 0
      let settled0 = unit_mean
    else
      let settled1 = unit_mean
    end
    let rows = rows + 1
  end
  let rise = rise + 1
end
echo "conversions = $&rows"

* BIAS AT 700 NS
* DAC unit 700 ns after each release against the last conversion of its case
let unit0 = -1
let unit1 = -1
meas tran unit0 find unit at=1299.8n
meas tran unit1 find unit at=3725.7n
if unit0 <= 0 | unit1 <= 0 | rows < 6
  let failed = failed + 1
else
  let unit_700ns_pct = 100 * abs(unit0 / settled0 - 1)
  if 100 * abs(unit1 / settled1 - 1) > unit_700ns_pct
    let unit_700ns_pct = 100 * abs(unit1 / settled1 - 1)
  end
  echo "unit_700ns_pct = $&unit_700ns_pct"
end
if failed > 0
  echo "residue not measured at $&failed conversions" > wake_residue.txt
end
.endc
.end
