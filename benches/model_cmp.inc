* didsar model characterisation: comparator threshold, delay and regeneration in the converter's front
* The runner sets centre (V), the input at which the dc residue at code 128 is zero, and step
* (V/uA), the input that moves that residue by 1 uA.

vdd vdd 0 {vdd}
vsup vsup 0 {vdd}
xiref iref vsup 0 iref_source

* INPUT
* One level a cycle, in uA of residue from the dc fit, changed 1 ns after each rising clock edge
* through 1 kohm a side. Cycles 1 to 9 climb through the threshold in 0.15 uA steps, and cycles
* 10 to 13 give each sign at 2 and 0.5 uA, each after a decision of the other sign.
.param l0=-0.6 l1=-0.6 l2=-0.45 l3=-0.3 l4=-0.15 l5=0 l6=0.15 l7=0.3 l8=0.45 l9=0.6
+ l10=-2 l11=2 l12=-0.5 l13=0.5
.param period=25n edge=0.5n
.param launch={edge/2 + logic_delay - 0.05n}
.func side(sign, level) {1.2 + sign * (centre + level * step) / 2}
vinp dp 0 pwl(0 {side(1, l0)}
+ {1*period+1n} {side(1, l0)} {1*period+1n+edge} {side(1, l1)}
+ {2*period+1n} {side(1, l1)} {2*period+1n+edge} {side(1, l2)}
+ {3*period+1n} {side(1, l2)} {3*period+1n+edge} {side(1, l3)}
+ {4*period+1n} {side(1, l3)} {4*period+1n+edge} {side(1, l4)}
+ {5*period+1n} {side(1, l4)} {5*period+1n+edge} {side(1, l5)}
+ {6*period+1n} {side(1, l5)} {6*period+1n+edge} {side(1, l6)}
+ {7*period+1n} {side(1, l6)} {7*period+1n+edge} {side(1, l7)}
+ {8*period+1n} {side(1, l7)} {8*period+1n+edge} {side(1, l8)}
+ {9*period+1n} {side(1, l8)} {9*period+1n+edge} {side(1, l9)}
+ {10*period+1n} {side(1, l9)} {10*period+1n+edge} {side(1, l10)}
+ {11*period+1n} {side(1, l10)} {11*period+1n+edge} {side(1, l11)}
+ {12*period+1n} {side(1, l11)} {12*period+1n+edge} {side(1, l12)}
+ {13*period+1n} {side(1, l12)} {13*period+1n+edge} {side(1, l13)})
vinn dn 0 pwl(0 {side(-1, l0)}
+ {1*period+1n} {side(-1, l0)} {1*period+1n+edge} {side(-1, l1)}
+ {2*period+1n} {side(-1, l1)} {2*period+1n+edge} {side(-1, l2)}
+ {3*period+1n} {side(-1, l2)} {3*period+1n+edge} {side(-1, l3)}
+ {4*period+1n} {side(-1, l3)} {4*period+1n+edge} {side(-1, l4)}
+ {5*period+1n} {side(-1, l4)} {5*period+1n+edge} {side(-1, l5)}
+ {6*period+1n} {side(-1, l5)} {6*period+1n+edge} {side(-1, l6)}
+ {7*period+1n} {side(-1, l6)} {7*period+1n+edge} {side(-1, l7)}
+ {8*period+1n} {side(-1, l7)} {8*period+1n+edge} {side(-1, l8)}
+ {9*period+1n} {side(-1, l8)} {9*period+1n+edge} {side(-1, l9)}
+ {10*period+1n} {side(-1, l9)} {10*period+1n+edge} {side(-1, l10)}
+ {11*period+1n} {side(-1, l10)} {11*period+1n+edge} {side(-1, l11)}
+ {12*period+1n} {side(-1, l11)} {12*period+1n+edge} {side(-1, l12)}
+ {13*period+1n} {side(-1, l12)} {13*period+1n+edge} {side(-1, l13)})
rinp dp inp 1k
rinn dn inn 1k

* SEQUENCER LEVELS
* One cycle of hold in cycle 0 charges the sampler's bootstrap capacitors, then it tracks
* throughout with the latch clocked and the DAC parked at code 128. trk_req moves logic_delay
* after the rising edges with the bridges' 0.1 ns edges.
vclk clkin 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rclk clkin clk 50
vperiod period 0 {period}
vtrk trkin 0 pwl(0 {vdd} {launch} {vdd} {launch+0.1n} 0 {period+launch} 0 {period+launch+0.1n} {vdd})
rtrk trkin trk_req 50
vpd pd 0 0
vboost boost 0 0
vcmpen cmp_en 0 {vdd}
vb7 b7 0 {vdd}
vb6 b6 0 0
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
xfront inp inn clk pd iref boost trk_req cmp_en b7 b6 b5 b4 b3 b2 b1 b0 cmp sump sumn vdd 0 front
ccmp cmp 0 5f

.control
save v(vdd) v(period) v(cmp) v(xfront.lat) v(xfront.hp) v(xfront.hn)
save v.xfront.vsrcp#branch v.xfront.vsrcn#branch v.xfront.vvicp#branch v.xfront.vvicn#branch
tran 0.1n 355n

let half = v(vdd)[0] / 2
let failed = 0
let sentinel = 1e3
let lat_sum = 0
let residue = ((v.xfront.vsrcn#branch - v.xfront.vvicn#branch) - (v.xfront.vsrcp#branch - v.xfront.vvicp#branch)) * 1e6
let held = v(xfront.hp) - v(xfront.hn)

* DECISIONS
* Residue and held input are averaged over the 0.5 ns that end 0.1 ns ahead of the latch edge,
* as the comparator bench does, because the node rings. The decision is read at the middle of
* the rising edge that ends the cycle, as the sequencer reads it. cmp changes only when the
* decision does, so the delay of a repeated decision is written as -1.
echo "# cycle, held differential (V), residue (uA), decision, latch edge to cmp (ns)" > model_decisions.txt
let cycle = 1
while cycle < 14
  let rise = cycle + 1
  let latch = sentinel
  meas tran latch when v(xfront.lat)=half rise=$&rise
  if latch = sentinel
    let failed = failed + 1
    break
  end
  let lat_sum = lat_sum + latch - (cycle + 0.5) * v(period)[0] - 0.25n
  let from = latch - 0.6n
  let to = latch - 0.1n
  let late = (cycle + 1) * v(period)[0] + 0.25n
  let next = late
  let at_residue = sentinel
  let at_held = sentinel
  let at_cmp = sentinel
  let before = sentinel
  meas tran at_residue avg residue from=$&from to=$&to
  meas tran at_held avg held from=$&from to=$&to
  meas tran at_cmp find v(cmp) at=$&late
  meas tran before find v(cmp) at=$&latch
  if (at_residue = sentinel) | (at_held = sentinel) | (at_cmp = sentinel) | (before = sentinel)
    let failed = failed + 1
  end
  let decision = 0
  if at_cmp > half
    let decision = 1
  end
  let delay = -1
  if (at_cmp - half) * (before - half) < 0
    let change = sentinel
    meas tran change when v(cmp)=half cross=1 from=$&latch to=$&next
    if change = sentinel
      let failed = failed + 1
    end
    let delay = (change - latch) * 1e9
  end
  echo "$&cycle $&at_held $&at_residue $&decision $&delay" >> model_decisions.txt
  let cycle = cycle + 1
end
* LATCH DELAY
* From the middle of each falling clock edge to the latch edge, the mean of the 13 cycles
let lat_delay_ns = lat_sum / 13 * 1e9
echo "lat_delay_ns = $&lat_delay_ns"
if failed = 0
  echo "decisions = 13"
end
.endc
