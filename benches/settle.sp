didsar settle: residue at each latch edge of two conversions against its settled value
.include analog/bias.spice
.include analog/clkgen.spice
.include analog/sah.spice
.include analog/vic.spice
.include analog/dac.spice
.include analog/sumnode.spice
.include analog/comparator.spice
.include benches/fixtures.inc
.include benches/settle_body.inc
.end
