# Sequencer flow

The sequencer (rtl/seq.sv) goes from RTL to a routed GDS through OpenROAD-flow-scripts as
installed on this machine ($FLOW_HOME, /opt/orfs/flow unless set), on sky130hd with the
sky130_fd_sc_hd library at 40 MHz. The design configuration is flow/config.mk, the constraints are
flow/seq.sdc, and flow/seq.tcl runs at the end of the flow's final report to write the worst setup
and hold slack of each corner. flow/bench.sh runs the flow in a fresh folder and prints the three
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
| POST_FINAL_REPORT_TCL | flow/seq.tcl | slack of each corner after the flow's own extraction |

Synthesis maps with the platform's typical library, because the platform sets LIB_FILES itself.
The slow library runs at 1.6 V, 0.1 V below the specification's lowest supply, so the slow corner
is pessimistic. The stock timing repair after the clock tree is kept. The port budgets count from
the clock port rather than from the registers' mean clock arrival, so the SDC does not need a
second reading once the tree is built.

## Constraints

The clock has a 25 ns period and 0.5 ns edges (as the testbench drives it), with 0.2 ns of setup
and 0.05 ns of hold uncertainty. Every cell and net delay is derated by 0.95 early and 1.05 late.
The derate is carried through every SDC that the flow writes, and the bench fails if the final
SDC lacks it. Every input is driven by a sky130_fd_sc_hd__buf_2 and every output carries 20 fF.

| port | constraint | reason |
|---|---|---|
| cmp | input delay 12.5 ns min, 21.0 ns max | the comparator latches at the falling edge and decides within the specification's 8 ns; 0.5 ns for its SR latch, leaving 4 ns for the sequencer's setup path |
| b[7:0], trk_req, cmp_en, boost | output delay 22.0 ns max, 0 min | the sequencer gets 3 ns up to its pins (below) |
| code[7:0], valid, ready | output delay 12.5 ns max, 0 min | half the period for the SoC |
| pd, rst_n, start | input delay 0, max delay 5 ns without clock latency, no hold check | asynchronous to the clock |

The architecture plans 1.5 ns for register, bridge, drivers and switches in each bit cycle. We
first gave the sequencer 1 ns of it (output delay 24 ns), and `make flow` on 2026-12-22 gave a
setup slack of -1.47 ns at the slow corner, with all eleven analog outputs failing. At the slow
corner the clock tree alone takes 0.76 ns from a 0.5 ns clock edge, and the set flip-flop behind
boost takes 1.19 ns from clock to output. The SDC now takes the budget from the deadline instead.
The summing node must settle to 0.5 uA by the falling edge at 12.5 ns, and a 128 uA step at the
architecture's 1.5 ns time constant takes 8.3 ns of that. Of the 4.2 ns left, 3 ns go to the
sequencer and 1.2 ns to the drivers and switches.

The routed sequencer drives b at the pins 2.11 to 2.56 ns after the clock edge at the slow corner
and 0.72 to 0.85 ns at the fast corner (trk_req and cmp_en 2.12 ns, boost 2.59 ns, slow). The
converter testbenches model this delay as 0.3 ns in the bridges. The plan's 1.5 ns is not met at
the slow corner, and the ramp at the slow corners has not been run with the longer delay.

## Figures

From `make flow` on 2026-12-22 (14:18 UTC), and the same figures from `signoff sim
signoff/didsar.toml flow --out build/flowbench` that day. Slack is timed on the routed layout
with the flow's own extraction (OpenRCX with the platform's rules, one nominal RC at both library
corners), both corners loaded and the 5 % derate.

| row | figure | limit | worst at |
|---|---|---|---|
| sequencer_setup | 0.213 ns | at least 0 | slow, boost output (1.950 ns at fast) |
| sequencer_hold | 0.0893 ns | at least 0 | fast, removal of wake_count at the synchroniser's release (0.235 ns at slow) |
| sequencer_routed | 0 violations | at most 0 | detailed router, last iteration |

The comparator input keeps 2.57 ns of setup slack at the slow corner, and the start path 2.17 ns
under its 5 ns bound. The flow's own checks report no slew, capacitance or fanout violation.

| item | value |
|---|---|
| die | 68.06 x 68.06 um (4632 um2), core 4086 um2 |
| cells | 183 and 50 taps: 35 flip-flops, 114 logic cells, 26 repair buffers, 8 clock-tree cells |
| cell area | 2091 um2, 51 % of the core |
| clock latency | 0.24 to 0.76 ns over the corners |
| runtime | 68 s wall on three cores (NUM_CORES=3), 19 s of it in detailed routing |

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
- No gate-level simulation of the routed netlist was run.
- The RTL takes start into several registers without a synchroniser. The 5 ns bound keeps those
  paths short, but a start edge close to a clock edge can still reach some of the registers and
  not others. pd and rst_n go through the two-flop synchroniser.
- OpenSTA does not time through the asynchronous set and clear arcs by default, so the paths from
  pd through the synchroniser's set to the other registers' resets are not timed. Their release
  is timed as recovery and removal from the synchroniser's second stage.
