# didsar datasheet

didsar is an 8-bit, 4 MS/s successive-approximation ADC macro for a microcontroller's
burst-sampled sensor inputs, built with SKY130 1.8 V devices. It converts by subtracting currents
rather than charge. The input sees one 1 pF sampling capacitor per side and no capacitor array, so
a 1 kohm source can drive it directly. Between bursts the macro sleeps in power-down and draws
0.30 uA at ff_hot, and its first conversion 1 us after waking lands on the settled code at every
corner (powerdown_current and wake rows, clean-clone CI run D below).

## Conversion

The differential input is sampled on a 1 pF cap_mim_m3_1 per side by a bootstrapped NMOS switch,
with a bottom-plate switch that opens first. The held voltage drives a source-degenerated
nfet_01v8_lvt pair with 640 uA of tail current, which turns the differential input into a
differential current at the two summing nodes. A binary current-steering DAC of 255 cascoded
1 uA pfet_01v8 units steers each bit to one summing node or the other and subtracts its trial
current there. A low-input-impedance current comparator holds both nodes at a reference voltage
with local shunt feedback and decides the sign of what is left. A preamplifier and a regenerative
latch read the decision and an SR latch holds it.

A SystemVerilog sequencer runs the search from the MSB down, one bit per 40 MHz cycle. It parks the
DAC at the MSB trial (1000_0000) while the sampler tracks, so the residue on either node stays
within 128 uA for any input inside full scale. Ten cycles make a conversion: tracking, eight bit
decisions and a spare cycle in which the sampler tracks again. A conversion launched from idle
first spends one cycle recharging the sampler's bootstrap capacitor and one tracking.

One code step is 2 uA of differential residue, and the nominal transfer is

    code = floor(213 vin + 127.5), limited to 0 to 255

with vin the differential input in volts. A zero input is the centre of code 127, the codes are
offset binary, and one LSB is about 4.69 mV. The DAC unit is IREF / 20 and the V-I converter's
degeneration is the same res_high_po as the SoC's reference resistor, so the full scale follows the
reference current over process and temperature. The measured conversion gain and its spread over
the corners are in the results table (conversion_gain).

## Ports

The ports are those of the didsar subcircuit in analog/didsar.spice, in this order.

| port | direction | level | function |
|---|---|---|---|
| inp, inn | analog input | 1.2 V common mode, 0.9 to 1.5 V a side | differential input, +-0.6 V full scale; 1 pF sampling capacitor per side |
| clk | input | CMOS, 0 to vdd | conversion clock, 40 MHz; stopped at the first gate inside the macro in power-down |
| rst_n | input | CMOS, active low, asynchronous | resets the sequencer as a power-down of the logic alone; its release runs the wake sequence |
| pd | input | CMOS, active high, asynchronous | power-down of the whole macro; its release is synchronised to clk |
| start | input | CMOS, active high, synchronous to clk | requests a conversion at each rising clock edge; held high, it gives back-to-back conversions |
| iref | analog input | 20 uA into the pin | reference current, sunk to vss by the bias generator; the sink opens in power-down |
| code7 to code0 | output | CMOS | result, MSB first; changes only with valid, and reads 0 in power-down and reset |
| valid | output | CMOS | high for one clock cycle when a new code is loaded |
| ready | output | CMOS | high once the hold-off after a wake or reset has ended, and through conversions |
| vdd | supply | 1.7 to 1.9 V | one supply for the analog blocks and the sequencer |
| vss | ground | 0 V | |

In the benches the digital inputs are driven through 50 ohm with 0.5 ns edges, and the sequencer
runs in ngspice as Verilator through d_cosim. Its outputs reach the transistor drivers 2.0 ns
after the clock edge, mid-rail to mid-rail, with 0.1 ns edges, the output constraint of the
sequencer's flow. start is taken into several registers without a
synchroniser, so it must come from logic clocked by clk (Sequencer flow notes, Not done).

## Operating conditions

| parameter | value |
|---|---|
| supply vdd | 1.7 to 1.9 V, 1.8 V typical |
| temperature | -40 to 85 C |
| reference current iref | 20 uA, the SoC bandgap voltage over a res_high_po (the benches use 1.2 V over 60 kohm, mirrored into the pin) |
| input common mode | 1.2 V |
| differential full scale | +-0.6 V (+-0.3 V a side) |
| source impedance | 1 kohm a side |
| clock | 40 MHz, 0.5 ns edges, 50 % duty cycle |
| conversion rate | 4 MS/s with start held high |

The CI corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C, resistors and capacitors high),
ss_hot (ss, 1.7 V, 85 C, high) and ff_hot (ff, 1.9 V, 85 C, low). The specification's stretch row
runs the converter at 5 MS/s from a 50 MHz clock at tt alone, and the logic flow does not time it.

## Timing

Back to back, a conversion takes ten cycles of 25 ns, counted from the rising edge that launches
it at the end of cycle 9 of the conversion before. A launch from idle adds two cycles ahead of
cycle 0 (below).

| instant | what happens |
|---|---|
| launch edge | start and ready are high in cycle 9, or two cycles after a launch from idle; cycle 0 begins, trk_req is high and the DAC parks at 1000_0000 |
| cycle 9 of the conversion before, and cycle 0 | the sampler tracks, 50 ns back to back |
| rising edge ending cycle 0 | trk_req falls; the sampling instant is the opening of the bottom-plate switch, which clkgen opens 0.3 to 0.6 ns before the input switch |
| cycles 1 to 8 | one bit a cycle from the MSB: the sequencer sets the trial up to 2.0 ns after the rising edge, the summing nodes settle, clkgen fires the comparator's latch 3.7 to 7.5 ns after the falling edge (run D), and the rising edge that ends the cycle reads the decision and sets the next trial |
| rising edge ending cycle 8 | code loads, valid rises for one cycle, trk_req rises and the DAC parks |
| rising edge ending cycle 9 | the next conversion launches if start is high |

The code is therefore valid 200 ns after its sampling instant and stays for ten cycles when
conversions run back to back. The sequencer's constraints leave half a clock period (12.5 ns) of
each path from code, valid and ready to the SoC. The routed sequencer drives b, trk_req and
cmp_en 1.69 to 1.75 ns after the clock edge at the slow library corner and 0.58 to 0.60 ns at the
fast one (flow bench, run D), within the 2.0 ns that its constraints give it, and every converter
bench models them at those 2.0 ns. The latch delay (4.6 ns at tt, 6.3 at ss_cold, 7.5 at ss_hot
and 3.7 at ff_hot, from the model bench in run D) lets the residue settle to 0.45 uA or better
after the largest DAC step, and the decision then reaches the sequencer 2.19 ns or more before the
rising edge that reads it (settle and comparator benches, run D),
inside the 23.0 ns input delay that its flow is timed with (Sequencer flow notes, Constraints;
design notes, Summing-node settling).

While idle the sampler tracks, except for one cycle in ten in which trk_req falls to recharge the
bootstrap capacitor. The clock may stop with pd low for any time, and trk_req then stays high while
the capacitor drains. A conversion from idle therefore starts at the first rising edge at which
start is high by dropping trk_req for one cycle, which recharges the capacitor. The next edge
raises trk_req again, and the sampler tracks for that cycle and cycle 0 (50 ns, as back to back)
before the sampling edge. The launch at the end of the wake hold-off does the same.

| latency, from the rising edge that samples start to the edge that raises valid | cycles | at 40 MHz |
|---|---|---|
| back to back, start sampled at the edge ending cycle 9 | 9 | 225 ns |
| first conversion from idle or from the end of the hold-off | 11 | 275 ns |

The 11 cycles from idle are printed by seq_tb after the clock has stood still in idle with pd low
(seq bench, `signoff sim signoff/didsar.toml seq --corner tt` at commit 904c8a0), whose
idle_start check holds the same count for a start in each of the ten idle cycles. The ramp bench
at tt on the same commit (`signoff sim signoff/didsar.toml ramp --corner tt`) reads its first
code at edge 50, 11 cycles after the edge that raises ready. The sampler's first sample after one
recharge cycle from drained bootstrap capacitors is in the design notes (Sequencer timing).

**Wake-up.** pd reaches the sequencer through a two-flop synchroniser, after which a hold-off
counts 37 cycles. ready is low for 38 rising edges after the release and rises on the 39th, 950 to
975 ns after the pd edge at 40 MHz in either clock phase (the sequencer's RTL testbench checks the
39 edges, run D). The bias generator's 4x boost on vbp and
vbpc runs through the whole hold-off. A start that arrives during the hold-off waits, and the edge
that raises ready launches it as from idle. The specification's wake row converts 1 us
after the release and compares the result with the settled code.

**Power-down.** pd sets the synchroniser asynchronously, so even a pulse shorter than a clock
period takes effect at once: ready and valid fall, code reads 0, a conversion in progress is
abandoned and the DAC parks. In the analog blocks the clock stops at clkgen's first gate, every
bias line is pulled to its off rail and the iref sink opens. The power-down current in the results
table is taken with the clock running. rst_n acts on the sequencer in the same way and starts the
same wake sequence on release, but leaves the analog blocks biased.

## Results

Every figure in this section names its run, and whether it comes from the schematic, the
extracted layout, Icarus, the OpenROAD flow or the model.

| run | command | date (UTC) and tree | netlists |
|---|---|---|---|
| D | `bash .ci/run` in a clean clone with an empty HOME, which runs `signoff run` on signoff/didsar.toml, vic.toml, sumnode.toml and comparator.toml (ngspice 45, Icarus 13, OpenROAD-flow-scripts) | 2026-12-23 from 06:32, commit a1570f0 | vic, sumnode and comparator from their extracted netlists (Magic, capacitance only), bias, clkgen, sah and dac as schematics with junction areas and estimated wire loads; the model with parameters that its block benches measure on those netlists at each corner; the sequencer RTL and the model in Icarus; the routed sequencer on sky130_fd_sc_hd |
| L | `make linearity` and `make sweep` (Icarus 13, model bench through ngspice 45) | 2026-12-22, 15:09 to 15:21, commits cdc37b4 and 56322d6 | the model with parameters from the model bench at each corner, on the first drawn comparator, before its noise redesign, with the noise referred to half the residue |

The curves below also name two earlier runs of the first drawn comparator, with the benches'
logic at 0.3 ns and the latch at the falling edge: R, `signoff run signoff/didsar.toml` on
2026-12-22 from 15:19 to 15:42 at commit 56322d6, and S, `bash .ci/run` in a clean clone on the
same day from 13:50 to 14:10 at commit 35a9c36.

The values file of run D labels every figure of the converter's configuration "schematic", but its
cell netlists and log show vic, sumnode and comparator extracted. A schematic-only run of this
design was not made.

Each cell gives the figure of the run named in the last column. The dac and offset rows run ten
mismatch seeds a corner and show the worst. An empty cell is a corner that the row does not name.

| row | limit | unit | tt | ss_cold | ss_hot | ff_hot | from |
|---|---|---|---|---|---|---|---|
| converter_ramp_typical | at most 1.5 | LSB | 0.521 |  |  |  | extracted D |
| converter_ramp | at most 1.5 | LSB | 0.521 | 0.513 | 0.494 | 0.434 | extracted D |
| converter_monotonic | at most 0 | steps | 0 | 0 | 0 | 0 | extracted D |
| wake | at most 1 | LSB | 0 | 0 | 0 | 0 | extracted D |
| power | at most 4.6 | mW | 2.463 |  |  |  | extracted D |
| powerdown_current | at most 2 | uA |  |  |  | 0.3028 | extracted D |
| comparator_resolve | at most 8 | ns | 2.043 | 2.621 | 2.731 | 1.762 | extracted D |
| dac_dnl | at most 0.7 | LSB | 0.3144 | 0.3684 | 0.3077 | 0.2767 | extracted D |
| summing_node_low | 0.95 to 1.2 | V |  | 1.076 | 1.074 |  | extracted D |
| summing_node_high | 0.95 to 1.2 | V |  | 1.084 | 1.085 |  | extracted D |
| loop_stability | at least 45 | degrees | 56.43 | 57.4 | 56.8 | 53.49 | extracted D |
| sndr_model | at least 45 | dB | 46.83 | 47.59 | 47.01 | 46.74 | model D, parameters from block benches on the extracted core |
| model_agreement | at most 1 | LSB | 1 | 0 | 0 | 0 | model D against the extracted ramp |
| sequencer_bench | at most 0 | checks | 0 |  |  |  | Icarus D |
| sequencer_reset | at most 0 | outputs | 0 |  |  |  | Icarus D |
| sequencer_setup | at least 0 | ns | 0.0458 |  |  |  | flow D |
| sequencer_hold | at least 0 | ns | 0.1421 |  |  |  | flow D |
| sequencer_routed | at most 0 | violations | 0 |  |  |  | flow D |
| offset_untrimmed (stretch) | at most 4 | LSB | 3.75 |  |  |  | extracted D |
| rate_5msps (stretch) | at most 1.5 | LSB | 0.521 |  |  |  | extracted D |
| sah_tracking_low | at most 0.235 | mV | 0.02535 | 0.02258 | 0.05952 | 0.0196 | extracted D |
| sah_tracking_high | at most 0.235 | mV | 0.01493 | 0.01329 | 0.03514 | 0.02565 | extracted D |
| sah_hold_bend | at most 0.1 | LSB | 0.007181 | 0.006584 | 0.00521 | 0.004984 | extracted D |
| sah_droop | at most 0.25 | LSB | 0.001984 | 0.001792 | 0.001344 | 0.002347 | extracted D |
| sah_after_idle | at most 0.1 | LSB | 0 | 0 | 0 | 0 | extracted D |
| sah_after_relaunch | at most 0.1 | LSB | 0.00448 | 0.003648 | 0.00384 | 0.004843 | extracted D |
| sah_vds_max | at most 1.95 | V | 1.829 | 1.737 | 1.74 | 1.931 | extracted D |
| sah_vgs_max | at most 1.95 | V | 1.875 | 1.789 | 1.771 | 1.946 | extracted D |
| sah_vbs_max | at most 1.95 | V | 1.829 | 1.737 | 1.74 | 1.931 | extracted D |
| sah_in_converter_vmax | at most 1.95 | V | 1.857 | 1.8 | 1.752 | 1.947 | extracted D |
| sah_vbs_forward | at most 0.3 | V | 0.2003 | 0.193 | 0.2195 | 0.2248 | extracted D |
| wake_bias | at most 0.25 | LSB | 0.006289 | 0.06935 | 0.009423 | 0.02876 | extracted D |
| vic_linearity | at most 0.4 | LSB | 0.04981 | 0.07526 | 0.06237 | 0.1745 | extracted D |
| vic_tail_margin | at least 0 | V | 0.218 | 0.1812 | 0.2179 | 0.2456 | extracted D |
| conversion_gain | 204 to 216 | LSB/V | 209.4 | 215.4 | 207.9 | 204.9 | extracted D |
| summing_node_transient_low | 0.95 to 1.2 | V |  | 0.9629 | 0.9393 |  | extracted D |
| summing_node_transient_high | 0.95 to 1.2 | V |  | 1.173 | 1.189 |  | extracted D |
| decision_noise | at most 0.6 | uA | 0.4365 | 0.3731 | 0.3704 | 0.5062 | extracted D, model bench (.noise estimate) |
| noise_referral | 1.98 to 2.02 | uA/uA | 2 | 2 | 2 | 1.999 | extracted D, model bench |
| summing_node_settling | at most 0.5 | uA |  | 0.0211 | 0.4451 |  | extracted D |
| decision_slack | at least 2 | ns | 5.823 | 3.533 | 2.194 | 6.981 | extracted D |
| sequencer_rtl | at most 0 | checks | 0 |  |  |  | Icarus D |

The rows down to rate_5msps are the specification's, and the rest are the project's own. What the
rows measure:

- converter_ramp and converter_ramp_typical: largest distance of the 16 ramp codes at 4 MS/s from
  their least-squares line. The inputs are the bin centres of codes 1, 22, 43, 48, 69, 90, 111,
  116, 137, 158, 163, 184, 204, 215, 226 and 253. converter_monotonic counts steps that go down,
  and conversion_gain is the slope of the line.
- wake: first conversion 1 us after pd is released, against the settled code. wake_bias is the
  DAC error at that code from the unit current during the first conversion.
- power: analog macro supply power while converting at 4 MS/s. powerdown_current: analog macro
  supply current in power-down. Neither includes the sequencer's standard cells, which run as
  d_cosim, or the reference current.
- comparator_resolve: latch edge to a correct decision at 0.5 uA of either sign.
- dac_dnl: largest DNL over the 255 code transitions, built from the eight measured bit weights.
- summing_node_low and summing_node_high: settled node voltages over the residue range.
  summing_node_transient_low and summing_node_transient_high: the extremes during the 16 ramp
  conversions, with DAC and park steps.
- loop_stability: smallest phase margin of any feedback loop.
- sah rows: tracking error 50 ns after a full-scale step through 1 kohm, bend of the held value,
  droop over 225 ns, the first sample after a long idle, the first sample of a launch from idle
  with one recharge cycle from drained bootstrap capacitors, and the largest device voltages
  against the kit's 1.95 V model range, in the sah bench and (sah_in_converter_vmax) under
  clkgen's phases in the ramp bench.
- vic_linearity and vic_tail_margin: the V-I converter's distance from its line over +-0.6 V,
  and its tail headroom.
- offset_untrimmed: converter offset at zero input over ten mismatch seeds, before trim.
  rate_5msps: the ramp at 5 MS/s from a 50 MHz clock.
- sequencer_bench: the self-checking testbench around the model (31634 checks in run D).
  sequencer_reset: outputs unknown after reset. sequencer_rtl: the RTL testbench around an ideal
  comparator (22 checks in run D). sequencer_setup, sequencer_hold and sequencer_routed: worst slack at the flow's
  slow and fast corners with a 5 % derate, and the detailed router's violations.
- decision_noise: the comparator's noise at the decision from .noise over 10 kHz to 10 GHz at
  the preamplifier outputs, referred to the residue (1 LSB = 2 uA), an estimate because the
  comparator is clocked. noise_referral: the dc check of that referral, the residue that 1 uA
  pushed from one summing node to the other moves, which must be 2.
- summing_node_settling: the residue at the first latch edge after each DAC step and sampling
  edge of two conversions, against its value three cycles later, with the logic 2.0 ns after the
  clock. decision_slack: from the slower 0.5 uA decision to the rising edge that reads it.

Every binding figure meets its limit except summing_node_transient_low. The misses and thin
margins, all from run D:

- summing_node_transient_low misses at ss_hot, 0.939 V on the extracted core, and is met on
  the ramp at ss_cold (0.963 V). The park step at the end of a conversion moves up to 125 units
  at once, and the node dips for a few ns while the sampler tracks. Four recorded attempts did
  not fix it, and the design notes (Summing nodes) show why the dip scales with the step. The
  ramp and wake rows still hold at both corners.
- sah_in_converter_vmax is 1.947 V at ff_hot and sah_vgs_max 1.946 V at ff_hot, against the
  kit's 1.95 V. In the converter the worst device is the sampler's own control switch, whose
  base the falling trkb couples about 50 mV below ground.
- summing_node_transient_high holds on the ramp (1.189 V at ss_hot). A near-Nyquist input lifts
  the node that gains current above 1.2 V at ss_cold while the sampler tracks, by the same step
  response as the dip. This comes from a whole-macro transistor run outside the project's
  benches, not from run D; no project bench reads the nodes on a sine.
- summing_node_settling is 0.445 uA at ss_hot against 0.5 uA, and decision_slack 2.19 ns at
  ss_hot against 2 ns. Both depend on the latch delay, and pull against each other.
- decision_noise is 0.506 uA at ff_hot against 0.6 uA, over the plan's 0.5 uA target.
- loop_stability is 53.5 degrees at ff_hot against 45, under the plan's 60 degree target. The
  comparator before the noise redesign read 47.5 degrees.
- sequencer_setup is 0.046 ns.
- offset_untrimmed, a stretch row, reads 3.75 LSB on the extracted core against 4. The earlier
  5.25 LSB was the mismatch draw, not the drawing (design notes, Layout), and the comparator
  alone has an offset sigma of 1.74 LSB, over the 1.3 LSB that the plan gives the whole
  converter, so trim is what makes this row safe.
- rate_5msps, the other stretch row, is met at 0.521 LSB at tt. The latch delay is fixed in
  time, so at 50 MHz the slow corners would leave the decision no time.
- model_agreement is met with no margin at tt, where one model code differs from its transistor
  code by one (0 at the other corners). The ramp bench prints beneath it where the model's
  noiseless residue equation puts each input inside the transistor's code, and the farthest
  input lies 0.017, 0.041, 0 and 0.015 LSB outside it at tt, ss_cold, ss_hot and ff_hot, so the
  difference comes from an input near a transition, moved by the model's seeded comparator
  noise (0.37 to 0.51 uA rms, an estimate from .noise).

The drawn blocks have configurations of their own, each with one locked row on the extracted
block and its neighbours as schematics, from the same run D (printed by the same command from the
three blocks' values files).

| row | limit | unit | tt | ss_cold | ss_hot | ff_hot | from |
|---|---|---|---|---|---|---|---|
| vic_linearity_drawn | at most 1.5 | LSB | 0.04986 | 0.07531 | 0.06245 | 0.1748 | extracted D |
| summing_node_low_drawn | 0.95 to 1.2 | V |  | 1.075 | 1.073 |  | extracted D |
| summing_node_high_drawn | 0.95 to 1.2 | V |  | 1.084 | 1.084 |  | extracted D |
| comparator_resolve_drawn | at most 8 | ns | 2.017 | 2.612 | 2.653 | 1.671 | extracted D |

### Outside CI

The transistor sine converts a 1.9375 MHz sine of 0.58 V peak, 64 conversions at 4 MS/s, on the
whole macro (Transistor sine notes). ngspice's devices are silent in transient, so these records
hold quantisation, distortion and settling, and no device noise, except the row that injects the
model's noise estimate. With 64 samples an ideal quantiser reads 48.5 to 51.3 dB. The first four
rows are the design of run D: `signoff sim benches/records.toml sine --corner
tt,ss_cold,ss_hot,ff_hot` on commit a1570f0, extracted vic, sumnode and comparator, 2026-12-23.

| corner | design and run | SNDR (dB) | ENOB | codes from the held value, rms and worst (LSB) |
|---|---|---|---|---|
| tt | run D's design | 49.12 | 7.87 | 0.301, 0.51 |
| ss_cold | run D's design | 50.32 | 8.07 | 0.279, 0.52 |
| ss_hot | run D's design | 48.64 | 7.79 | 0.314, 0.55 |
| ff_hot | run D's design | 49.23 | 7.89 | 0.289, 0.55 |
| tt | the design of commit e227316, with 0.437 uA rms of seeded decision noise between the summing nodes (`signoff sim benches/records.toml sine_noise --corner tt`) | 48.04 | 7.69 | 0.345, 0.70 |
| ff_hot | first drawn core (extracted vic, sumnode and comparator with the 40 uA preamplifier), logic at 0.3 ns, 2026-12-22 | 48.98 | 7.84 | 0.328, 0.76 |

Each block's shortest bench ran once on the schematic at the eight crossings that the
specification's ranges allow, and the ramp at the three that looked worst (Crossing corners notes,
`make crossings`, 2026-12-22), the dac bench without mismatch. Every block row and the ramp hold
there. The conversion gain at ss_cold_rc_low (ss, 1.7 V, -40 C, resistors and capacitors low)
reads 216.1 LSB/V, just over the 204 to 216 LSB/V that conversion_gain holds at the CI corners,
and the ramp's end codes reach 0 and 255 there.

The model's full-code histogram and spectrum with the parameters that the model bench measured at
each corner (run L, `make linearity`) give the figures below; the ideal parameters are shown for
comparison (Real-number model notes). The histogram ramps over 65536 conversions from -0.64 to
+0.64 V, and the sine is 1.996 MHz at 0.55 V peak over 1024 conversions. Model figures, with the
comparator noise estimated from .noise.

| parameters | SNDR (dB) | SFDR (dB) | DNL (LSB) | INL (LSB) |
|---|---|---|---|---|
| ideal | 49.15 | 64.05 | 0.053 | 0.033 |
| block benches at tt | 47.37 | 66.74 | 0.095 | 0.102 |
| block benches at ss_cold | 47.48 | 65.83 | 0.093 | 0.151 |
| block benches at ss_hot | 46.95 | 65.69 | 0.095 | 0.157 |
| block benches at ff_hot | 46.73 | 63.42 | 0.118 | 0.215 |

Against input frequency at tt the model's SNDR stays within 47.25 to 47.66 dB from 0.05 to
1.996 MHz, and against amplitude at 1.996 MHz it rises from 27.8 dB at 0.06 V to 47.98 dB at
0.6 V; at 0.62 V the sine clips (run L, `make sweep`).

## Curves

![Ramp codes against input](img/ramp_codes.png)

The 16 ramp conversions at tt from run S (extracted vic, sumnode and comparator), with the ideal
line of 213 LSB/V through code 127 and the least-squares line of the codes.

![DAC DNL against code](img/dac_dnl.png)

DNL at every code transition, built from the eight bit weights that the dac bench measures, for
the worst of the ten mismatch seeds at tt in run S (sample 2, 0.374 LSB at code 128). The dashed
lines are the specification's 0.7 LSB.

![Model spectrum](img/model_spectrum.png)

Spectrum of 1024 conversions of a 1.996 MHz sine at 0.55 V peak from the model with the
parameters that the model bench measured at tt on the extracted core (run R, the model bench's
run folder at tt).

![Model SNDR against input frequency](img/model_sndr_frequency.png)

SNDR against input frequency at 0.55 V peak from the model with the parameters of the model
bench at tt (run L, `make sweep`).

## Layout

vic, sumnode and comparator are drawn by one Magic script each from the kit's device generators,
with their matched groups in common-centroid rows with dummies inside guard rings. All three pass
DRC (the kit's KLayout deck and Magic's full rules) and LVS (netgen) with zero errors in run D. The
sequencer is placed and routed by the stock OpenROAD flow (run D). bias, clkgen, sah and dac are not
drawn, and there is no macro floorplan yet, so the macro has no total area.

| block | size (um) | area (um2) | extracted wiring (fF) |
|---|---|---|---|
| vic | 33.15 x 62.51 | 2072 | 369 |
| sumnode | 58.53 x 59.98 | 3511 | 939 |
| comparator | 80.48 x 104.65 | 8422 | 704 |
| seq | 69.09 x 69.09 | 4773, of which 1978 in cells | |

The areas of the drawn blocks are run D's figures, and their sizes and wiring are those of the
README (README, Layout). The sequencer's die and cell area come from the flow bench of run D
(its 6_final.def and final report).

| vic | sumnode | comparator |
|---|---|---|
| ![vic layout](img/vic_layout.png) | ![sumnode layout](img/sumnode_layout.png) | ![comparator layout](img/comparator_layout.png) |

The pictures show wells, diffusion, poly and metals one to four (`make pictures`).

## Not done

- The specification leaves an offset trim and a tenth bit to later work.
- The crossing corners ran outside CI and on the schematic only. At ss_cold_rc_low the conversion
  gain lies over the window that conversion_gain holds at the CI corners (above).
- The summing node leaves its 0.95 to 1.2 V window in transient at both slow corners: below it
  at ss_hot after the park step, and above it at ss_cold with a near-Nyquist input (above).
- The S1 turn-off order against S2's reclosing was read in the converter at ff_hot only, not at
  the slow corners (design notes, Sampler and V-I converter), and the crossing corners were not
  run again after clkgen's drivers changed.
- The sequencer's layout has had no LVS and no DRC of its own, and no gate-level simulation.
- bias, clkgen, sah and dac have no layout, and the macro has no top-level assembly.
- The noise at the decision is an estimate from .noise, because ngspice has no periodic noise
  analysis and its devices are silent in transient. The model carries it as a seeded Gaussian
  draw at each decision.
- The model's records (run L) and the curves from the earlier runs predate the comparator's
  noise redesign and the later latch edge; they were not made again.

## Regenerating the figures

The results tables come from

    python3 tools/results_table.py datasheet --values "extracted D=RUN_D/values.csv" \
      --commands "command D=RUN_D/values.csv" signoff/didsar.limits.toml signoff/didsar.toml

where RUN_D is run D's spec folder (build/signoff/didsar/spec after `make signoff`), and the
last column of the model and sequencer rows was then named by hand (model, Icarus or flow).
The drawn rows come from the same command with the three blocks' values files and limits. The
curves come from tools/datasheet_plots.py, which needs matplotlib:

    python3 tools/datasheet_plots.py ramp RUN_S/ramp/tt/ramp_codes.txt \
      --title "Ramp at 4 MS/s, tt, extracted vic, sumnode and comparator"
    python3 tools/datasheet_plots.py dnl RUN_S/dac/tt_sample_*/dac_weights.txt
    python3 tools/datasheet_plots.py spectrum RUN_R/model/tt/model_sine.txt \
      --title "Model spectrum, 1.996 MHz at 4 MS/s, tt, parameters from block benches"
    python3 tools/datasheet_plots.py sweep build/sweep/table.md \
      --title "Model SNDR against input frequency, tt, parameters from block benches"

Each command draws one PNG into doc/img and fails with a message on a missing or garbled input.
