didsar comparator offset: sink difference at the decision threshold, comparator alone
.include analog/comparator.spice

* BIAS
* The bias block's vbcmp and vsum at tt without mismatch, as sources, so that no other block
* draws mismatch and the deck holds at tt only.
vdd vdd 0 {vdd}
vbcmp vbcmp 0 0.71766
vsum vsum 0 1.0708

* SUMMING NODES
* Ib plus half the difference into each node from ideal sources, so only the comparator's own
* matching shows. A positive difference loads the sumn sink more.
isump vdd sump 200u
isumn vdd sumn 200u
csump sump 0 1p
csumn sumn 0 1p

vlat lat 0 pwl(0 0 5n 0 5.1n {vdd})
xc sump sumn vsum lat cmp vbcmp vdd 0 comparator
ccmp cmp 0 5f

* THRESHOLD SEARCH
* Each trial starts from the operating point at its difference and reads the latch 4 ns after
* lat rises. out_p wins above the threshold. Thirteen halvings of +-40 uA leave 10 nA.
.control
save v(xc.out_p) v(xc.out_n)
* A failed meas keeps the old value, so each starts at a sentinel below ground.
let failed = 0
let low = -40u
let high = 40u
let step = 0
while step < 13
  let middle = (low + high) / 2
  alter isump dc = 200u - middle / 2
  alter isumn dc = 200u + middle / 2
  tran 20p 9n
  let out_p = -1
  let out_n = -1
  meas tran out_p find v(xc.out_p) at=9n
  meas tran out_n find v(xc.out_n) at=9n
  if (out_p < 0) | (out_n < 0)
    let failed = failed + 1
  end
  if out_p > out_n
    let high = middle
  else
    let low = middle
  end
  destroy all
  let step = step + 1
end
let offset_ua = (low + high) / 2 * 1e6
let offset_lsb = offset_ua / 2
* a threshold at either end of the range lies outside it
if abs(offset_ua) > 39.9
  let failed = failed + 1
end
if failed = 0
  echo "offset_ua = $&offset_ua"
  echo "offset_lsb = $&offset_lsb"
end
.endc
.end
