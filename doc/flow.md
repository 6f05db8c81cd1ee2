# Sequencer flow

The sequencer (rtl/seq.sv) goes from RTL to a routed GDS through OpenROAD-flow-scripts as
installed on this machine ($FLOW_HOME, /opt/orfs/flow unless set), on sky130hd with the
sky130_fd_sc_hd library at 40 MHz. The design configuration is flow/config.mk, the constraints are
flow/seq.sdc, and flow/seq.tcl runs at the end of the flow's final report to write the worst setup
and hold slack of each corner (6_corner_slack.rpt) and the latest arrival at each analog output
(6_output_arrival.rpt). flow/bench.sh runs the flow in a fresh folder and prints the three
figures of the rows sequencer_setup, sequencer_hold and sequencer_routed. `make flow` runs it into
build/flow/orfs, and the sign-off bench flow runs it in its own run folder. Nothing the flow writes
is committed.

## Settings

| setting | value | why |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog, read by Yosys' built-in slang |
| CORNERS | slow fast | the stock flow times and repairs one corner unless it is given both |
| SLOW_LIB_FILES | sky130_fd_sc_hd__ss_100C_1v60.lib | the sign-off tool's slow corner for sky130hd |
| FAST_LIB_FILES | sky130_fd_sc_hd__ff_n40C_1v95.lib | the sign-off tool's fast corner for sky130hd |
| HOLD_SLACK_MARGIN | 0.1 ns | hold repair aims above zero, so the final extraction does not undo it |
| CORE_UTILIZATION, PLACE_DENSITY | 40 %, 0.6 | a small square die that routes cleanly |
| DONT_BUFFER_PORTS | 1 | the flow's port buffer is a delay cell (clkdlybuf4s15_1, 0.55 ns at the slow corner) |
| DONT_USE_CELLS | the platform's list and every set flip-flop (dfstp, dfsbp, dfbbp, dfbbn) | b[7] and the synchroniser become reset flip-flops that hold the inverted value |
| CTS_BUF_LIST | sky130_fd_sc_hd__clkbuf_16 | 0.02 to 0.04 ns less clock insertion delay than the default tree with a clkbuf_8 root |
| POST_FINAL_REPORT_TCL | flow/seq.tcl | slack of each corner and output arrivals after the flow's own extraction |

Synthesis maps with the platform's typical library, because the platform sets LIB_FILES itself.
The slow library runs at 1.6 V, 0.1 V below the specification's lowest supply, so the slow corner
is pessimistic. The stock timing repair after the clock tree is kept. The port budgets count from
the clock port rather than from the registers' mean clock arrival, so the SDC does not need a
second reading once the tree is built.

Without set flip-flops, Yosys' dfflegalize stores b[7], sleep_sync[0] and sleep_sync[1] inverted in
dfrtp cells, with the inversion at both sides. Every cycle's outputs and the asynchronous set
stay as they were, and the RTL is unchanged. The routed netlist (6_final.v) passes the
sequencer's testbenches seq_tb (20 passed), seq_reset_tb (1 passed) and seq_model_tb (30418
passed, around the behavioural model with +no_noise, both as of commit cdc37b4) in Icarus with
the kit's functional cell models at zero delay. That run was made by hand on 2026-12-22
(`iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0` with primitives.v and sky130_fd_sc_hd.v) and is
not part of the tests.

## Constraints

The clock has a 25 ns period and 0.5 ns edges (as the testbench drives it), with 0.2 ns of setup
and 0.05 ns of hold uncertainty. Every cell and net delay is derated by 0.95 early and 1.05 late.
The derate is carried through every SDC that the flow writes, and the bench fails if the final
SDC lacks it. Every input is driven by a sky130_fd_sc_hd__buf_2 and every output carries 20 fF.

| port | constraint | reason |
|---|---|---|
| cmp | input delay 12.5 ns min, 23.0 ns max | the latch edge waits up to 7.6 ns after the falling edge for the summing nodes (ss_hot), and the comparator with its SR latch decides within 3 ns of it, leaving 2 ns for the sequencer's setup path |
| b[7:0], trk_req, cmp_en | output delay 23.0 ns max, 0 min | 2 ns from the clock edge to the pins, set by the transistor converter's ramp (below) |
| boost | output delay 22.0 ns max, 0 min | 3 ns, because boost only raises the bias current, which settles over its 37 cycles |
| code[7:0], valid, ready | output delay 12.5 ns max, 0 min | half the period for the SoC |
| pd, rst_n, start | input delay 0, max delay 5 ns without clock latency, no hold check | asynchronous to the clock |

With the 0.2 ns setup uncertainty, the outputs b, trk_req and cmp_en must arrive at their pins
1.8 ns after the clock edge at the slow corner.

The budget of the drivers' outputs comes from the transistor converter. The full-scale ramp
(ramp bench, `signoff sim` at ss_hot on the extracted core, 2026-12-22) was run with the
d_cosim bridges' model delay raised from 0.3 ns to the sequencer's delay. It gave 0.490 LSB
with the outputs 1.0, 1.5 and 2.0 ns after the clock, and 2.602 LSB at 2.6 ns, where one
conversion took a wrong decision (the specification's limit is 1.5 LSB). ss_cold gave 0.513 LSB
at 2.6 ns. The converter therefore tolerates 2.0 ns from the clock edge to the sequencer's pins,
and the SDC gives the sequencer no more. The earlier SDC gave 3 ns (output delay 22 ns), and
the layout that met it drove b at 2.11 to 2.56 ns at the slow corner.

### Meeting the 2 ns budget

Each attempt is one `bash flow/bench.sh build/attemptN` on 2026-12-22 with the 2 ns SDC, on three
cores. The arrivals are at the slow corner, where every attempt had its worst setup path.

| attempt | change, on top of the one before | setup slack | b[7] | other drivers' outputs | runtime |
|---|---|---|---|---|---|
| 0 | none (the 3 ns layout's arrivals against the 2 ns budget, by STA) | -0.76 ns | 2.56 ns | 2.11 to 2.20 ns | |
| 1 | no port buffers | -0.329 ns | 2.129 ns (dfstp_2, 1.36 ns clock to Q) | 1.73 to 1.79 ns | 84 s |
| 2 | dfstp and dfsbp barred | -0.238 ns | 2.038 ns (Yosys took dfbbp_1) | 1.72 to 1.76 ns | 78 s |
| 3 | dfbbp barred, clock tree of clkbuf_16 | -0.315 ns | 2.115 ns (Yosys took dfbbn_1 on an inverted clock) | 1.69 to 1.72 ns | 72 s |
| 4 | dfbbn barred | 0.0357 ns | 1.764 ns (dfrtp_1 and inv_2) | 1.68 to 1.72 ns | 66 s |

Attempt 4 is the flow as committed. SETUP_SLACK_MARGIN of 0.1 ns on top of it gave 0.0416 ns in
93 s and was not kept. Each of b, trk_req and cmp_en is now driven by its dfrtp_1 directly, and
b[7] through one inverter. Of the 1.76 ns at b[7], 0.72 ns is the clock tree, whose first buffer
alone takes 0.46 ns from the clock port's 0.5 ns edge. Larger sink clusters (CTS run by hand on
attempt 2's placement) lengthened the tree to 1.28 ns.

## Figures

From the flow bench of the clean-clone CI run D (`bash .ci/run` on commit a1570f0, 2026-12-23,
which runs `bash flow/bench.sh` through `signoff run signoff/didsar.toml`), with the sequencer
that recharges and tracks on a launch from idle. Slack is timed on the routed layout with the
flow's own extraction (OpenRCX with the platform's rules, one nominal RC at both library
corners), both corners loaded and the 5 % derate.

| row | figure | limit | worst at |
|---|---|---|---|
| sequencer_setup | 0.0458 ns | at least 0 | slow, b[7] output (1.196 ns at fast) |
| sequencer_hold | 0.1421 ns | at least 0 | fast, removal at the synchroniser's release (0.401 ns at slow) |
| sequencer_routed | 0 violations | at most 0 | detailed router, last iteration |

Latest arrival at the pins after the rising clock edge at the clock port, from
6_output_arrival.rpt of the same run:

| port | slow (ss, 1.6 V, 100 C) | fast (ff, 1.95 V, -40 C) | budget |
|---|---|---|---|
| b[7] | 1.754 ns | 0.604 ns | 1.8 ns |
| b[6:1] | 1.696 to 1.712 ns | 0.588 to 0.597 ns | 1.8 ns |
| b[0] | 1.695 ns | 0.587 ns | 1.8 ns |
| trk_req | 1.705 ns | 0.592 ns | 1.8 ns |
| cmp_en | 1.688 ns | 0.583 ns | 1.8 ns |
| boost | 2.178 ns | 0.776 ns | 2.8 ns |

Before the relaunch, the flow bench of the clean-clone run on e227316 read 0.0536 ns of setup
and 0.1291 ns of hold slack. The relaunch adds a few flip-flop enables and raises the
synthesised area from 1718 to 1800 um2; the worst setup path is still b[7]'s flip-flop to its
port, with no logic in it, so the change in setup slack comes from placement.

| item | value |
|---|---|
| die | 69.09 x 69.09 um (4773 um2) |
| cell area | 1978 um2 after placement and repair, 45 % utilisation (final report); 1800 um2 from synthesis |
| runtime | 86 s in the sign-off bench of run D on three cores (NUM_CORES=3), with the rest of CI sharing the machine |

The bench reads the slack from the report that flow/seq.tcl writes during the final report, one
line for each corner and check, and takes the worse corner. The violations come from the
router's DRC report, whose count must agree with the last count in the router's log, so an empty
report counts as zero only when the router says so. A missing or unreadable report fails the
bench, and so does a failed flow.

## Not done

- LVS was not run. The flow's `make lvs` fails as installed, and the block has no Magic and
  Netgen run of its own yet.
- The GDS has had no DRC with KLayout or Magic. The routed row counts the detailed router's own
  violations.
- The sign-off tool's timing of a block (its own extraction with maximum and minimum RC) does not
  apply, because the sequencer has no configuration of kind block.
- The gate-level simulation of the routed netlist is functional at zero delay, and was run by
  hand. No simulation with the extracted delays (SDF) was run.
- The RTL takes start into several registers without a synchroniser. The 5 ns bound keeps those
  paths short, but a start edge close to a clock edge can still reach some of the registers and
  not others. pd and rst_n go through the two-flop synchroniser.
- OpenSTA does not time through the asynchronous set and clear arcs by default, so the paths from
  pd through the synchroniser's set to the other registers' resets are not timed. Their release
  is timed as recovery and removal from the synchroniser's second stage.
