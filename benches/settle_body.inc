* didsar settle testbench body: residue at each latch edge of two conversions against its settled value

vdd vdd 0 {vdd}
vsup vsup 0 {vdd}
xiref iref vsup 0 iref_source

* TIMING
* Each trial code of a conversion is held for four cycles, so that the residue at the first
* latch edge after the step can be held against the one three cycles later. The sequencer's
* levels move logic_delay after the rising edges with the bridges' 0.1 ns edges, through 50 ohm.
.param period=25n edge=0.5n hold=4
.param launch={edge/2 + logic_delay - 0.05n}
.param sample_a={3*period + launch}
.param sample_b={(5 + 8*hold)*period + launch}
.param park_b={(3 + 8*hold)*period + launch}
.func at(cycle) {cycle*period + launch}
vperiod period 0 {period}
vhold hold 0 {hold}
vlaunch launch 0 {launch + 0.05n}

* INPUT
* Bin centres of codes 171 (1010_1011) and 85 (0101_0101) at 213 LSB/V, so that the two
* conversions take every step size once in each direction. The input moves while the sampler
* tracks between them.
.param vin_a={(171 - 127) / 213} vin_b={(85 - 127) / 213}
vinp dp 0 pwl(0 {1.2 + vin_a/2} {park_b} {1.2 + vin_a/2} {park_b + edge} {1.2 + vin_b/2})
vinn dn 0 pwl(0 {1.2 - vin_a/2} {park_b} {1.2 - vin_a/2} {park_b + edge} {1.2 - vin_b/2})
rinp dp inp 1k
rinn dn inn 1k

vclk clkin 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rclk clkin clk 50
vpd pd 0 0
vboost boost 0 0

* SEQUENCER LEVELS
* Cycle 0 recharges the bootstrap capacitors, cycles 1 and 2 track, and conversion A samples at
* the start of cycle 3. The DAC returns to 1000_0000 for the two tracking cycles before B.
vtrk trkin 0 pwl(0 {vdd} {at(0)} {vdd} {at(0)+0.1n} 0 {at(1)} 0 {at(1)+0.1n} {vdd}
+ {sample_a} {vdd} {sample_a+0.1n} 0 {park_b} 0 {park_b+0.1n} {vdd} {sample_b} {vdd} {sample_b+0.1n} 0)
rtrk trkin trk_req 50
vcmpen cmpenin 0 pwl(0 0 {sample_a} 0 {sample_a+0.1n} {vdd} {park_b} {vdd} {park_b+0.1n} 0
+ {sample_b} 0 {sample_b+0.1n} {vdd})
rcmpen cmpenin cmp_en 50

* Codes of A from cycle 3: 128, 192, 160, 176, 168, 172, 170, 171; of B: 128, 64, 96, 80, 88,
* 84, 86, 85. Each level lists the holds at which it changes.
.func ta(k) {at(3 + k*hold)}
.func tb(k) {at(5 + (8 + k)*hold)}
vb7 b7in 0 pwl(0 {vdd} {tb(1)} {vdd} {tb(1)+0.1n} 0)
vb6 b6in 0 pwl(0 0 {ta(1)} 0 {ta(1)+0.1n} {vdd} {ta(2)} {vdd} {ta(2)+0.1n} 0
+ {tb(1)} 0 {tb(1)+0.1n} {vdd})
vb5 b5in 0 pwl(0 0 {ta(2)} 0 {ta(2)+0.1n} {vdd} {park_b} {vdd} {park_b+0.1n} 0
+ {tb(2)} 0 {tb(2)+0.1n} {vdd} {tb(3)} {vdd} {tb(3)+0.1n} 0)
vb4 b4in 0 pwl(0 0 {ta(3)} 0 {ta(3)+0.1n} {vdd} {ta(4)} {vdd} {ta(4)+0.1n} 0
+ {tb(3)} 0 {tb(3)+0.1n} {vdd})
vb3 b3in 0 pwl(0 0 {ta(4)} 0 {ta(4)+0.1n} {vdd} {park_b} {vdd} {park_b+0.1n} 0
+ {tb(4)} 0 {tb(4)+0.1n} {vdd} {tb(5)} {vdd} {tb(5)+0.1n} 0)
vb2 b2in 0 pwl(0 0 {ta(5)} 0 {ta(5)+0.1n} {vdd} {ta(6)} {vdd} {ta(6)+0.1n} 0
+ {tb(5)} 0 {tb(5)+0.1n} {vdd})
vb1 b1in 0 pwl(0 0 {ta(6)} 0 {ta(6)+0.1n} {vdd} {park_b} {vdd} {park_b+0.1n} 0
+ {tb(6)} 0 {tb(6)+0.1n} {vdd} {tb(7)} {vdd} {tb(7)+0.1n} 0)
vb0 b0in 0 pwl(0 0 {ta(7)} 0 {ta(7)+0.1n} {vdd} {park_b} {vdd} {park_b+0.1n} 0
+ {tb(7)} 0 {tb(7)+0.1n} {vdd})
rb7 b7in b7 50
rb6 b6in b6 50
rb5 b5in b5 50
rb4 b4in b4 50
rb3 b3in b3 50
rb2 b2in b2 50
rb1 b1in b1 50
rb0 b0in b0 50

xfront inp inn clk pd iref boost trk_req cmp_en b7 b6 b5 b4 b3 b2 b1 b0 cmp sump sumn vdd 0 front
ccmp cmp 0 5f

.control
save v(vdd) v(period) v(hold) v(launch) v(xfront.lat)
save v.xfront.vsrcp#branch v.xfront.vsrcn#branch v.xfront.vvicp#branch v.xfront.vvicn#branch
* 69 cycles: three before A, two of tracking before B and sixteen holds
tran 0.05n 1725n

let half = v(vdd)[0] / 2
let period = v(period)[0]
let hold = v(hold)[0]
let sentinel = 1e3
let failed = 0
let residue = ((v.xfront.vsrcn#branch - v.xfront.vvicn#branch) - (v.xfront.vsrcp#branch - v.xfront.vvicp#branch)) * 1e6

* RESIDUE AT THE LATCH EDGES
* The mean over the 0.3 ns before each edge of lat, because the node rings from one time point
* to the next.
let cycles = 5 + 16 * hold
let park = 3 + 8 * hold
let edges = vector(cycles)
let at_edge = vector(cycles)
* The two tracking cycles before B have no latch edge.
let cycle = 3
while cycle < cycles
  if cycle = park
    let cycle = cycle + 2
  end
  let from = cycle * period
  let to = from + period
  let edge = sentinel
  meas tran edge when v(xfront.lat)=half rise=1 from=$&from to=$&to
  if edge = sentinel
    let failed = failed + 1
    echo "no latch edge in cycle $&cycle"
  else
    let before = edge - 0.3n
    let mean = sentinel
    meas tran mean avg residue from=$&before to=$&edge
    if mean = sentinel
      let failed = failed + 1
    end
    let edges[cycle] = edge
    let at_edge[cycle] = mean
  end
  let cycle = cycle + 1
end

* STEPS
* Step n starts in cycle 3 + 4 n of A (n = 0 to 7) or 3 + 4 n + 2 of B (n = 8 to 15). Step 0
* of each conversion is the first decision after the sampling edge, the others are DAC steps
* of 64 down to 1 unit. The settled value is the residue at the last edge of the hold, and the
* drift from the edge before it shows what is left.
echo "# step, conversion, units, step (uA), error at the first edge (uA), part of the step still to come, drift (uA)" > settle_steps.txt
let settle_err_ua = 0
let worst_frac = vector(7) * 0
let n = 0
while n < 16
  let first = 3 + n * hold
  let conversion = 0
  if n > 7
    let first = first + 2
    let conversion = 1
  end
  let k = n - 8 * conversion
  let units = 0
  if k > 0
    let units = 2 ^ (7 - k)
  end
  let last = first + hold - 1
  let error = at_edge[first] - at_edge[last]
  let drift = at_edge[last] - at_edge[last - 1]
  let step = 0
  let fraction = 0
  if k > 0
    let step = at_edge[last] - at_edge[first - 1]
    let fraction = -error / step
    let size = k - 1
    if abs(fraction) > abs(worst_frac[size])
      let worst_frac[size] = fraction
    end
  end
  let n_units = units
  echo "$&n $&conversion $&n_units $&step $&error $&fraction $&drift" >> settle_steps.txt
  echo settle_step{$&n}_err_ua = $&error
  if abs(error) > settle_err_ua
    let settle_err_ua = abs(error)
  end
  let n = n + 1
end

* MODEL
* The time from the middle of the b edge to the latch edge, the part of each step still to
* come at the latch edge (the larger of the two directions at each size, negative for an
* overshoot), and the single-pole time constant that leaves that part.
let size = 0
while size < 7
  let units = 2 ^ (6 - size)
  let fraction = worst_frac[size]
  let first = 3 + (size + 1) * hold
  let start = first * period + v(launch)[0]
  let tau_ns = 0
  if (abs(fraction) > 0) & (abs(fraction) < 1)
    let tau_ns = (edges[first] - start) / ln(1 / abs(fraction)) * 1e9
  end
  if size = 0
    let settle_time_ns = (edges[first] - start) * 1e9
    echo "settle_time_ns = $&settle_time_ns"
  end
  echo settle_frac_{$&units} = $&fraction
  echo settle_tau_{$&units}_ns = $&tau_ns
  let size = size + 1
end

if failed = 0
  echo "settle_err_ua = $&settle_err_ua"
end
.endc
