didsar ramp5: 16 conversions at 5 MS/s, 50 MHz clock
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

.model seq_cosim d_cosim simulation="$ROOT/build/cosim/seq_cosim.so" delay={cosim_delay}
.param period=20n
.include benches/ramp_body.inc
