# didsar design notes

Each entry is a failure met while designing, with its cause and the fix. Figures are from the
schematic in development decks at the corner named, unless a project bench is named.

## Bias

- **DAC unit 4 % low.** The NMOS copy that sinks the PMOS reference current sat at 0.2 to 0.4 V
  of drain against 0.67 V on the vbn diode, so channel-length modulation took 4 % of its current
  and bit 7 gave 122.9 uA instead of 128 uA at tt. The copy is now 4 % wider. Bit 7 then gives
  126.4 to 128.0 uA over tt, ss_cold and ff_hot.
- **Cascode gate.** Tying vbpc to vbp left the unit's source device 0.23 V of drain-source
  voltage at tt, at the edge of saturation. A res_high_po of 6.9 kohm between the two taps of the
  reference stack gives 0.33 V at tt and 0.29 V at ss_cold, and leaves 0.26 V for the cascode at
  1.7 V with the summing node at 1.15 V.
- **Boost copy loading vbp.** The first boost branch hung its 80 units on vbp permanently, so
  with boost low 100 units shared the 20 uA reference and vbp moved. An NMOS switch on boost now
  joins the branch only while boost is high, and its quarter resistor is switched with it.
- **Wake missed by 3 LSB at ss_hot.** With boost for the plan's 10 cycles, vbp still settled with
  the 20 uA branch alone (time constant about 115 ns on about 15 pF) and was 15 mV away at 700 ns.
  The sequencer now boosts for the whole 37-cycle hold-off. That first moved the error to the
  boost-off edge: the boost copy's sources, cascodes and sink changing from saturation to off
  took their channel charge from vbp, vbpc and vbr, pulled vbr down by 30 mV and vbp up by
  20 mV, and the first conversion after wake read 2 to 3 LSB off. Every gate of the boost copy
  now leaves its line through a switch before being pulled off. A resistor switch of equal
  resistance per current in the main branch, and four copies of its resistor in the boost
  branch, make the boosted and unboosted vbpc agree over corners. The boost-off step is now
  about 1 mV, and wake reads within 1 LSB at all four corners.
- **Boost-off step under the first conversion.** When boost fell at the end of the hold-off,
  its switches left their channel charge on the lines: vbp stepped by 0.6 mV at ss_hot and
  0.9 mV at tt, vbpc by 4.5 mV, and the 20 uA branch alone took them back with a time constant
  of about 290 ns at ss_hot. The first conversion, 100 to 250 ns later, saw the DAC unit 0.28 %
  high at ss_hot (0.3 LSB at code 246). A dummy of half the width of the switches that land on
  each line (7 um on vbp, 7 um on vbpc), driven by boostb, now takes the charge back. The bias
  error at the first conversion is 0.008 LSB at tt, 0.011 at ss_cold, 0.038 at ss_hot and
  0.025 at ff_hot (wake bench, project row wake_bias).
- **Boost kept for the whole hold-off.** Ending boost some cycles before the hold-off was not
  taken. At ss_hot vbp only reaches its final value about 800 ns after release even with boost,
  because vbr first charges from IREF alone (about 300 ns to 0.6 V, with the boost sink's gates
  joined to it) and vbp does not start to fall until then. Ten cycles of boost once left vbp
  15 mV away at 700 ns there (above), so ss_hot is the corner to recheck after any change to
  boost. For the same reason the unit current is still 0.93 % (ss_hot) and 1.13 % (ss_cold)
  from its final value 700 ns after release, against the plan's 0.2 % (unit_700ns_pct of the
  wake bench). The first conversion at 1 us does not see it.
- **DAC unit low at ss_cold.** The NMOS copies feeding the PMOS reference sit at vbpc, which is
  only 0.2 V at ss_cold. With L=1 copies the unit fell 5 % under IREF / 20 there. The IREF diode
  and its copies are now L=4, and vbn for the VIC tails comes from its own diode fed by a PMOS
  copy. The unit is within -2.4 % to +1.2 % of its tt ratio over the four corners.

## Summing nodes

- **Common-mode source ratio.** Sources of L=1 against L=5.2 DAC units gave 0.9 of the W/L
  ratio, but held that ratio within 2 % over tt, ss_cold, ss_hot and ff_hot. A first width gave
  410 uA instead of 392.5 uA, so the width was scaled to 7.65 um x 20.
- **Steering switches at ss_cold.** A standard pfet_01v8 switch with its body at vdd and its
  source near 1.15 V passed only 56 uA at 70 mV at ss_cold. The steering pairs are
  pfet_01v8_lvt (L=0.35, the least length the kit models for lvt), which pass 225 to 290 uA at
  the same drop over the four corners.

## Comparator

- **NAND SR latch on the latch outputs.** At 0.5 uA (0.3 mV at the sink gates) it kept the
  previous decision at tt for both signs, because the NAND inputs load the two latch outputs
  unequally by state. Matched inverters now isolate the latch outputs, and a NOR latch holds the
  state.
- **Phase margin 47 degrees at ss_cold** with a W=20 L=0.5 sink, whose gate capacitance set the
  second pole. A W=10 L=0.25 sink, a 2.2 kohm and 0.8 pF lead-lag network on the sink gate and
  40 uA error amplifiers give 61 degrees or more.
- **Slow recovery from a cut-off sink.** With the compensation capacitor on the sink gate, the
  40 uA amplifier slews the gate at about 0.05 V/ns, so a sink that was cut off needs about
  15 ns to return. In the converter the parked DAC code keeps every residue within 128 uA, so
  this only showed in a bench that began with an unbalanced sampler (next section).

## Sampler and V-I converter

- **Base reset clocked on trkb.** The bootstrap capacitor's base was grounded while the
  base-to-input switch was still on, which pulled the input and hp by about 55 mV at the sampling
  edge (pedestal -18.5 mV at tt). The base is now grounded through a release node that rises
  only once the boosted gate has fallen. The pedestal fell to -12 mV and the bend to 0.013 LSB.
- **Top plate dragged at turn-off.** The pass PMOS gate rises only to vdd while the top plate
  sits at input plus vdd, so the top followed the gate down and pushed charge through the boost
  capacitor into the input. This was budgeted as common mode until the base-first turn-off below,
  which opens the base switch before the top plate moves.
- **Sampler devices beyond the 1.8 V model range.** The kit's 1.8 V models hold for VDS and
  VGS up to 1.95 V and VBS from +0.3 to -1.95 V. With a 1.5 V side at ff_hot the boosted gate
  reaches 3.25 V. While tracking, the guard of the gate reset saw 2.36 V drain to source and the
  whole 3.24 V across its drain junction, and the release PMOS 3.24 V from gate to drain. A PMOS
  now holds the guard's source at vdd while tracking (1.3 V across the guard), and the guard sits
  in its own p-well tied to its source. Tracking, bend and droop were unchanged.
- **Guard at the sampling edge.** For about 0.2 ns after trk fell the guard still saw 2.41 V
  (ff_hot) to 2.58 V (ss_hot) drain to source. The pass PMOS stayed on until the top plate fell
  under vdd plus a threshold, so the guard drained the bootstrap capacitor as well as the gate,
  while the reset device had already pulled its source to ground. Grounding the base on trkb
  through the old NMOS base switch kicked inp by 0.33 V and drove the bottom plate to -0.47 V.
  The S2 dummy saw 2.03 V at ff_hot (bottom plate at -0.1 V while S2 is open), the base dipped to
  -0.22 V when tracking started after power-down, and the release node undershot to -0.41 V.
  The fix turns the switch off base first:
  - The base switch is a PMOS on trkb with its n-well at the input, so it opens at the edge
    whatever the gate does. The NMOS base switch on the boosted gate stayed on while the base fell.
  - A small NMOS on trkb (the base drop device) then pulls the base down in 0.15 to 0.3 ns. The pass
    device is still on, so the gate and the top plate fall with the base and no device sees more
    than the boost. The guard's stack is reset to the base, not to ground.
  - A slow copy of trkb (baseclock, 0.3 to 0.55 ns edges from a small inverter and an 18 fF MIM
    load) drives a strong base hold device. It holds the base near ground at the start of
    tracking until the top plate has shared its charge with the gate, which was what pulled the
    base negative.
  - The PMOS that lifts the pass device's control to vdd is gated by the switch gate instead of
    trk. In the converter trk falls about 0.1 ns before trkb, and in that gap the old device
    pushed the control, and through the control follower the base, 0.2 V over inp (S1 saw
    2.07 V gate to source at ff_hot). On the gate it turns on only once the base drop has taken
    the gate under vdd.
  - A 12 fF MIM capacitor on each stack node. The rising gate kicked the bare stack 60 mV over vdd
    at the start of tracking, and a wider hold device instead forward biased the guard's well.
  - The S1 dummy moved to baseclock and to the full S1 width, because on trkb it switched before
    S1 and its channel never forms on a 1.5 V side. The bottom plate dip is now 40 mV at ff_hot.
  - The sense, release and clear devices are gone.

  Attempts on the way, at tt and ff_hot in development decks of the sah bench:

  | change | worst device voltage | cause |
  |---|---|---|
  | PMOS base switch, base reset and stack reset to the base, all on trkb | 2.31 V (tt) | base at -0.5 V at the start of tracking, inp pulled to 0.39 V |
  | base reset on a NAND of trk and a long-channel delay of trkb | 2.17 V (ff_hot) | delay inverter kicked 0.27 V over vdd by the trkb edge, and the gate lagged a fast base drop (2.1 V on the control follower) |
  | base reset on a slow inverter of trk (long NMOS), base reset 1 um wide | 2.03 V (ff_hot) | baseclock kicked 0.11 V over vdd, base at -0.1 V at the first tracking |
  | slow fall from four short NMOS in series, base reset 0.5 um wide | 2.27 V (ff_hot) | floating inner nodes forward biased 0.45 V, base at -0.25 V at the first tracking |
  | baseclock with the MIM load, base reset only on baseclock | 2.27 V (ff_hot) | base floated after the base switch opened and rose 0.54 V above inp, S1 gate-source 2.2 V |
  | base drop device on trkb added, S1 dummy on baseclock at full width | 1.947 V (ff_hot) | met in the sah bench, 2.07 V in the converter (control lift on trk) |
  | control lift on a long-channel PMOS on trk | 2.02 V (ff_hot) | the trk edge kicked the control 0.1 V over vdd |
  | control lift on the switch gate | 1.96 V (ff_hot) | stack kicked 60 mV over vdd when the gate rises |
  | wider hold device, or narrower guard | 1.95 V (ff_hot) | guard well forward biased 0.32 to 0.35 V |
  | stack capacitor, base hold 4 um, base drop 0.75 um | 1.946 V (ff_hot) | met |
  | base drop 1 um | 1.96 V (ff_hot) | gate lagged the base on the control follower |

  The remaining ff_hot figure (1.946 V) belongs to devices gated by the bench's trkb, whose
  driver overshoots vdd by 45 mV. Bend and tracking stayed within a few hundredths of an LSB of
  their old figures. S1 now turns off 0.15 to 0.4 ns after trk falls in the sah bench (ss_hot
  slowest), against 0.2 ns before, because the gate follows the base down.
- **Clock overshoot and S1 turn-off in the converter (open).** In a development copy of the ramp
  deck at ff_hot, clkgen's trkb and bpb overshoot vdd by 66 and 72 mV. Every sampler device
  gated by them against a node near ground or vdd then sees 1.95 to 1.97 V: the S2 dummies
  (1.97 V), the base drop devices (1.965 V), the hold and reset devices (1.96 V) and the base
  switches (1.95 V). Every other sampler device stays under 1.935 V there. No row covers the
  converter's clock edges, and the sah bench drives the sampler from its own inverters, whose
  overshoot is 45 mV. In the same deck S1 is off 0.20 to 0.25 ns after trk falls and S2 recloses
  0.44 to 0.46 ns after, so S1 is off first at ff_hot. The slow corners, where S1 takes up to
  0.4 ns in the sah bench, have not been checked in the converter.
- **Ramp at ff_hot moves with the deck's numerics.** The converter ramp with the base-first
  sampler gave a fit error of 0.935 LSB and 206.2 LSB/V from the ramp bench at ff_hot, and
  1.202 LSB and 204.6 LSB/V from a copy of the same deck that only saves more nodes. The former
  sampler gave 0.804 LSB and 205.0 LSB/V from the ramp bench. Single codes move by one or two
  between such runs, so the ff_hot fit error and gain carry about 0.3 LSB and 1.5 LSB/V of
  numerical spread, and the gain sits near its 204 LSB/V floor.

- **Rdeg from the hand estimate.** 3.5 kohm gave 228 uA/V. Rdeg is 3.82 kohm (res_high_po
  w=1.41, the width of the reference resistor), and a W=60 pair holds the Gm referred to IREF
  within -2.4 % to +2.9 % over the four corners.

- **Ramp clipped at ss_cold.** With Rdeg at 3.82 kohm the static VIC Gm was 213 uA/V, but the
  converter's gain from the ramp fit was 224 LSB/V at tt and about 237 LSB/V at ss_cold, because
  the DAC unit runs under IREF / 20 and a conversion adds about 2 % on top of the static figure.
  At ss_cold the end codes reached 0 and 255 and the fit error was 4.0 LSB. Rdeg is now
  4.03 kohm, which sets the converter gain to 214 LSB/V at tt and 205 to 227 LSB/V over the four
  corners, and the ramp meets its row at every corner.

## Clock generator

- **Delay line binning.** The S1 delay jumped between L=0.45 and L=0.5 in the delay inverters,
  which points at model bins. The delay spans 0.31 to 0.57 ns over the corners and the ff -40 C
  crossing, against a 0.3 to 0.6 ns window, so corner runs are repeated after any change there.

## Benches and tools

- **Comparator bench started from a floating sampler.** With trk_req low at the operating point,
  hp had no DC path, the VIC was unbalanced, one sink was cut off, and the first decisions were
  wrong. The bench now tracks from the operating point and drops trk_req only briefly to charge
  the bootstrap capacitor.
- **Static DNL by repeated operating points** took 4 to 5 minutes a sample. A dc sweep of one
  decoded code source took 1.5 minutes in the development build of ngspice and about
  10 minutes in the stock build that CI runs, because every point of the sweep still needs
  dynamic gmin stepping (about 500 iterations). The comparator's shunt loops alone show the
  same in a dc sweep, which is not solved yet. The dac bench now measures code 0 and each bit
  alone, and the DNL at every transition follows from the eight weights. On the 40 full
  sweeps of one sign-off run (four corners, ten seeds) the weights reproduced every code and
  the DNL within 0.003 LSB.
- **Transient time step.** The converter benches asked for a 0.1 ns print step, which ngspice
  also takes as the largest internal step. 0.5 ns gave the same sixteen ramp codes and power
  within 0.01 % at tt in 57 % of the time.
- **ngspice vectors across analyses.** A loop counter made with let in one analysis's plot is
  lost when the next analysis opens a new plot. Loop variables now live in the const plot.
