didsar sine: 64 conversions of a near-Nyquist coherent sine at 4 MS/s, 40 MHz clock
.include analog/bias.spice
.include analog/clkgen.spice
.include analog/sah.spice
.include analog/vic.spice
.include analog/dac.spice
.include analog/sumnode.spice
.include analog/comparator.spice
.include analog/didsar_core.spice
.include analog/didsar.spice
.include benches/fixtures.inc
.include benches/sine_body.inc
.end
