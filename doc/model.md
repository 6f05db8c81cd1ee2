# Real-number model

The model is the converter in SystemVerilog with real-valued signals, so that records too long
for the transistors (full linearity, long spectra, sweeps) run in Icarus in seconds. Each analog
block is one module in model/ that computes its own equation, and model/didsar_model.sv joins them
around the sequencer RTL itself (rtl/seq.sv, unchanged), so that every instant of a conversion
comes from the same logic as in the transistor runs. The ports are the macro's.

| port | direction | meaning |
|---|---|---|
| clk, rst_n, pd, start | in | as on the macro |
| vin | in, real | differential source voltage (V), each side through 1 kohm |
| code[7:0], valid, ready | out | as on the macro |

## Blocks

| module | file | computes |
|---|---|---|
| didsar_clkgen | model/clkgen.sv | trk = trk_req and not pd, lat = cmp_en and clock low and not pd, rising lat_delay_ns after the falling edge |
| didsar_sampler | model/sampler.sv | tracks vin with sah_tau_ns while trk is high, holds on its falling edge |
| didsar_vic | model/vic.sv | i_vic = vic_offset_ua + vic_gm_ua_per_v vh + vic_cubic_ua_per_v3 vh^3 |
| didsar_dac | model/dac.sv | i_dac = dac_base_ua + sum of b[i] dac_weight<i>_ua |
| didsar_sumnode | model/sumnode.sv | residue = i_vic - i_dac(t), the DAC current settling after each step |
| didsar_comparator | model/comparator.sv | decision on the rising edge of lat, with offset, noise and a delay |
| didsar_params | model/params.sv | reads the parameter file at time 0, or sets the ideal values |

While trk is high the held differential follows the source as a first-order lag,
dv/dt = (vin - v) / sah_tau_ns. The source is taken as constant between its updates, which is
exact for dc levels. On the falling edge of trk the held voltage becomes

    vh = sah_gain v + sah_offset_mv / 1000 + n_ktc

where n_ktc is a normal draw with sigma sqrt(2 k T / C), from both 1 pF capacitors
(C = sah_cap_pf, T = corner_temp_c + 273.15 K). At 27 C this is 91 uV, 0.02 LSB. Tracking
restarts from vh.

On each rising edge of lat the comparator takes

    x = residue + cmp_offset_ua + n_cmp

with n_cmp a normal draw of sigma cmp_noise_ua. It keeps the bit under trial (cmp = 1) when x is
above zero, and the result reaches cmp after

    t = cmp_delay_ns + cmp_tau_ns ln(0.5 uA / |x|)

which is not allowed below zero. When lat falls (the next rising clock edge, where the sequencer
reads cmp) a decision still regenerating is dropped and cmp keeps its previous value, as the SR
latch holds it. With the ideal values this happens only for |x| below about 1e-23 uA, so it
matters at corners with a slow comparator and for residues on a code edge.

After each DAC step the summing nodes take up the new DAC current along

    i_dac(t) = i_new + s (i_start - i_new) exp(-(t - t_step) ln(1 / |s|) / t_settle)

with s = settle_left and t_settle the time from the step to the latch edge (12.5 ns plus
lat_delay_ns less the 2.0 ns logic delay). At the latch edge exactly settle_left of the step is
still to come, as in the settle bench, and a negative settle_left leaves the node past the new
current by that share. i_start is the exact node value when the step came, and the value is
updated every 0.1 ns, half an update off the clock grid.

With ideal blocks one LSB is 2 uA of residue, the conversion gain is 213 LSB/V, and the code is
floor(213 vh + 127.5), limited to 0 to 255. A zero input is the centre of code 127.

## Timing

The clock is 40 MHz and a conversion takes 10 cycles (4 MS/s with start held high). Cycle 0 is
the cycle after the launch edge. A launch from idle or at the end of the hold-off puts a recharge
cycle, with trk_req low, and a tracking cycle ahead of cycle 0, which the model's sampler sees
as one more sample and a fresh track.

| instant | what happens in the model |
|---|---|
| cycle 9 of the conversion before, and cycle 0 | trk_req high, the sampler tracks |
| 2.0 ns after the rising edge ending cycle 0 | trk_req falls (sampling instant), cmp_en rises, b is 1000_0000 |
| lat_delay_ns after the falling edge in cycles 1 to 8 | lat rises, the comparator decides on the present residue |
| rising edge ending cycles 1 to 8 | lat falls, the sequencer reads cmp and sets the next trial, which reaches the DAC 2.0 ns later |
| rising edge ending cycle 8 | code loads, valid for one cycle, trk_req rises |

The sequencer's b, trk_req and cmp_en reach the blocks 2.0 ns after the clock edge, as the routed
logic's constraint allows and as the transistor benches drive them. In the transistors the
sampling instant is S2 opening, a few gate delays after trk_req falls; that fraction of a
nanosecond is left out.

## Noise

Both noise sources are drawn with $dist_normal from fixed seed variables (one a block), so every
run gives the same record. The comparator's cmp_noise_ua is an estimate from .noise: ngspice has
no periodic noise analysis and its devices are silent in transient. The plusarg +no_noise turns
both sources off, which the sequencer testbench uses.

## Parameters

The characterisation writes one "name = value" a line, with "#" starting a comment. Every key is
required, and the model stops (non-zero exit) on a missing, repeated, unknown or non-numeric key,
on a line without "=", on a time constant or capacitance that is not positive, a noise or latch
delay that is negative, and a settle_left outside -1 to 1.

| key | meaning | ideal |
|---|---|---|
| corner_temp_c | temperature of the corner, for kT/C | 27 |
| sah_tau_ns | tracking time constant through the 1 kohm source | 2 |
| sah_gain | held over input differential after the sampling edge | 1 |
| sah_offset_mv | held differential at zero input | 0 |
| sah_cap_pf | sampling capacitor a side | 1 |
| vic_offset_ua | every constant of the residue but the DAC's | 0 |
| vic_gm_ua_per_v | linear term | 426 |
| vic_cubic_ua_per_v3 | cubic term | 0 |
| dac_base_ua | minus half the sum of the weights | -255 |
| dac_weight0_ua to dac_weight7_ua | residue drop when bit i is set | 2, 4, 8 to 256 |
| cmp_offset_ua | input current that balances the decision | 0 |
| cmp_noise_ua | rms noise referred to the residue, an estimate from .noise | 0.1 |
| cmp_delay_ns | latch edge to cmp at 0.5 uA | 2 |
| cmp_tau_ns | regeneration time constant | 0.2 |
| settle_left | share of a DAC step still to come at the latch edge, negative past it (-1 to 1) | 0 |
| lat_delay_ns | falling clock edge to the latch edge | 0 |

## Runner

    tclsh tools/model.tcl sine|histogram|codes PARAMS OUTDIR [INPUTS] [options]

PARAMS is a parameter file or the word ideal. The runner compiles benches/model_tb.sv, model/*.sv
and rtl/seq.sv with iverilog -g2012 into OUTDIR, runs vvp, and exits non-zero on any failure. The
testbench releases reset just after the first rising clock edge, holds start high throughout, and
records each conversion's input at its sampling instant and its code. The runner also checks that
every line of INPUTS is one number.

| mode | input | prints |
|---|---|---|
| sine | coherent sine, 511 cycles in 1024 conversions (1.996 MHz), 0.55 V peak differential, source stepped every 0.5 ns | amplitude_v, input_mhz, sndr_db, enob, sfdr_db, spur_bin, signal_peak_lsb, code_min, code_max, codes_at_ends |
| histogram | ramp from -0.64 to +0.64 V over 65536 conversions (about 240 hits a code), stepped every 5 ns | span_v, dnl_max_lsb, dnl_worst_code, inl_max_lsb, inl_worst_transition, missing_codes, hits_per_code |
| codes | one dc level a line in INPUTS, each put on at cycle 4 of the conversion before, as in the transistor ramp | codes: c0 c1 ..., and OUTDIR/model_codes.txt (input and code a line) |

Options: --samples, --cycles (prime to the samples and below Nyquist), --amplitude and
--clipping for the sine, --span for the ramp.

The sine's 0.55 V keeps it inside full scale at every CI corner: the largest conversion gain in
the transistor ramps is 215.4 LSB/V (ss_cold), which puts the peak at 118.5 LSB and leaves about
9 LSB for offset. A sine that reaches code 0 or 255 fails the run unless --clipping allowed is
given, because a clipped record does not measure the converter. tools/spectrum.py takes the
numpy FFT without a window: SNDR is the signal bin against every other bin but DC, and SFDR is
the signal against the largest other bin of the one-sided spectrum. DNL is read on codes 1 to 254
from the ramp's hits against their mean, and INL at transitions 1 to 255 as the running sum of
DNL, which puts it on the line through the end transitions.

## Records outside CI

`make linearity` runs, for each of tt, ss_cold, ss_hot and ff_hot,
`signoff sim signoff/didsar.toml model --corner C --out build/linearity/C/bench`, takes the
params.txt that the model bench leaves in its run folder, and runs the histogram and the sine with
it. `make sweep` does the same at tt and runs the sine at 0.55 V for eight input frequencies from
0.05 to 1.996 MHz, and at 1.996 MHz for nine amplitudes from 0.006 to 0.62 V. Both write
build/RECORD/table.md and exit non-zero when a run fails, after running the others. PARAMS=FILE
or PARAMS=ideal replaces the model bench's parameters at every corner.

## Sequencer testbench

tests/seq_model_tb.sv runs the model with ideal parameters and +no_noise. Every code must equal
floor(213 vin + 127.5), limited to 0 to 255, except within 0.001 LSB of a transition, where
either neighbour is accepted. It checks:

- 293 back-to-back conversions: the 16 ramp inputs, 200 seeded random levels from -0.65 to
  +0.65 V, and levels on eleven transitions and at 0.0005, 0.002 and 0.3 LSB on both sides;
- valid one cycle wide at the ninth edge after each launch from cycle 9 and the eleventh after
  each launch from idle, no valid without a launch, and code changing only with valid or to 0 in
  power-down;
- ready low for 38 edges and high on the 39th after each release (two synchroniser edges and the
  37-cycle hold-off), and high through conversions;
- a start during the hold-off, which launches one conversion at ready, and a start in each of the
  ten idle cycles;
- pd in both clock phases of every cycle of a conversion, of the hold-off, of the idle count and
  of the recharge and tracking cycles of a launch from idle, with ready, valid and code low at
  once, the conversion abandoned, and a correct conversion after the next wake.

tests/seq_bench.sh prints its count of failed checks as failures, and make test runs it.

## What the model leaves out

The summing node's settling, the bias wake-up and boost, the DAC's switching transients, hold
droop and feedthrough, supply current and mismatch are not modelled. The parameters describe one
nominal run of the block benches at a corner.

## Checks run

These figures come from the model with the ideal parameters (`make linearity PARAMS=ideal`) and
with the hand-written typical parameters in tests/cases/model_params_tt.txt (`tclsh tools/model.tcl
sine|histogram tests/cases/model_params_tt.txt OUTDIR`), run on 2026-12-22 in Icarus 13. No block
bench made either set.

| parameters | sndr_db | sfdr_db | dnl_max_lsb | inl_max_lsb |
|---|---|---|---|---|
| ideal | 49.15 | 64.05 | 0.053 | 0.033 |
| hand-written typical | 46.73 | 52.73 | 0.252 | 0.632 |

A sine took 1.2 to 1.3 s and a histogram about 12 s of wall time on one core, compile and FFT
included. `make linearity PARAMS=ideal` took 50 s for the four corners and `make sweep
PARAMS=ideal` 21 s for its 17 sines.

## Records with parameters from the block benches

These records predate the comparator's noise redesign, the model's settling and latch delay, and
the referral of the comparator noise to the residue: their cmp_noise_ua is half the residue's.
They were not made again; the model bench's sine at each corner of the clean-clone CI run on
e227316 is in the design notes (Model).

`make linearity` on 2026-12-22 (15:09 to 15:16 UTC, commit cdc37b4, 7 minutes on one core), with
the parameters that the model bench measured at each corner on the extracted vic, sumnode and
comparator (bias, clkgen, sah and dac as schematics). Model figures, comparator noise from the
.noise estimate. No run failed.

| corner | dnl_max_lsb | inl_max_lsb | sndr_db | enob | sfdr_db |
|---|---|---|---|---|---|
| tt | 0.095 | 0.102 | 47.37 | 7.58 | 66.74 |
| ss_cold | 0.093 | 0.151 | 47.48 | 7.59 | 65.83 |
| ss_hot | 0.095 | 0.157 | 46.95 | 7.51 | 65.69 |
| ff_hot | 0.118 | 0.215 | 46.73 | 7.47 | 63.42 |

`make sweep` on 2026-12-22 (15:18 to 15:21 UTC, commit 56322d6, parameters from the model bench
at tt), model figures:

| input (MHz) | amplitude (V peak) | sndr_db | sfdr_db | codes |
|---|---|---|---|---|
| 0.051 | 0.55 | 47.39 | 65.50 | 12 to 242 |
| 0.395 | 0.55 | 47.47 | 66.19 | 11 to 242 |
| 0.793 | 0.55 | 47.66 | 66.37 | 12 to 242 |
| 1.199 | 0.55 | 47.31 | 65.38 | 11 to 242 |
| 1.566 | 0.55 | 47.25 | 66.10 | 12 to 242 |
| 1.785 | 0.55 | 47.27 | 66.41 | 12 to 242 |
| 1.965 | 0.55 | 47.32 | 66.87 | 12 to 242 |
| 1.996 | 0.006 | 8.71 | 23.15 | 125 to 129 |
| 1.996 | 0.06 | 27.84 | 46.19 | 114 to 140 |
| 1.996 | 0.15 | 35.99 | 53.93 | 95 to 159 |
| 1.996 | 0.3 | 41.79 | 61.34 | 64 to 190 |
| 1.996 | 0.45 | 45.73 | 65.75 | 32 to 221 |
| 1.996 | 0.55 | 47.37 | 66.74 | 12 to 242 |
| 1.996 | 0.58 | 47.93 | 67.95 | 5 to 249 |
| 1.996 | 0.6 | 47.98 | 67.62 | 1 to 253 |
| 1.996 | 0.62 | 43.42 | 50.89 | 0 to 255, clipped |

SNDR is flat within 0.4 dB up to Nyquist, because the model's sampler tracks with a time constant
of about 2 ns over 50 ns. It rises with amplitude by about 6 dB a doubling up to full scale, so
it is set by noise and quantisation rather than distortion (SFDR 63 to 68 dB). The block
benches give a comparator noise of 0.35 to 0.47 uA rms (about 0.2 LSB, the .noise estimate),
and the corners read 1.7 to 2.4 dB under the ideal parameters' 49.15 dB. The model was not run
with its noise off at these parameters, so how much of that is noise is not measured.
