# Transistor sine

The sine bench converts a near-Nyquist sine on the whole macro in transistors, so that the
dynamic errors of a conversion show up in the SNDR. It runs outside CI, because one corner
takes about as long as three ramps.

## Bench

benches/sine.sp drives the macro as the ramp bench does: the input through 1 kohm a side around
a 1.2 V common mode, the clock with 0.5 ns edges, reset released before the second edge and the
first conversion after the wake hold-off. The input is a 1.9375 MHz sine of 0.58 V peak
differential, 31 cycles in 64 conversions at 4 MS/s, so the record is coherent and needs no
window. Its phase keeps every sample about 2.8 degrees away from a zero crossing. The deck
writes the input at each sampling instant, the held differential and the eight code bits of
each of the 64 conversions to sine_codes.txt.

tools/sndr.py reads that file, takes a numpy FFT of the codes and prints:

| figure | meaning |
|---|---|
| sndr_db | signal bin (31) against every other bin but DC |
| enob | (sndr_db - 1.76) / 6.02 |
| rms_error_lsb | rms of noise and distortion in LSB, from the same bins |
| signal_peak_lsb | peak of the fitted signal in LSB |
| held_gain_lsb_per_v | slope of a line fitted to the codes against the held differential |
| held_rms_lsb, held_worst_lsb | rms and largest distance of the codes from that line |
| code_min, code_max | code range of the 64 conversions |
| codes_at_ends | conversions that read 0 or 255 |

The line leaves out codes at 0 or 255, which may be clipped. For an ideal converter the codes sit
about 0.29 LSB rms from it, and the worst a little over 0.5 LSB, because the fitted line takes up
some of the rounding. A larger distance arises in the conversion itself, after the sampler. The
script fails on a missing or short table, a field that is not a number, a bit level near the
threshold, or a record whose strongest bin is not the signal's.

With only 64 samples, an ideal quantiser reads anywhere from about 48.5 to 51.3 dB on this record,
depending on where the samples fall against the code edges (conversion gain and sampling instant).
Differences of about 1 dB between runs therefore mean little, and the held-value figures show the
converter's own error. The goal is at least 45 dB at tt, ss_cold and ff_hot.

Run it with `make sine CORNER=ff_hot`, which is
`signoff sim benches/records.toml sine --corner ff_hot`. One corner took 8 to 10 minutes of
CPU time in ngspice 45 as installed on this machine, the build that CI uses.

## Results

Every figure is from the schematic with junction areas and estimated wire loads, except the
drawn-core row, which simulates the extracted vic, sumnode and comparator (capacitance only) with
the other blocks as schematics. All ran in ngspice 45 as installed on this machine, with the command above (the crossing ff_cold is ff at 1.9 V and
-40 C). The first-cut rows ran the same benches with the first cut's comparator.

| date | corner | design | SNDR (dB) | ENOB | rms error (LSB) | from held value, rms and worst (LSB) | codes | at the ends | goal |
|---|---|---|---|---|---|---|---|---|---|
| 2026-12-22 | tt | first cut, latch on the sink gates | 51.35 | 8.24 | 0.238 | 0.239, 0.53 | 3 to 251 | 0 | met |
| 2026-12-22 | ff_hot | first cut, latch on the sink gates | 43.05 | 6.86 | 0.594 | 0.605, 1.23 | 8 to 246 | 0 | missed |
| 2026-12-22 | tt | comparator preamplifier | 50.04 | 8.02 | 0.270 | 0.277, 0.48 | 6 to 248 | 0 | met |
| 2026-12-22 | ff_hot | comparator preamplifier | 49.17 | 7.88 | 0.286 | 0.287, 0.59 | 11 to 243 | 0 | met |
| 2026-12-22 | ss_cold | comparator preamplifier | 48.60 | 7.78 | 0.337 | 0.238, 0.52 | 0 to 255 | 7 | met, clipped |
| 2026-12-22 | ss_hot | comparator preamplifier | 49.34 | 7.90 | 0.291 | 0.295, 0.46 | 6 to 248 | 0 | met |
| 2026-12-22 | ff_cold (crossing) | comparator preamplifier | 49.66 | 7.96 | 0.286 | 0.288, 0.49 | 4 to 250 | 0 | met |
| 2026-12-22 | ss_cold | final sizing with a park in two half steps | 37.78 | 5.98 | 1.129 | 0.320, 0.53 | 5 to 249 | 0 | missed |
| 2026-12-22 | tt | final sizing | 50.12 | 8.03 | 0.268 | 0.273, 0.46 | 6 to 248 | 0 | met |
| 2026-12-22 | ss_cold | final sizing | 49.44 | 7.92 | 0.298 | 0.298, 0.48 | 2 to 252 | 0 | met |
| 2026-12-22 | ff_hot | final sizing | 48.72 | 7.80 | 0.307 | 0.321, 0.59 | 9 to 245 | 0 | met |
| 2026-12-22 | ff_hot | drawn core (extracted vic, sumnode and comparator with the 40 uA preamplifier) | 48.98 | 7.84 | 0.299 | 0.328, 0.76 | 8 to 246 | 0 | met |
| 2026-12-22 | ss_hot | drawn core, logic at 2.0 ns, latch edge delayed | 47.70 | 7.63 | 0.352 | 0.351, 1.01 | 7 to 248 | 0 | met, under 48 dB |
| 2026-12-22 | ss_cold | drawn core, logic at 2.0 ns, latch edge delayed | 50.33 | 8.07 | 0.269 | 0.283, 0.54 | 2 to 252 | 0 | met |
| 2026-12-23 | tt | lower-noise comparator, logic at 2.0 ns, latch delay L=3.3 | 49.12 | 7.87 | 0.300 | 0.300, 0.54 | 6 to 248 | 0 | met |
| 2026-12-23 | ss_cold | lower-noise comparator, logic at 2.0 ns, latch delay L=3.3 | 50.31 | 8.06 | 0.270 | 0.273, 0.53 | 2 to 252 | 0 | met, 48 dB met |
| 2026-12-23 | ss_hot | lower-noise comparator, logic at 2.0 ns, latch delay L=3.3 | 48.64 | 7.79 | 0.316 | 0.317, 0.55 | 7 to 248 | 0 | met, 48 dB met |
| 2026-12-23 | tt | as above, with 0.437 uA rms of seeded decision noise (sine_noise) | 48.04 | 7.69 | 0.340 | 0.345, 0.70 | 6 to 248 | 0 | met |
| 2026-12-23 | tt | relaunch from idle, clkgen phase drivers mended, commit a1570f0 | 49.12 | 7.87 | 0.300 | 0.301, 0.51 | 6 to 248 | 0 | met |
| 2026-12-23 | ss_cold | the same | 50.32 | 8.07 | 0.269 | 0.279, 0.52 | 2 to 252 | 0 | met, 48 dB met |
| 2026-12-23 | ss_hot | the same | 48.64 | 7.79 | 0.316 | 0.314, 0.55 | 7 to 248 | 0 | met, 48 dB met |
| 2026-12-23 | ff_hot | the same | 49.23 | 7.89 | 0.290 | 0.289, 0.55 | 8 to 246 | 0 | met |

The first cut lost its SNDR at ff_hot during conversion, not in the sampler: the latch kicked
the comparator's sink gates at every latch edge and the two shunt loops recovered unequally, by
DAC code (design notes, Comparator). The comparator preamplifier removed that. At ss_cold the
conversion gain (222 LSB/V in the ramp) puts the 0.58 V sine's peak at 128 LSB, so seven of the
64 codes sit at 0 or 255 and the figure there includes that clipping. It will change when the
conversion gain is set for the corners. At tt both designs sit at the quantisation limit, and the
1.3 dB between them comes from where the samples fall against the code edges.

The final sizing rows are the design before the comparator's noise redesign: the W=240 VIC pair with Rdeg 4.21 kohm, the
cascoded reference sinks, the comparator with its preamplifier and offset sizing (sinks L=0.5,
40 uA amplifiers), and the sampler that turns off base first. Its conversion gain (209 LSB/V at
tt, 215 at ss_cold) keeps the sine off the rails at every corner. A park of the DAC in two half
steps, tried for the summing-node dip, left the DAC away from 1000_0000 while the sampler tracked,
so a near-Nyquist input pushed more residue into a sink than its bias and the held values fell up
to 16.7 mV short at ss_cold. The sequencer parks in one step again (design notes, Summing nodes).

The drawn-core row ran on the extracted netlists of vic, sumnode and comparator, with the other
blocks still schematics, and took 31 minutes of CPU time against about 10 for the schematic. Its
SNDR is 0.3 dB above the schematic's and its held-value error 0.03 LSB rms larger, with a worst
code 0.76 LSB from the line (0.59 on the schematic). Both sit inside the spread that 64 samples
give an ideal quantiser.

The last two rows ran with the sequencer's outputs at the flow's 2.0 ns after the clock edge
(the earlier rows had 0.3 ns) and with clkgen's delayed latch edge (design notes, Summing-node
settling). They took 29.0 and 26.8 minutes of wall time on one thread. At ss_cold the codes sit
as close to their line as an ideal quantiser's. At ss_hot they miss it by 0.35 LSB rms and 1.01
LSB at worst, which we put down to the residue still settling at the latch edge (1.24 uA after a
64-unit step in the settle bench), and the record reads 0.3 dB under the 48 dB that we aim for
there.

The three rows of 2026-12-23 marked latch delay L=3.3 are the lower-noise comparator with its
preamplifier output capacitors, the latch delay with L=3.3, which leaves 0.43 uA of the 64-unit
step at ss_hot in the settle bench, and the sequencer's outputs at 2.0 ns (`signoff sim
benches/records.toml sine --corner tt,ss_cold,ss_hot -j 3`, circuits and decks of commit e227316, extracted vic,
sumnode and comparator). Each took about 29 minutes of wall time on one thread, with the
clean-clone CI run sharing the machine for part of it. At ss_hot the codes now sit within 0.32
LSB rms and 0.55 LSB at worst of their line against the held value, as an ideal quantiser's do,
and the record reads 48.64 dB against the 48 dB aim.

The four rows of commit a1570f0 are the design of this tree, the circuits of the clean-clone CI
run D of the datasheet: the relaunch from idle, with the deck's sine delayed by two cycles so
that every sample keeps its phase, clkgen's mended phase drivers, and bias and clkgen without
their unused lines (`signoff sim benches/records.toml sine --corner tt,ss_cold,ss_hot,ff_hot -j
4`, extracted vic, sumnode and comparator). They ran at the lowest priority beside run D and
took about 48 minutes of wall time each. tt, ss_cold and ss_hot read what the three rows above
read to within 0.01 dB, and ff_hot, first run with the lower-noise comparator, reads 49.23 dB
with every code within 0.55 LSB of its line.

## Decision noise in the transistors and in the model

ngspice's devices are silent in transient, so the sine_noise bench (benches/sine_noise.sp,
`signoff sim benches/records.toml sine_noise --corner tt`, commit ea85676) adds the noise that
the model puts at the decision: a seeded Gaussian current between the summing nodes, one draw a
bit cycle, of 0.2185 uA rms, which moves the residue by 0.437 uA rms, the model bench's .noise
estimate at tt. Both runs below use the parameters or the circuits of the same tree at tt.

| | noiseless | with 0.437 uA rms | noise added in quadrature |
|---|---|---|---|
| transistors, 64 conversions, 0.58 V at 1.9375 MHz (SNDR, rms error from the held line) | 49.12 dB, 0.300 LSB | 48.04 dB, 0.345 LSB | 0.17 LSB |
| model, 1024 conversions, 0.55 V at 1.996 MHz (SNDR, rms error from the SNDR) | 48.92 dB | 47.06 dB | 0.21 LSB |

The injected noise is 0.22 LSB rms at the decision. The model adds 0.21 LSB to its error and the
transistors 0.17 LSB, which with 64 conversions lies within the record's own spread (the rms of 64
samples is known to about 9 %), so the model puts the noise where the transistors take it and
does not understate it. The model's figures are from `tclsh tools/model.tcl sine` on the tt
parameters of the clean-clone CI run on e227316, once as measured and once with cmp_noise_ua set
to 0. The transistor run took about 30 minutes of wall time on one thread.

