didsar sine with decision noise: the sine bench with a seeded current between the summing nodes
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

* DECISION NOISE
* One Gaussian draw a bit cycle between the summing nodes, changed at each rising clock edge,
* so each latch edge sees a draw of its own. The draw moves the residue by twice its value, so
* its rms is half the residue-referred estimate from .noise (model bench at tt). The signoff
* header's seed fixes the draws. ngspice's trrandom gives zero throughout when it has a delay,
* so the draws start at time 0.
.param noise_ua=0.437
inoise xdut.xcore.sump xdut.xcore.sumn dc 0 trrandom(2 25n 0 {noise_ua * 0.5e-6} 0)
.include benches/sine_body.inc
.end
