* didsar ramp testbench: sampler device voltages under clkgen's own phases

.save v(inp) v(inn) v(xdut.xcore.hp) v(xdut.xcore.hn)
.save v(xdut.xcore.trk) v(xdut.xcore.trkb) v(xdut.xcore.bp) v(xdut.xcore.bpb)
.save v(xdut.xcore.xsah.baseclock)
.save v(xdut.xcore.xsah.gatep) v(xdut.xcore.xsah.topp) v(xdut.xcore.xsah.basep)
.save v(xdut.xcore.xsah.controlp) v(xdut.xcore.xsah.stackp) v(xdut.xcore.xsah.bottomp)
.save v(xdut.xcore.xsah.gaten) v(xdut.xcore.xsah.topn) v(xdut.xcore.xsah.basen)
.save v(xdut.xcore.xsah.controln) v(xdut.xcore.xsah.stackn) v(xdut.xcore.xsah.bottomn)

.control
* NODES
* Short vectors per node, so that the ground terminal has a vector too.
let sah_vdd = v(vdd)
let sah_vss = 0 * v(vdd)
let sah_inp = v(inp)
let sah_inn = v(inn)
let sah_hp = v(xdut.xcore.hp)
let sah_hn = v(xdut.xcore.hn)
let sah_trk = v(xdut.xcore.trk)
let sah_trkb = v(xdut.xcore.trkb)
let sah_bp = v(xdut.xcore.bp)
let sah_bpb = v(xdut.xcore.bpb)
let sah_baseclock = v(xdut.xcore.xsah.baseclock)
foreach side p n
  let sah_gate$side = v(xdut.xcore.xsah.gate$side)
  let sah_top$side = v(xdut.xcore.xsah.top$side)
  let sah_base$side = v(xdut.xcore.xsah.base$side)
  let sah_control$side = v(xdut.xcore.xsah.control$side)
  let sah_stack$side = v(xdut.xcore.xsah.stack$side)
  let sah_bottom$side = v(xdut.xcore.xsah.bottom$side)
end

* DEVICES
* Every MOS of the sampler as name, polarity (1 NMOS, -1 PMOS), drain, gate, source and body,
* as in the sah bench. The gate counts against source and drain alike, the body against either
* terminal in the reverse direction (below an NMOS terminal, above a PMOS one).
set sah_devices = ( xclockp -1 sah_baseclock sah_trk sah_vdd sah_vdd
+ xclockn 1 sah_baseclock sah_trk sah_vss sah_vss
+ xs1p 1 sah_inp sah_gatep sah_hp sah_vss
+ xs1dummyp 1 sah_hp sah_baseclock sah_hp sah_vss
+ xchargep -1 sah_vdd sah_gatep sah_topp sah_topp
+ xpassp -1 sah_topp sah_controlp sah_gatep sah_topp
+ xbasefollowp -1 sah_inp sah_trkb sah_basep sah_inp
+ xcontrolfollowp 1 sah_controlp sah_gatep sah_basep sah_vss
+ xcontrolonp 1 sah_controlp sah_trk sah_basep sah_vss
+ xcontroloffp -1 sah_controlp sah_gatep sah_vdd sah_vdd
+ xholdp -1 sah_stackp sah_trkb sah_vdd sah_vdd
+ xguardp 1 sah_gatep sah_vdd sah_stackp sah_stackp
+ xresetp 1 sah_stackp sah_trkb sah_basep sah_basep
+ xbaseresetp 1 sah_basep sah_baseclock sah_vss sah_vss
+ xbasedropp 1 sah_basep sah_trkb sah_vss sah_vss
+ xs2p 1 sah_bottomp sah_bp sah_vss sah_vss
+ xs2dummyp 1 sah_bottomp sah_bpb sah_bottomp sah_vss
+ xs1n 1 sah_inn sah_gaten sah_hn sah_vss
+ xs1dummyn 1 sah_hn sah_baseclock sah_hn sah_vss
+ xchargen -1 sah_vdd sah_gaten sah_topn sah_topn
+ xpassn -1 sah_topn sah_controln sah_gaten sah_topn
+ xbasefollown -1 sah_inn sah_trkb sah_basen sah_inn
+ xcontrolfollown 1 sah_controln sah_gaten sah_basen sah_vss
+ xcontrolonn 1 sah_controln sah_trk sah_basen sah_vss
+ xcontroloffn -1 sah_controln sah_gaten sah_vdd sah_vdd
+ xholdn -1 sah_stackn sah_trkb sah_vdd sah_vdd
+ xguardn 1 sah_gaten sah_vdd sah_stackn sah_stackn
+ xresetn 1 sah_stackn sah_trkb sah_basen sah_basen
+ xbaseresetn 1 sah_basen sah_baseclock sah_vss sah_vss
+ xbasedropn 1 sah_basen sah_trkb sah_vss sah_vss
+ xs2n 1 sah_bottomn sah_bp sah_vss sah_vss
+ xs2dummyn 1 sah_bottomn sah_bpb sah_bottomn sah_vss )

* WORST VOLTAGE
* A failed let keeps the old value, so every voltage starts at a sentinel, and a missing node
* leaves the figure unprinted.
let sah_failed = 0
let sah_vmax = -1
set sah_worst = none
let row = 0
let rows = $#sah_devices / 6
while row < rows
  let column = 6*row + 1
  set sah_name = $sah_devices[$&column]
  let column = column + 1
  set sah_kind = $sah_devices[$&column]
  let column = column + 1
  set sah_drain = $sah_devices[$&column]
  let column = column + 1
  set sah_gate = $sah_devices[$&column]
  let column = column + 1
  set sah_source = $sah_devices[$&column]
  let column = column + 1
  set sah_body = $sah_devices[$&column]

  let sah_polarity = $sah_kind
  let sah_ds = -1e3
  let sah_gs = -1e3
  let sah_gd = -1e3
  let sah_sb = -1e3
  let sah_db = -1e3
  let sah_ds = vecmax(abs($sah_drain - $sah_source))
  let sah_gs = vecmax(abs($sah_gate - $sah_source))
  let sah_gd = vecmax(abs($sah_gate - $sah_drain))
  let sah_sb = vecmax(sah_polarity*($sah_source - $sah_body))
  let sah_db = vecmax(sah_polarity*($sah_drain - $sah_body))
  if (sah_ds < -100) | (sah_gs < -100) | (sah_gd < -100) | (sah_sb < -100) | (sah_db < -100)
    echo "no voltages for $sah_name"
    let sah_failed = sah_failed + 1
  end
  let sah_device = max(max(max(sah_ds, sah_gs), max(sah_gd, sah_sb)), sah_db)
  if sah_device > sah_vmax
    let sah_vmax = sah_device
    set sah_worst = $sah_name
  end
  let row = row + 1
end
if rows <> 32
  let sah_failed = sah_failed + 1
end
if sah_vmax < 0
  let sah_failed = sah_failed + 1
end
echo "sampler worst device: $sah_worst"
if sah_failed = 0
  echo "sah_vmax_v = $&sah_vmax"
end
.endc
