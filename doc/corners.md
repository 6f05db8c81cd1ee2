# Crossing corners

CI runs the four corners of the locked limits (tt; ss at 1.7 V and -40 C or 85 C with high res and
cap; ff at 1.9 V and 85 C with low res and cap). Before the corners count as closed, each block's
shortest bench was run once at the crossings that the specification's ranges allow, and the
full-scale ramp at the three crossings that looked worst from the block figures.

| crossing | process | vdd (V) | temp (C) | res and cap |
|---|---|---|---|---|
| ff_low_hot | ff | 1.7 | 85 | low |
| ff_cold | ff | 1.9 | -40 | low |
| sf_cold | sf | 1.7 | -40 | typical |
| sf_hot | sf | 1.7 | 85 | typical |
| fs_cold | fs | 1.7 | -40 | typical |
| fs_hot | fs | 1.7 | 85 | typical |
| ss_cold_rc_low | ss | 1.7 | -40 | low |
| ff_hot_rc_high | ff | 1.9 | 85 | high |

The corners are defined in benches/records.toml, which includes the project's configuration, so
every bench and row is the same as in CI. The block benches ran as `make crossings`, which is

```
signoff sim benches/records.toml vic sah sah_idle dac sumnode comparator stability pd \
  --corner ff_low_hot,ff_cold,sf_cold,sf_hot,fs_cold,fs_hot,ss_cold_rc_low,ff_hot_rc_high \
  --samples 0 -j 4 --out build/crossings
```

and the ramps as `make bench CONFIG=benches/records.toml BENCH=ramp CORNER=sf_cold,ss_cold_rc_low,ff_low_hot`.
They ran on 2026-12-22 in ngspice 45 as installed on this machine. Every figure is from the
schematic with junction areas and estimated wire loads. The dac bench ran without mismatch here
(--samples 0), so its DNL shows the systematic part only.

## Blocks

| bench | figure | limit | ff_low_hot | ff_cold | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|---|---|---|---|
| vic | Gm referred to 20 uA (uA/V) | | 203.0 | 208.8 | 209.5 | 203.5 | 209.9 | 203.9 | 208.7 | 204.4 |
| vic | linearity (LSB) | at most 0.4 | 0.184 | 0.050 | 0.071 | 0.185 | 0.063 | 0.078 | 0.080 | 0.156 |
| vic | tail margin (V) | at least 0 | 0.249 | 0.217 | 0.237 | 0.272 | 0.172 | 0.206 | 0.171 | 0.274 |
| sah | tracking, 0.9 V side (mV) | at most 0.235 | 0.015 | 0.006 | 0.015 | 0.034 | 0.012 | 0.031 | 0.007 | 0.037 |
| sah | tracking, 1.5 V side (mV) | at most 0.235 | 0.027 | 0.004 | 0.006 | 0.019 | 0.007 | 0.015 | 0.004 | 0.027 |
| sah | hold bend (LSB) | at most 0.1 | 0.014 | 0.011 | 0.003 | 0.004 | 0.007 | 0.007 | 0.014 | 0.015 |
| sah | droop (LSB) | at most 0.25 | 0.002 | 0.001 | 0.001 | 0.002 | 0.001 | 0.001 | 0.001 | 0.002 |
| sah | largest VDS (V) | at most 1.95 | 1.726 | 1.930 | 1.768 | 1.735 | 1.755 | 1.729 | 1.741 | 1.930 |
| sah | largest VGS (V) | at most 1.95 | 1.762 | 1.948 | 1.813 | 1.784 | 1.772 | 1.738 | 1.779 | 1.950 |
| sah | largest reverse VBS (V) | at most 1.95 | 1.726 | 1.935 | 1.768 | 1.735 | 1.755 | 1.729 | 1.741 | 1.930 |
| sah | forward VBS (V) | at most 0.3 | 0.208 | 0.193 | 0.237 | 0.213 | 0.191 | 0.234 | 0.193 | 0.201 |
| sah_idle | first sample after idle (LSB) | at most 0.1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0.00002 |
| dac | DNL without mismatch (LSB) | | 0.0004 | 0.0014 | 0.0005 | 0.0013 | 0.0006 | 0.0019 | 0.0004 | 0.0010 |
| sumnode | lowest node voltage (V) | 0.95 to 1.2 | 1.069 | 1.075 | 1.069 | 1.072 | 1.072 | 1.068 | 1.061 | 1.069 |
| sumnode | highest node voltage (V) | 0.95 to 1.2 | 1.077 | 1.081 | 1.075 | 1.080 | 1.078 | 1.076 | 1.068 | 1.077 |
| comparator | decision at 0.5 uA (ns) | at most 8 | 0.81 | 0.64 | 0.99 | 0.95 | 0.93 | 1.00 | 1.07 | 0.71 |
| stability | phase margin (degrees) | at least 45 | 55.1 | 58.1 | 56.3 | 55.7 | 57.6 | 54.9 | 50.0 | 61.6 |
| pd | power-down current (uA) | at most 2 (85 C) | 0.123 | -0.0001 | -0.0009 | 0.007 | 0.0004 | 0.065 | 0.093 | 0.178 |

At ff_cold and sf_cold the power-down current averages a fraction of a nA into vdd, which the
bench prints as a negative current. The sah rows at ff_cold and ff_hot_rc_high are met within
20 mV of 1.95 V.

## Ramp

| crossing | ramp error (LSB) | steps down | gain (LSB/V) | codes | lowest and highest node (V) | power (mW) |
|---|---|---|---|---|---|---|
| sf_cold | 0.437 | 0 | 215.1 | 0 to 254 | 1.008, 1.149 | 2.07 |
| ss_cold_rc_low | 0.742 | 0 | 216.1 | 0 to 255 | 0.991, 1.146 | 2.46 |
| ff_low_hot | 0.488 | 0 | 206.4 | 5 to 249 | 0.998, 1.148 | 2.36 |

The ramp meets converter_ramp (1.5 LSB) and is monotonic at all three. The conversion gain at
ss_cold_rc_low (216.1 LSB/V) lies just over the 204 to 216 LSB/V window that the project row
holds at the CI corners, and the first and last inputs read 0 and 255 there. It stays listed in
signoff/pending.

## Failures met and mended

- **sf_cold and ss_cold_rc_low, comparator loop.** The first merged comparator (sinks L=1, 80 uA
  error amplifiers, preamplifier) left 29.5 and 41.9 degrees of phase margin, and at sf_cold the
  comparator bench got no decision at 0.5 uA. The sinks are now L=0.5 with 40 uA amplifiers
  (design notes, Comparator). The table shows the mended comparator.
- **sf_cold and ss_cold_rc_low, DAC reference.** vbp sits at 0.30 V there, so the lvt cascode
  under the PMOS reference stack keeps only 0.04 V and the DAC unit runs 1.5 to 1.9 % under
  IREF / 20 (0.8 % at the CI corners). This raises the gain at those two crossings; the ramp
  rows still hold.
