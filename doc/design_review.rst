didsar design review
====================

The plan was reviewed before any design work by reading the specification and the plan side by
side and working concrete cases through it by hand. Nothing was simulated in the review itself.
Each case that held against the plan is listed below with its fix. The last column names the bench
or run that covers it and what that run showed. Bench runs are on the schematic and were made with
``signoff sim signoff/didsar.toml BENCH --corner CORNER`` or ``signoff run signoff/didsar.toml``
unless stated otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - A common-gate comparator input on the summing node cannot be biased at ss_cold. A PMOS
       there needs its gate below 0 V and an NMOS needs it above the supply, so the input
       impedance falls to 1/gm and the node moves about 0.15 V.
     - blocks the summing-node, comparator and converter rows
     - Each node is held at vsum (IREF across 54 kohm of res_high_po) by a shunt-regulated
       nfet_01v8 sink whose gate is driven by an NMOS-input error amplifier. The sink gates feed
       the latch.
     - sumnode bench at ss_cold and ss_hot (prints the sink gate range), stability bench,
       comparator bench.
   * - DR2
     - A transmission-gate S1 is off for a side between about 0.75 and 1.1 V at ss_cold, which
       ten of the sixteen ramp inputs reach. Tracking then takes hundreds of ns against 50 ns.
     - blocks the ramp and wake rows at ss_cold
     - Bootstrapped nfet_01v8 S1 with its gate at input plus about 0.9 vdd while tracking, and a
       half-size dummy.
     - project rows sah_tracking_low and sah_tracking_high at every corner (tracking error
       after 50 ns, limit 0.235 mV); ramp at ss_cold.
   * - DR3
     - With S2 reclosed, S1's signal-dependent charge stays on hp and bends the transfer by
       about 0.1 LSB.
     - minor
     - The bootstrapped S1 keeps its channel charge nearly constant, and the rest is budgeted.
     - project row sah_hold_bend at every corner (limit 0.1 LSB).
   * - DR4
     - Body effect of the lvt pair scales Rdeg by about 1.19, so a 4.1 kohm Rdeg gives a Gm
       14 % low. At ss_cold an ordinary tail sits at its knee.
     - costs margin, blocks the ramp at ss_cold with a weak tail
     - Rdeg sized by simulation with body effect: 4.03 kohm first, then 4.21 kohm with the
       W=240 L=0.35 pair of DR14 (res_high_po w=1.41 l=17.05, 209 LSB/V at tt). Tails W=256
       L=1.
     - project rows vic_tail_margin and vic_linearity at every corner; the vic bench also
       prints Gm referred to IREF (199 to 210 uA/V in ``signoff sim`` runs).
   * - DR5
     - With the DAC keeping its last code while tracking, a side's residue reaches 255 uA
       against Ib, a sink is cut off and the node falls. The recovery kicks hp.
     - blocks wake, costs margin everywhere
     - The sequencer parks the DAC at 1000_0000 in reset, in power-down, while tracking and
       when idle.
     - ramp and wake benches (the parked code is in the sequencer RTL; its own bench is
       pending).
   * - DR6
     - pd is asynchronous, so counting 40 cycles after a synchroniser raises ready up to
       1.075 us after the pd edge, and a start at 1 us is dropped.
     - blocks wake
     - Two-flop synchroniser and a 37-cycle hold-off. A start during the hold-off waits.
     - wake bench with pd released 0.45 ns before and after a rising clock edge.
   * - DR7
     - vbp carries 11 to 16 pF of DAC gate. From its power-down rail at 20 uA it needs about
       0.9 us to settle to 0.2 % at ss_cold.
     - costs margin, blocks wake with weaker bias
     - The bias adds a 4x copy of the vbp/vbpc reference stack at 4x current while boost is
       high. Ten cycles of boost were not enough at ss_hot, so the sequencer boosts for the
       whole 37-cycle hold-off, the copy's gates leave the lines before it turns off, and
       half-width dummies take back the switches' charge when boost falls.
     - wake bench at every corner. It prints bias_err_lsb, the DAC error at the wake code from
       the unit current during the first conversion against the last one (project row
       wake_bias, at most 0.25 LSB), and unit_700ns_pct, the unit current 700 ns after
       release against its settled value.
   * - DR8
     - A dac or comparator bench without the VIC has nowhere to sink 640 uA, so the nodes rise
       and the figures mean nothing.
     - blocks dac_dnl and comparator_resolve
     - Both benches contain the VIC, driven through the sampler at zero differential and
       1.2 V common mode through 1 kohm.
     - dac and comparator benches print the sink currents.
   * - DR9
     - The pd bench runs the clock, but the clock generator had no pd. Every toggling fF at
       40 MHz costs 76 nA, and standard-Vt PMOS in drivers and latches leak at ff 85 C.
     - threatens powerdown_current
     - clkgen stops the clock at its first gate in pd, the sequencer outputs are static in pd,
       and drivers and latches use hvt or long devices.
     - pd bench at ff_hot with the clock running.
   * - DR10
     - DAC unit sigma of 1.4 % puts the 255-unit midscale step at 0.63 to 0.75 LSB for
       3 sigma at ss_cold, against 0.7 LSB.
     - costs margin
     - Unit pfet_01v8 W=1.9 L=5.2 (about 10 um2) as 255 separate instances.
     - dac bench, ten seeds at every corner.
   * - DR11
     - The microcontroller stops the clock, raises pd, drops it and restarts the clock with
       start high. No edge saw pd, so the synchroniser still holds 0 and a conversion starts
       with no hold-off and no boost while the bias is still off. A short pd pulse between
       two edges, or pd during a conversion, does the same.
     - blocks wake in use, no bench showed it
     - pd (and reset) set both synchroniser flops asynchronously. The second flop resets the
       state machine, clears ready and valid and restarts the hold-off. Release is
       synchronous.
     - sequencer testbench with the clock stopped, a short pd pulse and pd during a conversion
       (tests/seq_tb.sv, in ``make test`` and as the project row sequencer_rtl). The planted
       fault seq_pd_synchronous, a synchroniser set only at clock edges, fails six of its
       checks.
   * - DR12
     - All sixteen ramp inputs of the plan give codes ending in 0111, so b[0] and b[2] crossed
       between sequencer and DAC pass every ramp row.
     - hides a wiring fault
     - The ramp inputs are the bin centres of codes 16 i + (8 + 5 i) mod 16, whose low four
       bits take all sixteen values, and the fit uses the applied inputs.
     - ramp bench. The measurement test ramp_swapped_bits reads 3.2 LSB for ideal codes with
       the bits crossed, and the planted fault core_bits_crossed reads 1.91 LSB at tt on
       transistors (limit 1.5).
   * - DR13
     - If tracking simply continues while idle, leakage drains the bootstrap capacitor over
       milliseconds and S1 turns off, so the first code after a long idle belongs to an old
       input.
     - blocks the first conversion after idle
     - While idle and during the hold-off, trk_req is low for one cycle in every ten, which
       recharges the capacitor.
     - sequencer testbench checks the one-in-ten pattern while idle and during the hold-off.
       The sah_idle bench starts an idle stretch with both bootstrap capacitors drained and
       compares the first sample after three refresh cycles with a normal sample of the same
       input (project row sah_after_idle).
   * - DR14
     - A falling ramp from +0.59 V to -0.59 V reads 255 and 0 at its ends at ss_cold (fit error
       4.46 LSB), because the conversion gain runs from 206 LSB/V at ff_hot to 227 LSB/V at the
       cold corners against 213. The project's ramp stayed 7 LSB inside the ends and missed it.
     - blocks converter_ramp under a full-scale ramp
     - The ramp's ends lie 1.8 LSB inside the full scale. The NMOS copy that sinks the DAC
       reference stack and the IREF diode sit under equal lvt cascodes, which brings the unit
       within 0.8 % of IREF / 20 at every corner (4.9 % spread before). The VIC pair is
       W=240 L=0.35, which holds the static Gm within 3.6 % (5.3 % before), and Rdeg is
       4.21 kohm. The contributors are tabled in the design notes.
     - ramp at every corner, with the project row conversion_gain (204 to 216 LSB/V) and
       converter_ramp on the full-scale ramp.
   * - DR15
     - ngspice's m does not set a kit device's mult, and the kit scales mismatch by
       1/sqrt(l w mult), so every device built with m drew one finger's mismatch. With mult set,
       ten seeds still gave 0.5 to 15.5 LSB of offset at tt against the 4 LSB stretch row.
     - every mismatch figure of a group built with m was wrong; the stretch row was far out
     - mult equals m on every kit device that has m (tools/gen_dac.tcl writes both). The
       offset's contributors were read one matched group at a time (design notes, Offset): the
       latch pair on the sink gates (up to 19.5 LSB) and the sinks (up to 7.1 LSB) led. The
       sinks became W=10 L=1 and the preamplifier's pair, which takes the sink gates,
       nfet_01v8 W=8 L=2. The noise redesign of DR20 then set the sizes of the netlist:
       sinks W=5 L=0.5, error amplifiers at 80 uA with W=8 L=0.25 pairs and W=4 L=0.25
       mirrors, and a preamplifier pair of nfet_01v8 W=16 L=1. The offset script measures
       against code 127, the centre for a zero input.
     - offset bench, ten seeds at tt (0 to 4.0 LSB, stretch row offset_untrimmed); dac bench,
       ten seeds at every corner.
   * - DR16
     - The park step at the end of a conversion (code 253 back to 1000_0000 on the full-scale
       ramp) pulls the summing node to 0.917 V at ss_hot and 0.937 V at ss_cold, and the
       summing-node rows read settled points only.
     - costs margin; the node leaves the range for a few ns while the sampler tracks
     - Not fixed. A park in two half steps held the node but broke the residue bound of DR5
       while tracking (near-Nyquist sine 37.8 dB at ss_cold); slower steering and faster sinks
       moved the dip by 5 to 24 mV. A fourth attempt, an NMOS between the nodes with its gate
       on vdd, lifted the dip by 15 mV at ss_hot but conducted at rest at tt and ff_hot, so it
       was not kept. The dip scales with the step through about 1 pF of node capacitance and a
       3.3 ns loop, and only a step of about 115 units or less stays above 0.95 V. The
       attempts and this analysis are in the design notes (Summing nodes).
     - project rows summing_node_transient_low and summing_node_transient_high from the ramp
       at ss_cold and ss_hot; the low row is listed in signoff/pending.
   * - DR17
     - With a 1.5 V side at ff_hot the boosted S1 gate reaches about 3.2 V, and the guard in its
       reset path sees about 2 V drain to source. Measured over the sah bench, devices of the
       first cut saw up to 2.58 V drain to source and 3.29 V gate to drain, beyond the kit's
       1.8 V model range (VDS and VGS 0 to 1.95 V, VBS +0.3 to -1.95 V).
     - reliability and model validity
     - The switch turns off base first: a PMOS base switch on trkb in its own n-well at the
       input, a small NMOS that pulls the base down while the pass device still conducts, the
       guard's stack reset to the base, guard and reset each in its own p-well over deep
       n-well, and a slow local clock for a base hold so the base never dips under ground. The
       sah bench now reads 1.74 to 1.93 V (VDS), 1.77 to 1.95 V (VGS) and 0.19 to 0.23 V of
       forward body bias at the four corners.
     - project rows sah_vds_max, sah_vgs_max and sah_vbs_max from the sah bench at every
       corner. In the converter clkgen's trkb and bpb overshot vdd by about 70 mV at ff_hot,
       which put a few devices at 1.95 to 1.97 V. clkgen's trkb, bp and bpb drivers now have
       standard-Vt PMOS and an NMOS takes back the charge coupled into trkb, and the project
       row sah_in_converter_vmax reads every sampler device inside the converter from the
       ramp bench at the four corners: 1.857, 1.800, 1.752 and 1.947 V at tt, ss_cold, ss_hot
       and ff_hot in the clean-clone CI run D on a1570f0 (at most 1.95 V).
   * - DR18
     - The first conversion after wake read one code from the settled one at tt and ff_hot,
       and at ss_cold the wake input read 255, so that corner could not see an upward error.
       When boost fell, vbp stepped by 0.9 mV and recovered with a time constant of about
       150 ns.
     - wake row at zero margin; vacuous at ss_cold
     - The wake input is the bin centre of code 240 (+0.527 V), 8 to 19 LSB inside the ends
       at the four corners, and the post script fails below 3 LSB of margin. Half-width dummies
       on vbp and vbpc take back the boost switches' charge when boost falls. The bench prints
       the first conversion's error from the residue at the last decision (fine_err_lsb) and
       the DAC error at the first conversion from its unit current (bias_err_lsb).
     - wake bench at every corner, project row wake_bias (at most 0.25 LSB).
   * - DR19
     - A near-Nyquist sine of 64 conversions reads 42.5 dB SNDR at ff_hot with nothing clipped,
       and the codes miss the held value by up to 1.3 LSB. The latch pair sat on the sink gates
       and pulled both down by 59 to 75 mV at each latch edge. The two shunt loops recovered at
       rates set by the DAC code, because the cascode drains of the set bits load one node and
       the rest the other, and the difference (up to 25 mV at the gates before the latch
       outputs split) flipped 25 of 128 decisions in 16 saved conversions.
     - blocks the SNDR at ff_hot
     - A resistor-loaded pair takes the sink gates and the latch sits on its outputs, so the
       kick lands on two matched nodes. The kick on the sink gates falls to about 11 mV, and
       the conversion gain falls by about 2.5 % at every corner. The first pair was lvt at
       20 uA; after DR15 and DR20 it is nfet_01v8 W=16 L=1 at 50 uA a side into 15 kohm
       res_high_po loads, with a 4 x 4 um MIM capacitor on each output.
     - transistor sine (``make sine CORNER=...``, outside CI, records in the Transistor sine
       notes) on the final sizing, the circuits of commit a1570f0: 49.12 dB at tt, 50.32 at
       ss_cold, 48.64 at ss_hot and 49.23 at ff_hot, every code within 0.55 LSB of its line
       against the held value. Ramp, comparator and stability rows at the four corners in the
       clean-clone CI run D (datasheet, Results).
   * - DR20
     - The model's comparator noise was referred to a current pushed from sump to sumn, which
       moves the residue by twice its value, so the model carried half the circuit's noise.
       Referred to the residue, the first drawn core made 0.70 to 0.94 uA rms and the model's
       sine read 44.3 to 44.8 dB against 45. The comparator made 78 % of the noise power at
       the preamplifier outputs.
     - blocks the SNDR row at every corner
     - The model bench refers the .noise figure to the residue by a factor that it measures at
       dc (1 uA pushed each way against a held-input step, read at the preamplifier outputs).
       The comparator trades sink gm for amplifier gm (W=5 sinks, 80 uA error amplifiers,
       W=16 L=1 preamplifier pair), and a 4 x 4 um MIM capacitor on each preamplifier output
       narrows the band that the later latch edge (DR22) leaves room for. The comparator is
       redrawn.
     - project rows decision_noise (0.37 to 0.51 uA at the four corners, at most 0.6) and
       noise_referral (2.00, 1.98 to 2.02), both from the model bench; sndr_model 46.85 to
       47.47 dB (clean-clone CI run on e227316, extracted comparator). The target of 0.5 uA
       is missed at ff_hot by 0.006 uA.
   * - DR21
     - While idle, trk_req fell one cycle in ten, counted in clock edges, to recharge the
       bootstrap capacitor. With the clock stopped and pd low nothing recharged it, and after a
       stop longer than its drain time a start launched at the first edge and sampled at the
       second with S1 off, so the first code of a burst belonged to an old input.
     - the first result of a burst can be wrong with nothing to flag it
     - A launch from idle, and the one at the end of the hold-off, drops trk_req for one cycle
       and then tracks for two before the sampling edge. The first conversion from idle takes
       11 cycles from the edge that samples start to valid, and back-to-back conversions keep
       their ten.
     - sequencer testbench checks stopped_clock_relaunch (clock stopped in idle with pd low,
       then a start) and launch_recharge (every launch from idle); project row
       sah_after_relaunch from the sah_relaunch bench, one recharge cycle from drained
       capacitors: 0.0045, 0.0036, 0.0038 and 0.0048 LSB at tt, ss_cold, ss_hot and ff_hot
       in the clean-clone CI run D on a1570f0 (at most 0.1).
   * - DR22
     - Every converter deck modelled the sequencer's outputs 0.3 ns after the clock, while the
       routed sequencer drives them up to 1.76 ns after it and its constraint allows 2.0 ns. A
       near-Nyquist sine at ss_hot on the drawn core fell from 50.15 to 43.31 dB with the
       outputs at 1.8 ns, because the residue was still ringing at the latch edge.
     - blocks the SNDR at ss_hot with the logic as routed
     - Every converter deck, the comparator bench and the model's characterisation drive the
       sequencer's outputs 2.0 ns after the clock edge (logic_delay in the fixtures). clkgen
       delays the latch edge after the falling clock edge by a long NMOS discharging 50 fF
       (3.7 ns at ff_hot, 4.6 at tt, 6.3 at ss_cold, 7.5 at ss_hot in run D), and the sequencer's flow
       takes cmp by 23.0 ns. The model fires its latch after the same delay and leaves the
       settle bench's share of each DAC step at the latch edge. The comparator bench places its
       0.5 uA by a secant step and fails when the applied difference is more than 5 % off.
     - project rows summing_node_settling (0.445 uA at ss_hot, 0.021 at ss_cold, at most 0.5)
       from the settle bench and decision_slack (2.19 to 6.98 ns, at least 2) from the
       comparator bench, in the clean-clone CI run D on a1570f0; transistor sine at ss_hot and ss_cold with the
       2.0 ns logic in the Transistor sine notes.
   * - DR23
     - Over 30 seeds at tt the offset's spread read 3.15 LSB sigma on the drawn core against
       2.14 LSB on the schematic, and both read 0 without mismatch. The drawing splits the
       comparator's devices into fingers, and narrow nfet_01v8 fingers might draw more mismatch
       than their area implies.
     - the drawing might cost offset
     - Not a drawing fault. The kit's continuous models scale each finger's threshold draw by
       1/sqrt(W L), so fingers keep their device's area, and only nfet_01v8 adds a small width
       factor (7 % for the W=2.5 sink fingers). Device sensitivities times the kit's
       coefficients give 3.33 uA (1.66 LSB) of comparator offset sigma on the schematic and
       3.47 uA (1.74 LSB) extracted. ngspice hands out the draws in device order, so the same
       seed gives other values wherever the device lists differ (same-seed correlation 0.11
       to 0.29), and the gap was the draw. The drawing is kept. The comparator alone already
       exceeds the 1.3 LSB that the budget gives the converter, so trim or larger sinks close
       the untrimmed offset.
     - benches/comparator_offset.sp and tools/offset_sensitivity.py (commit 064be68, design
       notes, Layout); offset bench over seeds 1 to 30 at tt on 5dc01a9: 1.94 LSB sigma on the
       schematic, 2.32 LSB drawn (variance ratio 1.43, within the draw); stretch row
       offset_untrimmed on the drawn core, 3.75 LSB over its ten seeds (at most 4) in the
       clean-clone CI run D on a1570f0.
   * - DR24
     - bias made vbnc, which reached no block, from a 20 uA branch; clkgen drove latb, which
       the comparator did not use; the comparator bench printed the applied sink difference but
       checked nothing against it.
     - power, and a bench that could not see a wrong stimulus
     - The vbnc branch, the latb driver and the comparator's latb port and pin are removed. The
       comparator bench fails when the applied difference is more than 5 % off 0.5 uA.
     - power row of the ramp bench: 2.463 mW at tt in the clean-clone CI run D on a1570f0,
       against 2.501 mW in the clean-clone run on e227316; comparator bench
       (applied_error_ua) at the four corners; comparator.toml ends SIGNOFF PASS on the
       drawing without the latb pin in run D.
   * - DR25
     - A near-Nyquist input lifts the node that gains current above 1.2 V at ss_cold while the
       sampler tracks.
     - costs margin
     - Not fixed: the step response of DR16.
     - No bench reads it; listed in signoff/pending under summing_node_transient_low.
