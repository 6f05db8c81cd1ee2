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

- **DAC unit 4.1 % under IREF / 20 at ss_cold.** The L=4 copy that sinks the PMOS reference
  stack had its drain at vbpc (0.20 V at ss_cold, 0.52 V at ff_hot) while the diode sat at its
  gate voltage (0.59 to 0.68 V). These devices lose about 7 % of current per volt of drain
  even at L=4 and L=8 (a drain sweep of the copy at ss_cold, tt and ff_hot), so the unit ran
  0.951 (ss_cold) to 0.991 (ff_hot) of IREF / 20, which alone spread the conversion gain by 4 %.
  No NMOS cascode fits under vbpc at ss_cold, so the diode and every copy now sit under equal
  lvt cascodes whose gates are the diode's gate: the diode side drops to the same drain voltage
  (about 0.11 V) as the copy. The unit is now 0.992 (ss_cold) to 0.997 (ff_hot) of IREF / 20.
  A diode-connected lvt device above the diode alone (no copy cascode) dropped the diode to
  0.05 V and gave a ratio of 1.33 to 1.60. The boost sink got the same cascode at 4x, so the
  boosted current density still matches.
- **Slower wake of the unit current with the cascoded sinks (not fixed).** The lvt cascodes add
  gate area on vbr, which charges from IREF alone after release. 700 ns after release the unit
  current is now 3.8 % (ss_cold) and 3.7 % (ss_hot) from its final value, against 1.1 % and
  0.9 % before and the plan's 0.2 %; tt and ff_hot read 0.41 % and 0.14 % (unit_700ns_pct of the
  wake bench in the sign-off run). The first conversion at 1 us still lands on the settled code
  at every corner, with 0.06 LSB of bias error at most (wake_bias). A boost of the vbr line
  itself, not only of vbp and vbpc, is the next step; it was not tried.
- **Unused NMOS cascode line.** The bias generator made vbnc from a 20 uA branch of its own,
  but no block took it. The branch and its power-down switch are gone, which saves 20 uA (36 uW
  at tt).

## Summing nodes

- **Common-mode source ratio.** Sources of L=1 against L=5.2 DAC units gave 0.9 of the W/L
  ratio, but held that ratio within 2 % over tt, ss_cold, ss_hot and ff_hot. A first width gave
  410 uA instead of 392.5 uA, so the width was scaled to 7.65 um x 20.
- **Steering switches at ss_cold.** A standard pfet_01v8 switch with its body at vdd and its
  source near 1.15 V passed only 56 uA at 70 mV at ss_cold. The steering pairs are
  pfet_01v8_lvt (L=0.35, the least length the kit models for lvt), which pass 225 to 290 uA at
  the same drop over the four corners.

- **Park step out of range at the slow corners (not fixed).** The full-scale ramp's last
  conversion ends at code 253, and the return to 1000_0000 at the end of cycle 8 moves 125
  units off sump at once. On the drawn core with the lower-noise comparator the node falls to
  0.939 V at ss_hot and 0.963 V at ss_cold about 3.6 ns after that edge (ramp bench, sum_min_v),
  and the other node peaks at 1.189 and 1.173 V. Four attempts:
  - Returning halfway in cycle 9 and the rest in cycle 0 held the nodes within 1.01 to 1.14 V,
    but the DAC then stood away from 1000_0000 while the sampler tracked. A near-Nyquist input
    that jumps from one end to the other then needs up to 191 uA of residue a side, more than
    the sinks' bias, and the transistor sine at ss_cold fell to 37.8 dB (held values up to
    16.7 mV short of the input). With the single park step it reads 49.4 dB. The sequencer
    parks in one step again, because the design review's bound of 128 uA a side while tracking
    must hold for any input.
  - A slower release of the steering switches (pull-up L=0.6 in place of 0.15) moved the dip
    by 5 mV (0.922 V at ss_hot), because the fast make edge already moves half the current.
  - Sinks of L=0.25 with the lead-lag at l=1.2 (the loop before the offset sizing) gave
    0.941 V at ss_hot and would give back the offset.
  - A catch between the two nodes: an nfet_01v8 (W=20, L=0.15) with source and drain on sump
    and sumn and its gate on vdd. It conducts only while one node is below about vdd less its
    threshold (about 1.0 V at ss_hot), from the high node into the low one, so with both nodes
    at vsum it carries nothing, and 0.1 uA with 10 mV between them at ss_hot. On the schematic
    at ss_hot (a 62-cycle copy of the ramp deck whose first conversion ends at code 253) it
    raised the dip from 0.943 to 0.958 V and lowered the other node's peak from 1.185 to 1.177 V.
    Its onset follows vdd instead of vsum, so at tt and ff_hot it is on at rest: at ff_hot it
    passes 16 uA with 10 mV between the nodes, a 1.6 mS shunt that takes part of every residue
    and of the noise referral. It was not kept. A gate line at vsum plus one NMOS threshold,
    from a replica in bias, would make the onset track the node. That needs a port on sumnode,
    its redraw and the converter rows rerun.

  The dip follows from the step and the loop. At ss_hot the park moves 125 units, 106 uA a side.
  The node first falls at 0.106 V/ns, which is about 1 pF of node capacitance, and the shunt
  loop, which settles as a single pole of about 3.3 ns, catches it 2.5 ns after the step, 137
  mV below vsum on the schematic. The node is back within 1 mV of vsum 10 ns after the step. The
  64-unit step moves the node 66 to 70 mV, so the dip scales with the step, and only a step of
  about 115 units or less stays above 0.95 V. A halfway step in the spare cycle with tracking in
  cycle 0 alone (25 ns instead of 50 ns) keeps the residue bound, but it needs the sampler's
  tracking rows moved to 25 ns and was not tried. The row summing_node_transient_low stays in
  signoff/pending for its miss at ss_hot. An input that jumps between the ends of the range
  while the sampler tracks lifts the node that gains current above 1.2 V at ss_cold through the
  same step response (a near-Nyquist sine on the whole macro, vic, sumnode and comparator
  extracted, run outside the project's benches; no project bench reads the nodes on a sine).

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

- **Phase margin 29.5 degrees at the crossing sf_cold.** The offset sizing (sinks W=10 L=1,
  80 uA amplifiers) together with the preamplifier left 29.5 degrees at sf_cold (sf, 1.7 V,
  -40 C) and 41.9 degrees at ss_cold_rc_low, and at sf_cold the comparator bench got no decision
  at 0.5 uA. The preamplifier's pair size moved the margin by 2 degrees, and a larger lead-lag
  (xzero l=2.4, 1.2 pF) reached only 38.9 degrees. The 80 uA amplifiers were the cause: with
  40 uA the same sink gave 50.5 degrees. The sinks are now W=10 L=0.5 with 40 uA amplifiers and
  xzero l=1.8, which gives 50.0 to 61.6 degrees at the four corners and the eight crossings,
  decisions in 0.64 to 1.16 ns at all twelve, and 0 to 3.25 LSB of offset over the ten seeds at
  tt (stability, comparator and offset benches).

### Noise at the decision

We estimate the noise at the decision from a .noise run on the converter's front at zero input
and code 128 (benches/model_dc.inc, in the model bench), with the drawn vic, sumnode and
comparator extracted. The noise at the preamplifier outputs v(pre_p, pre_n) is integrated from
10 kHz to 10 GHz and referred back by the low-frequency gain from a current pushed from sump to
sumn. That current moves the residue by twice its value, because the sink of one node takes it
and the other gives it up, so the deck measures the factor at dc and multiplies by it: 1 uA
pushed each way between the nodes against a held-input step of the probed residue, both read
at the preamplifier outputs, gives 1.9996 at tt (project row noise_referral, 1.98 to 2.02).
The probes sit outside the nodes, so a pushed current never reaches the probed residue, and the
ratio of the two readings is the residue per pushed current. The comparator is clocked and
ngspice has no periodic noise analysis, so every figure here is an estimate.

- **The band.** The latch settles its decision within about 0.1 ns of its edge, so it sees the
  preamplifier outputs as they stand, band-limited only by their own pole (about 250 MHz
  extracted before the output capacitors below, about 135 MHz with them). The integral from
  10 kHz to 10 GHz covers that pole by more than a decade on each side: at tt, before the
  capacitors, the decade from 1 to 10 GHz held 2.3 % of the noise power and the decade from
  10 to 100 kHz 1.0 %. Flicker noise below 10 kHz adds about 1 % of the power a decade
  and is left out, because a conversion lasts 250 ns.
- **Noise referred to half its size.** The first deck divided by the gain from the pushed
  current alone, so the model's comparator noise was half the circuit's (0.35 to 0.47 uA
  against 0.70 to 0.94 uA). With the noise doubled, the model's sine read 44.27 to 44.77 dB at
  the four corners against 45. The deck now refers to the residue and checks the factor.

The contributors at tt on the extracted front, before and after the redesign below (share of the
noise power at the preamplifier outputs, and the rms each gives alone, referred to the residue):

| device group | before | after |
|---|---|---|
| preamplifier pair | 36.7 %, 0.49 uA | 11.5 %, 0.18 uA |
| error-amplifier pairs | 19.2 %, 0.36 uA | 21.3 %, 0.25 uA |
| sinks | 7.2 %, 0.22 uA | 11.6 %, 0.18 uA |
| lead-lag resistors | 5.4 %, 0.19 uA | 3.4 %, 0.10 uA |
| preamplifier loads | 4.9 %, 0.18 uA | 0.6 %, 0.04 uA |
| error-amplifier mirrors | 4.0 %, 0.16 uA | 4.5 %, 0.11 uA |
| error-amplifier tails | 0.4 %, 0.05 uA | 0.3 %, 0.03 uA |
| latch, logic, preamplifier tail | under 0.1 % | under 0.1 % |
| comparator in all | 77.8 %, 0.72 uA | 53.2 %, 0.39 uA |
| VIC | 16.7 %, 0.33 uA | 35.3 %, 0.32 uA |
| sumnode | 4.1 %, 0.17 uA | 8.7 %, 0.16 uA |
| DAC | 1.3 %, 0.09 uA | 2.8 %, 0.09 uA |
| total | 0.815 uA | 0.540 uA |

The redesign trades sink gm for amplifier gm. The sinks are W=5 L=0.5, so a uA of residue swings
the sink gates further and the preamplifier's own noise counts for less. The preamplifier pair is
W=16 L=1 (the same 16 um2) on ten tail units, and the error amplifiers run 80 uA a side at W=8
with W=4 mirror loads. A shorter lead-lag resistor (l=1.5) with 0.97 pF keeps the crossover and
the zero. Over the four corners the residue-referred noise went from 0.70 to 0.94 uA to 0.46
to 0.61 uA, the phase margin from 47.5 to 54.4 degrees to 53.5 to 57.3, and the power at tt
from 2.29 to 2.49 mW (extracted core, `signoff sim signoff/didsar.toml model stability
comparator ramp`).

- **Starved preamplifier tail.** With the W=8 L=2 pair the gates needed about 0.8 V of
  gate-source voltage. At tt the tail node sat at 79 mV, so the eight tail units carried 54 uA
  instead of 80. The W=16 L=1 pair and the higher sink gates of the W=5 sinks (about 0.13 V)
  put the tail node at 0.23 V, and the pair's share of the noise power fell from 37 % to 12 %.
- **Wider preamplifier pair.** W=32 L=1 cut the noise to 0.61 uA at tt in an exploration deck
  (schematic with estimated wiring). Its gate capacitance loads the sink gates for a
  differential residue only, which the stability bench does not see, because it drives vsum in
  common mode. The differential loop margin fell to 41 degrees against 50.6 in common mode, and
  a 64 uA residue step was still 1.2 uA off 10 ns later, against 0.13 uA before. The pair stays
  at 16 um2.
- **Slow doublet from a longer lead-lag resistor.** Smaller sinks with the resistor lengthened
  to 2.6 um kept the crossover but raised the zero time constant. At ss_hot the 64 uA step was
  still 3.2 uA off after 10 ns, against 0.7 uA. The crossover is now kept by doubling the
  amplifier current and width, with a shorter resistor.
- **80 uA amplifiers at sf_cold.** With W=2 mirrors the exploration deck gave 14 degrees at
  sf_cold, because the mirror node sat at 0.30 V and put the sense devices in triode. W=4
  mirrors give 58 degrees there. This crossing was not rerun on the drawn block.
- **Latch input gap (layout).** The taller preamplifier row reached below the gap where the
  preamplifier outputs cross to the latch column. The latch column now starts 2.5 um under the
  block top.
- **Noise band narrowed at the preamplifier outputs.** With the latch edge now 5 to 7 ns after
  the falling clock edge, each preamplifier output has a 4 x 4 um cap_mim_m3_1 (about 32 fF) to
  vss, and the output pole falls from about 250 MHz to about 135 MHz at tt (by hand, from the
  extracted pole and the added capacitance). On the extracted block the noise density at
  ff_hot, referred to the residue, peaks near 100 MHz (41 pA per root Hz against 31 to 32 at
  10 to 30 MHz), where the shunt loops peak, and 64 % of the power lay above 100 MHz, so the
  pole is taken down onto that peak. The noise estimate from .noise, referred to the residue,
  reads as follows (model bench, extracted core, noise_referral 1.9995 to 1.9997). The first
  row is from the run before this change at tt, ss_cold and ss_hot; ff_hot was run again with
  the later latch edge (0.602 against 0.606).

  | | tt | ss_cold | ss_hot | ff_hot |
  |---|---|---|---|---|
  | cmp_noise before (uA rms) | 0.540 | 0.477 | 0.458 | 0.602 |
  | cmp_noise with the capacitors (uA rms) | 0.437 | 0.373 | 0.370 | 0.506 |

  ff_hot stays 0.006 uA over the 0.5 uA target. Decisions take 1.67 to 2.65 ns and the loops
  keep 53.5 to 57.4 degrees (comparator and stability benches).
- **The band still covers what the latch sees.** The latch takes the preamplifier outputs at its
  edge, so they must follow the residue as it stands there, not its faster movement. We read
  this with a copy of the comparator bench (not part of the project) that drives its 64-unit
  step from code 64 to 128 2.0 ns after the rising edge, lands near -0.5 uA and holds the latch
  in reset afterwards, so that the outputs can be compared with the probed sink difference
  through their settled gain. After that step the residue at ss_cold moves by under 0.05 uA/ns in the last 2 ns, and the outputs stand 0.067 uA (13.5 %)
  past a 0.5 uA residue at the edge against 0.034 uA (7 %) without the capacitors. At ss_hot the
  residue still rings at the edge (-0.45 uA, moving by 0.3 uA/ns toward -1.0 uA), and the outputs
  miss it by 0.30 uA with the capacitors and 0.32 uA without, so that error belongs to the
  summing node's settling and not to the band.
- **Larger capacitors left the outputs behind (not kept).** With 5 x 5 um (about 50 fF) the
  noise read 0.483 uA at ff_hot, but the outputs stood 0.13 uA (26 %) past the residue at the
  ss_cold edge, still recovering from a 14 uA undershoot of the residue 10 ns earlier. With
  7 x 7 um (0.414 uA) they recovered from that undershoot with a time constant near 4 ns at
  ss_hot, and read -0.87 uA at the edge against -0.45 uA, close to the settled value by chance
  only. At 3 x 3 um the lag was 10 % and the noise 0.550 uA. These trials added ideal-size kit
  capacitors to the extracted netlist, so their figures leave out the wiring of the drawn ones.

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
- **Offset sizing with the preamplifier.** The comparator's preamplifier (Latch kickback,
  below) now takes the sink gates, so its pair carries the offset that the latch pair carried.
  It is nfet_01v8 W=8 L=2 like the latch pair of the previous entry, and the latch pair behind
  it stays lvt W=4 L=0.5, whose offset the preamplifier's gain of about 18 divides. The sinks
  (W=10 L=1), the 80 uA amplifiers and xzero l=1.8 are kept. The table above was not repeated
  for this comparator.
- **Offset figure half an LSB off.** The offset script measured codes against 127.5, but a zero
  input is the centre of code 127 (the MSB trial compares against +1 uA, half a step), so an
  ideal converter read 0.5 LSB. It now measures against 127. The bench row above ("signed code
  less 127.5") keeps the old reference. The bench also converts four inputs of -0.375,
  +0.125, -0.125 and +0.375 LSB in place of two zero inputs, so the mean code resolves the
  offset to a quarter LSB. With the present comparator the ten seeds at tt give 0 to 4.0 LSB;
  the worst seed reads code 131 at all four inputs, so its offset lies within 3.875 to
  4.125 LSB, on the stretch row's limit.

- **Latch kickback turned into a code-dependent error.** The converter lost up to 1.3 LSB during
  conversion at ff_hot (sine SNDR 43.1 dB). In 16 saved conversions of the sine there, 25 of the 128
  decisions went against the sign of the sink current at the latch edge, by up to 7.8 uA (3.9 LSB),
  while that current itself stayed within 0.6 uA of a linear fit in the held value and the trial
  code. When lat rose, the latch pair's source fell by about 0.4 V and pulled both sink gates down
  by 59 to 75 mV. Both shunt loops then recovered, but at different rates, because the DAC's cascode
  drains hang on whichever node their bits steer to. Before the latch outputs split, the gate
  difference moved by up to 25 mV, on average +9.6 mV at trial codes 192 to 255 and -10.5 mV at 0 to
  63. That is a gain error of about 2.5 % (the codes followed 206.7 LSB/V, the sink currents 201.7
  LSB/V) with a binary-weighted part on top. At tt the same kick (up to 22 mV) turned 24 decisions
  but left close to a pure gain error (215.3 against 209.9 LSB/V, 0.23 LSB rms about the line). It
  is also most of the 2 % that a conversion added to the static gain (Ramp clipped at ss_cold,
  below). A resistor-loaded lvt pair (20 uA) now takes the sink gates, and the latch sits on its
  outputs. The kick on the sink gates fell to about 11 mV common mode, one decision in 128 went
  against the sink current (by 0.05 uA), and the codes against the held value fell from 0.54 to 0.23
  LSB rms at ff_hot. The ramp's conversion gain fell by about 2.5 % at every corner, to 209.1 LSB/V
  at tt, 222.2 at ss_cold, 207.8 at ss_hot and 200.4 at ff_hot.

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
- **Clock overshoot in the converter (mended).** In a 62-cycle copy of the ramp deck at ff_hot,
  clkgen's trkb and bpb overshot vdd by 66 and 72 mV as they began to fall, and every sampler
  device that they gate against a node near ground or vdd saw 1.95 to 1.965 V (base drop devices
  1.965 V, S2 dummies 1.964 V, hold and reset devices 1.958 V). clkgen's drivers were mended
  (Clock generator). The ramp bench now reads the largest gate, drain-source and reverse body
  voltage of every sampler MOS inside the converter (project row sah_in_converter_vmax, at most
  1.95 V at the four corners), which the sah bench cannot see with its own drivers. The same
  copy of the deck read 1.9646 V before the mend and 1.9476 V after it, and the ramp bench reads
  1.856, 1.800, 1.752 and 1.947 V at tt, ss_cold, ss_hot and ff_hot. The worst device is now
  the N side control switch (gate to source), and it belongs to the sampler: as trkb falls at
  the start of tracking, it couples each base about 50 mV below ground while trk stands at vdd.
  With the former clkgen that device read 1.945 V in the same deck.
- **S1 turn-off in the converter (open).** In the deck copy before the mend, S1 was off 0.20 to
  0.25 ns after trk fell and S2 reclosed 0.44 to 0.46 ns after it, so S1 was off first at ff_hot.
  The mended drivers reclose S2 about 0.05 ns sooner there (0.38 ns from trk to bp at mid-rail in
  a clkgen and sampler deck). The slow corners, where S1 takes up to 0.4 ns in the sah bench,
  have not been checked in the converter.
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

- **Conversion gain spread over the corners.** With the ramp's ends moved out to 1.8 LSB
  inside the full scale, the first cut read code 0 at -0.59 V at ss_cold (gain 226.9 LSB/V,
  against 205.5 at ff_hot). The gain is the VIC's Gm over the DAC unit, so we split it into the
  static Gm (vic bench, referred to a 20 uA IREF), the unit's ratio to IREF / 20 (reference
  operating point and dac bench), and what a conversion adds on top. Every figure is from the
  schematic.

  | | tt | ss_cold | ss_hot | ff_hot |
  |---|---|---|---|---|
  | static Gm, W=60 L=0.5 pair (uA/V) | 204.0 | 209.8 | 202.3 | 199.1 |
  | static Gm, W=240 L=0.35 pair, Rdeg 4.21 kohm | 206.4 | 210.3 | 204.2 | 203.0 |
  | unit / (IREF / 20), uncascoded sink | 0.978 | 0.951 | 0.977 | 0.991 |
  | unit / (IREF / 20), cascoded sinks | 0.996 | 0.992 | 0.995 | 0.997 |
  | conversion gain, first cut (LSB/V) | 214.1 | 226.9 | | 205.5 |
  | conversion gain, second attempt | 210.4 | 216.6 | 208.2 | 204.7 |
  | conversion gain, third attempt | 209.0 | 215.4 | 207.9 | 204.4 |
  | conversion gain, final comparator | 209.4 | 215.4 | 208.2 | 205.0 |

  - The pair's 2/gm, drain and body terms scale the degeneration differently at each corner.
    Widening the pair shrank the static Gm spread from 5.3 % (W=60) to 3.9 % (W=120 L=0.35)
    and 3.6 % (W=240 L=0.35), and W=480 L=0.5 gave no more. Tying the body to the source made
    it worse (4.7 %). The drain voltage moves it by 0.1 % for 100 mV.
  - The bench's IREF mirror delivers 0.3 % (ff_hot) to 0.8 % (ss_cold) less than the ideal
    reference of the vic bench, which the DAC unit follows and the Gm does not.
  - A conversion added 2.6 % (ff_hot) to 3.6 % (ss_cold) over the static figures with the
    first comparator. The codes against the held hp - hn showed it (the sampler itself loses
    0.2 to 0.4 %), and halving the clock did not change the ss_cold codes. It came from the
    latch's kick on the sink gates, which the comparator's preamplifier removed (comparator
    section). What is left is within the gain figure's own resolution: 16 codes at bin centres
    fix the slope to about 0.4 %.
  - Attempt 2 (cascoded sinks, W=120 L=0.35 pair, Rdeg 4.25 kohm) read 216.6 at ss_cold, over
    the window, with the end code clipped at 0. Attempt 3 (W=240 L=0.35 pair, Rdeg 4.21 kohm,
    comparator preamplifier) holds 204.4 to 215.4 LSB/V, inside the 204 to 216 window by
    0.4 LSB/V at ff_hot and 0.6 LSB/V at ss_cold. With the comparator's final sizing (sinks
    L=0.5, 40 uA amplifiers) the ramp reads 205.0 to 215.4 LSB/V. The crossing ss_cold_rc_low
    reads 216.1 LSB/V (Crossing corners notes).

## Clock generator

- **Latch delay.** lat rises when cmp_en, the inverted clock and a delayed copy of it are all
  high, so only the latch edge waits (Summing-node settling). The delay is a long NMOS
  discharging a MIM capacitor, because it has to grow with temperature. It is fixed in time,
  so at 50 MHz the latch edge comes about 17.6 ns into the 20 ns period at ss_hot, too late
  for the decision, and 14.6 ns at tt. The stretch row rate_5msps runs at tt only and reads
  0.521 LSB there (clean-clone CI run on e227316); the macro is not meant for 5 MS/s at the slow
  corners with this delay.
- **Unused latb driver.** clkgen drove latb into 40 fF for a comparator port that nothing
  inside the comparator used. The driver, its predriver and the port are gone from both blocks,
  and the comparator's drawing lost its latb pin.
- **Phase lines over vdd at ff_hot.** Each output driver had an hvt PMOS. Its input rises in
  about 40 ps, and the pair's gate-drain overlap lifts the output before the NMOS takes over,
  while the PMOS, its gate already rising, holds the line only weakly. In a deck of clkgen
  driving the sampler and VIC, the lines peaked as follows at ff_hot (1.9 V).

  | line | hvt drivers | mended |
  |---|---|---|
  | trkb | 1.966 V | 1.933 V |
  | bpb | 1.976 V | 1.941 V |
  | trk | 1.954 V | 1.947 V |
  | bp | 1.944 V | 1.934 V |

  The trkb, bp and bpb drivers now have standard-Vt PMOS of the same width, and bpb's fan-out
  inverter has half its PMOS width for a slower input edge. An NMOS (W=4) with source and drain
  on trkb and its gate on trk_n, which falls as trk_m rises, takes back most of the charge that
  the trkb driver couples in. Two other mends lowered the lines but pushed the sampler's bases
  further below ground at the start of tracking, which gave the control switches up to 1.97 V
  gate to source: a slower trk_m (half the fan-out PMOS), which delayed the fall of trkb by
  60 ps, and a standard-Vt trk driver, whose faster rise releases the base reset sooner. The
  trk driver keeps its hvt PMOS.
  The standard-Vt PMOS leak more with their lines low in power-down: powerdown_current at
  ff_hot rose from 0.178 uA (clean-clone run on e227316) to 0.303 uA (clean-clone CI run D on
  a1570f0), against the 2 uA limit and the plan's 0.3 uA for logic and drivers.

  The new NMOS loads trk_n, so S1 now opens 0.02 to 0.03 ns later. From bp to trk at mid-rail
  the lead is 0.370, 0.549, 0.477 and 0.413 ns at ff_hot, ss_hot, ss_cold and tt (0.347, 0.517,
  0.441 and 0.387 ns before), and S2 recloses 0.380, 0.597, 0.574 and 0.464 ns after trk falls.
  The crossing corners were not rerun. The latch path is unchanged.
- **Delay line binning.** The S1 delay jumped between L=0.45 and L=0.5 in the delay inverters,
  which points at model bins. The delay spans 0.31 to 0.57 ns over the corners and the ff -40 C
  crossing, against a 0.3 to 0.6 ns window, so corner runs are repeated after any change there.

## Sequencer timing

- **Routed clock-to-output delay against the benches' bridges.** The converter benches model the
  sequencer's clock-to-output delay as the bridges' 0.3 ns, and the first routed sequencer drove b
  2.11 to 2.56 ns after the clock edge at the flow's slow corner (ss, 1.6 V, 100 C). The ramp at
  ss_hot on the extracted core, with the d_cosim delay changed in a copy of the deck, gave the same
  16 codes and 0.490 LSB with the outputs 1.0, 1.5 and 2.0 ns after the clock, and 2.602 LSB at
  2.6 ns (one conversion 3 codes high). We take it for a decision made before the summing nodes
  had settled, but did not look at that conversion's waveforms.
  ss_cold held 0.513 LSB at 2.6 ns (`signoff sim` with copies of the ramp deck and
  configuration, 2026-12-22). The flow's constraints now give b, trk_req and cmp_en 2.0 ns to the
  pins, and the routed sequencer reaches them at 1.68 to 1.76 ns (slow) and 0.58 to 0.61 ns
  (fast) with port buffers off and the set and set-reset flip-flops barred (Sequencer flow notes).
  The ramp at ss_hot lost nothing up to 2.0 ns, but its inputs sit at bin centres, which hide
  any decision error under half an LSB. Every converter and characterisation bench now drives
  the sequencer's outputs logic_delay (2.0 ns, benches/fixtures.inc) after the clock edge,
  mid-rail to mid-rail, and the summing nodes' settling was mended for it (next section).
- **First code of a burst from a drained sampler.** While idle the sequencer recharged the
  bootstrap capacitor by dropping trk_req one cycle in ten, counted in clock edges. With the
  clock stopped and pd low, trk_req stayed high and nothing recharged the capacitor, which leaks
  away in milliseconds at 85 C. A start then launched at the first edge and sampled at the
  second with S1 off, so the first code belonged to the input from before the stop. A launch
  from idle, and the one at the end of the hold-off, now drops trk_req for one cycle and tracks
  for two before the sampling edge, as a back-to-back conversion does. The first conversion
  from idle takes 11 cycles from the edge that samples start to valid instead of 9, and
  back-to-back conversions keep their ten cycles. The sah_relaunch bench starts with both
  bootstrap capacitors drained and the held value at the opposite full scale (still 238 LSB
  from the input when the recharge cycle begins at tt), gives one 25 ns recharge cycle and 50 ns
  of tracking, and reads the first sample 0.0045 LSB from a normal sample of the same input at
  tt, 0.0036 at ss_cold and 0.0038 at ss_hot (project row sah_after_relaunch, at most 0.1). The
  boost is back at the full supply by the end of the recharge cycle at all three corners. A copy
  of the deck without the recharge cycle, tracking for 100 ns instead, sampled 227 LSB off at tt
  and 240 LSB off at ss_hot. (`signoff sim signoff/didsar.toml sah_relaunch --corner CORNER` at
  commit 904c8a0; the copy is not part of the project.)

## Summing-node settling

The settle bench (benches/settle.sp) runs the front through two conversions, codes 171 and 85,
with every trial code held for four cycles and the sequencer's levels 2.0 ns after the clock. It
reads the residue over the 0.3 ns before the first latch edge after each DAC step and each
sampling edge, against the same edge three cycles later. Every figure below is from the
extracted vic, sumnode and comparator with the other blocks as schematics.

- **Residue at the latch edge with the logic at 2.0 ns.** With the latch edge at the falling
  clock edge (13.1 ns after the rising edge, 10.9 ns after the middle of the b edge), the
  residue after the two 64-unit steps was 2.57 and 3.58 uA from its settled value at ss_hot
  and 0.45 and 0.46 uA at ss_cold. Every step left 1.1 to 3.3 % of its size at ss_hot, so the
  error is nearly linear in the step and largest at the first trial after the MSB.
- **What the residue does.** With the latch held off, the 108.6 uA step from code 128 to 192 at
  ss_hot moves sump up by 66 mV and sumn down by 70 mV about 3 ns after the b edge: the DAC
  current arrives within 1 ns (its steering gates switch in 0.5 ns), and the sinks take it over
  only through the shunt loops. The held inputs follow the nodes by 3.7 mV through the VIC
  pair's gate-drain capacitance. The residue is 32 uA from its settled value 6 ns after the b
  edge and 6 uA at 10 ns, crosses it at 11.5 ns, overshoots by 2.9 uA at 14 ns and is within 0.6
  uA at 18 ns and 0.1 uA at 20 ns. At ss_cold the same step is within 0.33 uA at 10 ns. The
  cause is the shunt loops' step response at ss_hot (comparator sinks, error amplifiers and
  lead-lag against the summing-node capacitance), not the DAC drivers.
- **A later latch edge.** clkgen now delays the latch edge after the falling clock edge, and
  leaves the reset at the rising edge where it was. A res_high_po and MIM RC that gave 6.3 ns
  at ss_hot gave 8.9 ns at ss_cold, where the 0.5 uA decision then came 0.61 ns before the
  rising edge that reads it, because the poly resistance rises in the cold. A W=0.42 NMOS of
  L=3.3 discharging 50 fF is slower in the heat, as the shunt loops are. With the lower-noise
  comparator the latch edge comes 20.05 ns after the rising clock edge at ss_hot, 18.82 ns at
  ss_cold, 17.10 ns at tt and 16.22 ns at ff_hot, and the decision at 0.5 uA leaves 2.17,
  3.51, 5.81 and 6.97 ns to the next rising edge (comparator bench on the extracted
  comparator, less the 50 ps input bridge, clean-clone CI run on e227316).
- **Settling left at ss_hot with the first comparator (mended).** With the comparator of the
  first drawn core the settle bench read 1.24 uA at ss_hot, 1.1 % of the 64-unit step 17.5 ns
  after the b edge, 0.005 uA at ss_cold and 0.65 uA at ff_hot. The lower-noise comparator
  (Comparator, Noise at the decision) settles faster at ss_hot: with the same latch delay it
  left 0.56 uA, 0.32 to 0.52 % of every step, nearly a single pole of 3.3 ns. The delaying
  NMOS went from L=3 to L=3.3, which moves the latch edge 0.6 ns later at ss_hot, and the
  bench now reads 0.433 uA at ss_hot and 0.020 uA at ss_cold (project row
  summing_node_settling, at most 0.5 uA). The decision then leaves 2.17 ns to the rising edge
  at ss_hot (project row decision_slack, at least 2 ns), and the sequencer's flow now takes
  cmp by 23.0 ns after the rising edge in place of 21.0, which it meets (setup slack 0.0536 ns,
  set by the b outputs as before).
- **Converter with the delayed latch edge.** With the first comparator and L=3 the transistor
  sine (64 conversions near Nyquist) read 47.70 dB at ss_hot, 0.35 LSB rms and 1.01 LSB at
  worst from the line against the held value, and 50.33 dB at ss_cold (0.28 and 0.54 LSB), and
  the ramp 0.624 LSB at ss_hot, where three codes moved by one. With the lower-noise comparator
  and L=3.3 the clean-clone CI run reads the ramp at 0.521, 0.513, 0.494 and 0.434 LSB at tt,
  ss_cold, ss_hot and ff_hot, and the sine is in the Transistor sine notes.
- **Model's comparator deck after the delay.** model_cmp.inc read cmp 10 ns after each latch
  edge, which now lies past the next rising edge and, in the last cycle, past the end of the
  run, so the characterisation stopped on a failed measure. It now reads each decision at the
  rising edge that ends its cycle, as the sequencer does.
- **Comparator bench inputs after a slow step.** The comparator bench's small inputs follow a
  64-unit step, so they carry its settling error. Its input correction assumed 2 uA per LSB at
  213 LSB/V, and one correction left -0.83 and +0.92 uA at ss_hot and -0.85 and +0.88 uA at
  ff_hot even before the latch was delayed. With the later latch edge it left -0.24 and +0.23
  uA at ss_hot, where the comparator made no decision of either sign. The bench now runs twice
  to find the slope and places the measured run by a secant step between the two, which lands
  within 0.0003 uA of 0.5 uA at every corner, and it gives t_resolve_ns only when the applied
  sink difference lies within 5 % of 0.5 uA.

## Layout

The three drawn blocks are placed from the kit's Magic generators by layout/vic.tcl,
layout/sumnode.tcl and layout/comparator.tcl, and checked with `signoff run` on their own
configurations (KLayout and Magic DRC, netgen LVS, capacitance extraction).

- **Tap contacts as large as the tap (vic).** Tap strips drawn exactly as long as their contact
  strip failed licon.7 at the strip ends and ring corners (8 errors), because the tap must reach
  0.12 um past a contact. The tap is now drawn 0.13 um longer than its contact strip.
- **vdd stub over a gate track (vic).** The first vdd port stub sat over the upper row's hn gate
  track, which put 0.12 fF on hn to vdd against 0.01 fF on hp. It was moved above the ring.
- **Guard-ring contacts at the corners (sumnode).** With the generator's metal1 option on all four
  sides of the n-tap ring, its contact rows met at the corners and failed ct.2 and mcon.2. The
  ring now has contacts on its left and right sides only, with a metal1 band of our own over all
  four sides.
- **Cascode too far from a tap (sumnode).** The first cascode row was one 29.4 um finger tall,
  which left its middle about 15 um from the nearest n-tap (LU.3). Each cascode column is now two
  W=14.7 halves mirrored about a tap strip, and the lower half reaches its source through a
  metal2 jumper across the gate bar.
- **Paint in a device cell (comparator).** Loading a new device cell in the middle of the top
  cell switches Magic's edit cell, so later paint went into the device cell and Magic refused a
  rename. The device procedure now reloads the top cell after saving each device.
- **Via pads too close at short lengths (comparator).** Via pads 0.44 um wide, centred on the two
  stripes of one unit, were 0.1 um apart at L=0.25 and came within 0.105 um of the other stripe's
  stub at L=0.15 (m1.2). The pads now sit 0.1 um outward from their stripes.
- **Implant gap between load resistors (comparator).** res_high_po bars at a 2 um pitch left
  0.73 um between their rpm implants (rpm.2 asks 0.84). A 1.2 um pitch merges the implants.
- **Metal3 bridge near the MIM capacitors (comparator).** A metal3 bridge from the vss trunk to
  both bottom plates came within 1.34 um of the capacitor (capm.11, m3.3d). The sumn capacitor is
  flipped so both bottom-plate straps face the middle and join on metal4.
- **Ring strip under width (comparator).** Rounding each ring edge to the grid on its own left a
  0.165 um li strip (li.1). Ring corners are snapped to the 5 nm grid before the width is added.
- **Asymmetric latch wiring (comparator).** The first extracted comparator decided one sign wrongly
  at tt (12.5 ns): lat coupled 4.2 fF into out_n against 0.7 fF into out_p, and out_p and out_n
  carried 17.8 and 23.9 fF. Mirrored columns, shield tracks, mirror-image track extents and a clock
  device split into two mirrored halves bring every p/n pair within 1 %.
- **Comparator bench on a ringing node.** The comparator bench set its inputs from the sink
  difference at one time point 1 ns ahead of each latch edge. While the node rings, that
  difference alternates by about 1.5 uA from one time point to the next, so at ss_hot the
  corrected input ended at the wrong sign and the schematic read 12.5 ns. The bench now averages
  the difference over the 0.5 ns that end 0.1 ns ahead of the edge. The schematic with the
  20 uA preamplifier below reads 0.64 to 1.08 ns with -0.39 to -0.52 and +0.41 to +0.52 uA at
  the sinks.
- **Drawn comparator at ff_hot.** With the averaged inputs the first drawn comparator decided
  +0.54 uA wrongly at ff_hot and +0.8 uA correctly. The residue still moves by about 1 uA/ns at
  the edge, and the preamplifier outputs lagged the sink gates by about 1 ns (60 kohm on about
  35 fF), so the latch saw almost nothing. Removing the wiring of the sink gates, the
  preamplifier outputs or the summing nodes one at a time did not mend it, and neither did
  30 kohm at 20 uA a side nor a compact redraw (9260 to 6950 um2, below). Scaling all of the
  block's wiring by one half did. The preamplifier now runs 40 uA a side into 15 kohm
  (res_high_po 0.69 x 29 um, the same squares as 0.35 x 14.5 with four times the area), which
  quarters the output pole for 108 uW. The drawn block then decides +-0.5 uA in 1.47 to 2.50 ns
  and +-0.3 uA (+-0.18 uA at ss_hot) correctly at all four corners. Its loops keep 48.5 to 50.4
  degrees against 54 to 58 on the schematic.
- **Compact redraw (comparator).** The first layout set rows across the full 53 um width. The
  redraw stacks the loop devices in one column and the latch in another, 69 x 100 um. Its faults
  met on the way: the row procedure's width parameter was overwritten by a track width, so rings
  came out 0.4 um wide and shorted sumn, lat and vss; merged track extents joined out_p and out_n
  in one slot; two latch p rows 1 um apart left 0.4 um between n-wells (nwell.2a), so one well
  now covers both; dropping the rail shields gave p/n pairs unequal neighbours (pre_p to amp_tail
  1.66 against 0.76 fF) and a wrong decision at tt, so the shields stay; parallel pre links
  0.3 um apart coupled 8.2 fF, so they run 1.8 um apart (5.7 fF).
- **Untrimmed offset wider on the drawn core (first reading).** The stretch row
  offset_untrimmed reads 6 LSB on the drawn core at tt (sample 7) against 3.25 LSB on the
  schematic over the same ten seeds. With no mismatch both netlists read 0 LSB, so the drawing adds no systematic offset.
  Over 30 seeds at tt (`signoff sim signoff/didsar.toml offset --corner tt --samples 30`, with
  and without --schematic) the signed offset has a standard deviation of 3.15 LSB on the drawn
  core (worst 7.25 LSB, 5 seeds over 4) and 2.14 LSB on the schematic (worst 4.75 LSB, 3 seeds
  over 4). The extracted netlist splits each matched device into its drawn fingers, and the
  kit's mismatch scales with each finger's area, so the same seed draws other values and the
  spread should stay the same; a ratio of 1.47 over 30 seeds is unlikely to be chance alone. The
  cause was not found then: no group-by-group reading was run on the extracted netlist. The row
  gates nothing and stood in signoff/pending until the reading below. The schematic misses the stretch limit beyond the first
  ten seeds too, so offset trim is what closes it.
- **Drawn offset against the schematic, device by device (comparator).** The extracted
  comparator has the schematic's device types and lengths everywhere. It splits these devices
  into fingers and adds 17 shorted dummies:

  | devices | schematic | extracted |
  |---|---|---|
  | sinks xsink_p, xsink_n | W=5 L=0.5 | 2 x W=2.5 |
  | error amplifier pairs xsense, xref | W=8 L=0.25 | 2 x W=4 |
  | preamplifier pair xamp_p, xamp_n | W=16 L=1 | 2 x W=8 |
  | latch pair xinput_p, xinput_n (lvt) | W=4 L=0.5 | 2 x W=2 |
  | clock device xclock | W=4 L=0.15 | 2 x W=2 |
  | tails xtail, xamp_tail, xlatch_tail | W=4 L=1, m and mult 8, 10, 8 | 8, 10, 8 separate W=4 |
  | loads xamp_load | res_high_po 0.69 x 29 | two 0.69 x 14.5 bars in series |

  The kit's continuous models, which signoff loads, are not binned in their mismatch. Each
  device or finger draws a threshold shift of A/sqrt(W L mult), with A = 3.356 mV um for
  nfet_01v8, 5.456 for nfet_01v8_lvt and 5.856 for pfet_01v8. Only nfet_01v8 multiplies it by
  (0.992 + 0.064/L)(0.965 + 0.245/W)(0.999 + 0.056/(W L)). A device split into equal fingers
  keeps its area's sigma, and its nfet_01v8 fingers add that factor's ratio: 7.1 % for the
  W=2.5 sink fingers, 5.9 % for W=4, 1.9 % for W=8, and nothing for the lvt and PMOS devices.
  Two load bars carry two res_high_po heads, which adds 3.6 % to the loads.

  tools/offset_sensitivity.py shifts each device's threshold by 3 mV (a source in its gate) and
  each resistor by 100 ohm in benches/comparator_offset.sp without mismatch, and adds the
  shares that the kit's coefficients give. For every seed, the sum of the drawn thresholds
  times these sensitivities tracks the deck's searched threshold with a correlation of 0.992 on
  both netlists, so the linear reading covers the comparator's offset. In uA of sink difference at
  tt, from commit 064be68:

  | group | schematic | extracted |
  |---|---|---|
  | sinks, both sides | 3.03 | 3.19 |
  | preamplifier pair | 1.07 | 1.08 |
  | load resistors | 0.50 | 0.52 |
  | latch pair | 0.61 | 0.58 |
  | latch cross-coupled nfets | 0.33 | 0.24 |
  | error amplifiers and mirrors | 0.10 | 0.10 |
  | comparator | 3.33 (1.66 LSB) | 3.47 (1.74 LSB) |

  The drawing thus adds 4 % to the comparator's offset sigma, nearly all of it in the narrow
  sink fingers. Without mismatch the extracted threshold sits at -0.17 uA, against 0 on the
  schematic. The comparator_offset deck over seeds 1 to 30 (`signoff sim CONFIG alone
  --corner tt --samples 30`, with and without --schematic, where CONFIG is a scratch
  configuration of kind analog that includes signoff/comparator.limits.toml, gives the
  comparator its layout key, runs the deck as bench alone and holds one stretch row on
  alone.offset_ua) gives a standard deviation of 4.85 uA on the schematic and 3.55 uA extracted.
  That is the draw. The schematic's two sinks drew 1.18 and 1.23 times their sigma over these
  seeds, and the two netlists read a correlation of only 0.11 seed by seed. ngspice hands out
  the kit's draws in device order, so a seed draws other values wherever the device list
  differs. This holds for the converter too, where removing devices from an earlier block
  reshuffles every later one. Seed 8 read 5.25 LSB on the drawn core before 5dc01a9 removed
  devices from bias and clkgen, and reads -0.25 LSB after it.

  The offset bench at tt over seeds 1 to 30 on 5dc01a9 (`signoff sim signoff/didsar.toml
  offset --corner tt --samples 30`) gives a standard deviation of 1.94 LSB on the schematic
  (worst 6.25 LSB, 1 seed over 4) and 2.32 LSB on the drawn core (worst 5 LSB, 2 over 4). With
  only the comparator drawn (the same command with --samples 20 on a scratch copy of
  signoff/didsar.toml without the vic and sumnode layout keys), seeds 1 to 20 give 1.68 LSB
  (worst 4 LSB). A variance ratio of 1.43 over 30 seeds each is well within the draw. The
  stretch row's ten seeds read 2.75 LSB on the drawn core. The first reading's 3.15 against
  2.14 LSB came from the earlier comparator, and was most likely the draw as well.

  We keep the drawing. One W=5 finger per sink would take the 5 % back at the cost of the
  sinks' common centroid. The comparator alone (1.7 LSB, over 90 % of its variance in the sinks
  and the preamplifier pair) already exceeds the 1.3 LSB that the budget gives the whole
  converter, so trim or a larger sink area has to close the untrimmed offset.
  In the clean-clone CI run D on a1570f0 the stretch row reads 3.75 LSB on the drawn core (tt
  sample 2), within its 4 LSB, and it is no longer listed in signoff/pending.


## Model

The model's parameters come from four decks that tools/characterise.tcl runs at the corner of
its bench, with the extracted vic, sumnode and comparator and every other block as a schematic.
Each runs the front of the converter from the fixtures with the real bias, DAC, summing nodes and
comparator around the block under test, and feeds it through 1 kohm a side.

- benches/model_dc.inc reads the residue (sink current of sumn less that of sump, from the 0 V
  probes) at 21 operating points: code 128 at 13 held inputs over +-0.63 V, for a least-squares
  fit of offset, linear and cubic terms, and zero input at code 0 and each of bits 0 to 6 alone
  for the weights. A .noise run at zero input refers the noise at the preamplifier outputs to the
  residue, with the dc check of the referral (Comparator, Noise at the decision). That is an
  estimate, because the comparator is clocked and ngspice has no periodic noise analysis.
- benches/model_sah.inc samples -0.6 V, then a full-scale step to +0.6 V while tracking (time
  constant from 10 % to 1 % of the step), then 0 V, each after one cycle of hold and two cycles
  of tracking, and reads the held differential 5 ns after each sampling edge. An ac run gives the
  capacitance at hp while tracking, for kT/C.
- benches/model_cmp.inc clocks the latch with the DAC at code 128 and the sampler tracking. It
  climbs through the threshold in 0.15 uA steps of dc residue and then gives each sign at 2 and
  0.5 uA after a decision of the other sign. Each decision is referred to the dc residue at the
  held input of its cycle, the residue that the model computes. The slower sign gives delay and
  regeneration time constant, and the 13 latch edges give the latch delay after the falling
  clock edge (lat_delay_ns).
- benches/settle_body.inc is the settle bench's body. The model takes settle_frac_64, the part
  of the 64-unit step still to come at the latch edge (the larger of its two directions,
  negative past the step), as settle_left.

The model drives b, trk_req and cmp_en 2.0 ns after the clock edge, as the transistor benches
do, and fires the latch lat_delay_ns after the falling edge. After each DAC step the summing
nodes approach the new DAC current along an exponential whose time constant leaves exactly
settle_left of the step at the latch edge, with its sign, so the model's latch sees what the
settle bench saw and a step from an earlier cycle has died away. The settle bench found the
part left nearly the same for every step size at a corner (0.32 to 0.52 % at ss_hot), so one
figure serves every bit.

Each operating point of the front needs dynamic gmin stepping (about 1.2 s at tt, and raising
itl1 and itl2 to 500 does not avoid it), so the VIC curve has 13 points, against the vic
bench's 121-point sweep of 175 s. The characterisation takes 70 to 88 s a corner on one core:
the operating points take 25 to 40 s (ss_cold slowest), the sampler 16 to 22 s and the
comparator 26 to 33 s, with three such runs at a time on the machine. The ramp bench adds it
to the transistor ramp's 254 to 286 s.

Figures from `signoff sim signoff/didsar.toml model --corner C` and `signoff sim
signoff/didsar.toml ramp --corner C` on 2026-12-22, extracted core, model and transistors as
named. The static gain is the VIC's linear term over one LSB (twice the mean unit, from the
weights) times the sampler gain.

| | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| vic_gm (uA/V) | 415.9 | 386.9 | 353.2 | 460.7 |
| one LSB from the weights (uA) | 1.985 | 1.797 | 1.696 | 2.242 |
| sah_gain | 0.99895 | 1.00112 | 1.00002 | 0.99826 |
| static gain (LSB/V) | 209.36 | 215.61 | 208.22 | 205.08 |
| transistor ramp gain (LSB/V) | 209.35 | 215.42 | 207.90 | 204.95 |
| cmp_offset (uA) | -0.075 | +0.075 | +0.075 | +0.075 |
| cmp_noise, estimate from .noise (uA rms) | 0.41 | 0.35 | 0.35 | 0.47 |
| cmp_delay at 0.5 uA (ns) | 1.94 | 2.46 | 2.48 | 1.60 |
| cmp_tau (ns) | 0.098 | 0.109 | 0.116 | 0.062 |
| sndr_db, model, 0.55 V sine | 47.37 | 47.48 | 46.95 | 46.73 |
| model_diff_lsb, model against transistors | 1 | 1 | 1 | 1 |

In that table the comparator's threshold lies within 0.15 uA of zero at every corner, which is
the step of the climb, so its offset reads +-0.075 uA. Its noise estimate is about 18 pA per
root Hz referred to the pushed current, over a bandwidth set by the preamplifier outputs; the
100 MHz to 10 GHz decades carry most of it at tt.

That table is the first drawn core's, with the noise referred to half the residue. With
the lower-noise comparator, the later latch edge and the logic at 2.0 ns, the clean-clone CI run
on e227316 (2026-12-23, model and ramp benches, extracted vic, sumnode and comparator) gives:

| | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| cmp_noise, referred to the residue, estimate from .noise (uA rms) | 0.437 | 0.373 | 0.370 | 0.506 |
| cmp_offset (uA) | +0.225 | +0.075 | +0.075 | +0.225 |
| cmp_delay at 0.5 uA (ns) | 1.88 | 2.50 | 2.49 | 1.54 |
| lat_delay after the falling edge (ns) | 4.60 | 6.32 | 7.55 | 3.74 |
| settle_left, share of the 64-unit step at the latch edge | +0.00019 | -0.00018 | +0.0040 | -0.0010 |
| sndr_db, model, 0.55 V sine | 47.06 | 47.47 | 47.16 | 46.85 |
| model_diff_lsb, model against transistors | 1 | 0 | 1 | 1 |

The settle deck adds about 280 s to each characterisation, so a ramp corner now takes 793 to
847 s with eight runs at a time.

Every ramp code difference is 1 LSB at most. A noiseless copy of the model's equations places
each ramp input within -0.08 to +1.09 LSB of the bin of its transistor code at the four
corners (a value from 0 to 1 is the same code), so the 1 LSB differences come from inputs that
lie near a transition, moved by the model's comparator noise. The copy is a check made while
characterising and is not part of the project.

- **Sampler gain at ss_cold from a short first hold.** The first sampler deck held for 10 ns
  after the operating point and then sampled +0.6, 0 and -0.6 V with 12 ns holds between. At
  ss_cold the +0.6 V sample came out 9 mV short (sah_gain 0.9928, pedestal -3 mV), so the
  model's gain was 213.8 LSB/V against 215.4 for the transistor ramp, and the model read up to
  2 LSB under it at the top of the ramp (253 against 255). The bootstrap capacitors had not
  charged in the short hold. The deck now holds one full cycle before each sample and tracks for
  two, as a conversion does. A 200 ns first hold gives the same held values within 2 uV at ss_cold, and
  ss_cold now reads sah_gain 1.0011 and at most 1 LSB of difference.
- **Kit compatibility mode lost.** The first runner wrote its own .spiceinit into the run
  folder to set one thread. It took the place of signoff's start-up file, so ngspice ran without
  the kit's hsa compatibility mode and stopped at ss_cold on a fatal BSIM parameter check (Pclm
  negative) in an extracted hvt PMOS of the comparator. The runner now uses signoff's start-up
  file, which sets the mode and one thread, and fails when SPICE_USERINIT_DIR is not set.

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
- **Comparator bench input at ss_hot.** The bench's inputs of +-0.25 LSB around codes 128 and 127
  left only -0.05 and +0.05 uA at the sinks at ss_hot, because the sink difference stepped by about
  1.1 uA between the two codes there, 12 ns after a large step, rather than 2 uA. The comparator
  passed that case only because the latch kickback (see Comparator) pushed each decision the
  expected way. The bench now runs twice: the first run measures the sink difference before each
  latch edge, and the second moves each input by that error at 2 uA per LSB. The second run leaves
  -0.42 and +0.42 uA at ss_hot and -0.50 and +0.50 uA at tt. The first-cut comparator then decides
  in 1.36 ns at ss_hot, the one with the preamplifier in 1.32 ns.
- **ngspice vectors across analyses.** A loop counter made with let in one analysis's plot is
  lost when the next analysis opens a new plot. Loop variables now live in the const plot.
- **vic bench through the sampler in dc.** With device probes gone (they do not survive
  extraction), the vic bench first swept its input through the tracking sampler and read
  6.3 LSB of linearity error at tt. In a dc sweep the bootstrap capacitor holds no charge, so the
  input switch stopped passing near 1.45 V and clipped the top of the sweep. The bench now drives
  the VIC gates through 1 kohm a side, between the real bias, DAC, sumnode and comparator, and
  reads 0.045 LSB at tt. Its tail margin comes from bench copies of the tails held at the tails'
  gate and drain voltages.
- **Sink currents in the wake bench.** The wake bench read the residue from the two sink devices,
  which extraction renumbers and splits. It now runs the converter with 0 V probes in the source
  and VIC branches of each node (didsar_probed in the fixtures) and reads the same bias error at
  tt (0.0106 against 0.0100 LSB).
- **Seeded noise that stayed at zero.** The first noise sine put a trrandom current between the
  summing nodes with a delay of 2.25 ns, so that each draw would start with the DAC step. ngspice
  45 then gives zero throughout (checked in a two-resistor deck: 0 A rms with the delay, the set
  sigma without it), and the record came out identical to the noiseless one. The draws now start
  at time 0 and change at each rising clock edge, 2 ns before the DAC step and 16 ns or more
  before the latch edge.
- **Shunt loops in differential mode (open).** The stability bench drives vsum, which both shunt
  loops share, so it reads their common-mode margin. An exploration deck of the comparator's
  noise work read the differential margin 5 to 8 degrees lower, and with a W=32 preamplifier
  pair 41 degrees against 50.6. No bench reads the differential margin yet; the settle bench's
  differential steps settle as nearly a single pole of 3.3 ns at ss_hot (0.32 to 0.52 % left of
  every step), which shows no sign of a poorly damped loop.
