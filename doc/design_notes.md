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
- **Slow node settling after the sink gm was halved.** A first offset sizing (next section) kept
  the 40 uA amplifiers and moved the lead-lag to l=2.4 and 1.2 pF for 60 degrees of phase
  margin. The loop then settled about three times slower. 10 ns after the code step from 64 to
  128 in the comparator bench the sink difference was still 2.3 uA from its final value at tt
  and 7.5 uA at ss_hot (0.4 uA or less before), and inputs at codes 192 to 194 read 191 at
  ss_hot. The
  amplifier tails are now eight vbcmp units (80 uA a side), which restores the product of
  amplifier and sink gm, and xzero is l=1.8 with the 0.8 pF capacitor. The 80 uA raise the
  converter's power at tt from 2.15 to 2.28 mW (ramp bench). The same step then
  settles within 0.4 uA at every corner, and the codes around 192 and 64 at ss_hot step as
  before. The phase margin is 53 to 55 degrees at the four corners, under the plan's 60 degree
  target (the limit is 45).
- **Conversion gain up with the faster amplifier (not explained).** Widening the amplifier pairs
  and mirrors together with the doubled current gave 217.7 LSB/V at tt and 231.2 LSB/V at
  ss_cold, where the ramp's first input read code 0 and the fit error was 1.87 LSB. With the
  current alone doubled the gain is 216.9 LSB/V at tt and 229.1 LSB/V at ss_cold (ramp
  0.46 and 0.84 LSB), still 1.3 % above the 214.1 LSB/V of the earlier comparator at tt. The
  amplifier has no DC path to the summing nodes, so this belongs to the gain that a conversion
  adds to the static VIC figure, and the gain sizing of the VIC has to be made with this
  comparator.
- **Decisions alternate near the threshold (not fixed).** With the DAC held at 1000_0000, the
  latch clocked and the input ramped by 0.25 LSB a cycle while tracking, the earlier comparator
  gave alternating decisions over a band of 1 LSB without mismatch and up to 9 LSB with it.
  Each decision pushes the next one toward the other sign, so the comparator has memory.

## Offset

The converter offset at zero input is the sum of each matched group's imbalance at the summing
nodes during the MSB trial, plus what the clocked latch adds. We read the groups from an
operating point at tt with mismatch, once for each of the ten fixed seeds of the offset bench,
with zero input, the DAC at its parked code 1000_0000 (the MSB trial) and the latch in reset.
The netlist keeps the offset bench's device order, so each seed draws the same mismatch as in
the bench. Each imbalance is referred to the summing nodes in LSB, two DAC units of differential
current:

- common-mode sources: difference of the two cascode currents;
- DAC: the MSB trial's differential current less one mean unit, that is the MSB against the 127
  lower units;
- VIC tails: difference of the tail currents, which reaches the nodes unscaled;
- VIC pair: the rest of the VIC's differential current at zero input;
- comparator sinks: sink gm times the difference of the sink thresholds, less the share that the
  node voltage difference gives through DIBL;
- error amplifiers: node voltage difference times the sink's output conductance, which covers
  sense and reference pairs, mirror loads and tails together;
- compensation: no DC path, so nothing static;
- latch pair: sink gm times the difference of the latch input thresholds.

| group | devices | before: rms, largest (LSB) | after: rms, largest (LSB) |
|---|---|---|---|
| common-mode sources | sumnode xcmp, xcmn, xccp, xccn | 0.63, 0.96 | 0.63, 0.96 |
| DAC MSB against the lower bits | dac bit 7 against bits 0 to 6 | 0.09, 0.21 | 0.09, 0.21 |
| VIC tails | vic xtp, xtn | 0.79, 1.51 | 0.79, 1.51 |
| VIC pair | vic xmp, xmn | 0.32, 0.65 | 0.32, 0.65 |
| comparator sinks | xsink_p, xsink_n | 3.72, 7.09 | 0.76, 1.44 |
| error amplifiers | xsense, xref, xdiode, xload, xtail | 0.23, 0.47 | 0.05, 0.11 |
| compensation | xzero, xcomp | 0 | 0 |
| latch pair | xinput_p, xinput_n | 7.35, 19.52 | 0.50, 0.80 |
| sum of the groups | | 7.46, 16.85 | 1.04, 2.15 |
| offset bench, signed code less 127.5 | | 7.94, 15.5 | 1.63, 3.5 |

All figures are from the schematic at tt over the ten seeds. "Before" is the comparator with
W=10 L=0.25 sinks, an lvt W=4 L=0.5 latch pair and 40 uA amplifiers, with mult equal to m on
every kit device. "After" is the present comparator. The bench rows come from
`signoff sim signoff/didsar.toml offset --corner tt --samples 10`.

The groups add up to the bench for the same seeds. The bench less the sum of the groups was
-1.5 LSB on average before (-3.9 to -0.1 LSB) and is -0.6 LSB now (-1.6 to +0.7 LSB), which
includes the 0.5 LSB step of the bench's integer codes. A clocked version of the same deck
(input ramped by 0.25 LSB a cycle, DAC held at the MSB trial) found the decision threshold of
the earlier comparator within 1 LSB of the bench for every seed, so the remainder comes from
the latch dynamics (cross-coupled pairs, reset devices and the memory above), which the static
reading leaves out.

- **Untrimmed offset 0.5 to 15.5 LSB at tt (7 seeds over 4 LSB).** The sink gm of 1.8 mS turned
  a few mV of threshold mismatch into several LSB. The latch pair (lvt, 2 um2, 3.9 mV a
  device) gave up to 19.5 LSB and the sinks (2.5 um2) up to 7.1 LSB. The sinks are now
  W=10 L=1 (0.88 mS at Ib, 10 um2) and the latch pair is nfet_01v8 W=8 L=2 (16 um2), whose
  mismatch coefficient is 3.4 mV um against 5.5 mV um for lvt. The sink gates now sit at 0.74
  to 1.15 V over residue and corners, which leaves the standard-Vt pair enough tail headroom.
  The offset bench now gives 0.5 to 3.5 LSB over the ten seeds. The largest groups left are
  the VIC tails, the sinks and the common-mode sources, each under 0.8 LSB rms.

## Sampler and V-I converter

- **Base reset clocked on trkb.** The bootstrap capacitor's base was grounded while the
  base-to-input switch was still on, which pulled the input and hp by about 55 mV at the sampling
  edge (pedestal -18.5 mV at tt). The base is now grounded through a release node that rises
  only once the boosted gate has fallen. The pedestal fell to -12 mV and the bend to 0.013 LSB.
- **Top plate dragged at turn-off (not fixed).** The pass PMOS gate rises only to vdd while the
  top plate sits at input plus vdd, so the top follows the gate down and pushes charge through
  the boost capacitor into the input. It is common mode and nearly signal independent, so it is
  budgeted, not fixed.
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
