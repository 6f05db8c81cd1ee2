#!/usr/bin/env python3
# Known answers for the comparator offset reading's mismatch sigmas and netlist rewrite.

import math
import os
import sys
import tempfile

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.dont_write_bytecode = True   # keeps tools/ free of __pycache__
sys.path.insert(0, os.path.join(root, "tools"))
import offset_sensitivity as sensitivity

from harness import check, fails, finish


def near(value, expected, tolerance=1e-3):
    return abs(value - expected) <= tolerance * abs(expected)


# THRESHOLD SIGMA
# nfet_01v8 W=5 L=0.5 by hand: 3.356 mV um / sqrt(2.5 um2) x 1.120 x 1.014 x 1.0214
check("nfet_sink", near(sensitivity.threshold_sigma("nfet_01v8", 5, 0.5, 1), 2.4621e-3))
check("lvt_no_factor", near(sensitivity.threshold_sigma("nfet_01v8_lvt", 4, 0.5, 1), 5.456e-3 / math.sqrt(2)))
check("mult_is_area", near(sensitivity.threshold_sigma("pfet_01v8", 4, 1, 8), 5.856e-3 / math.sqrt(32)))
check("mult_not_ignored", not near(sensitivity.threshold_sigma("pfet_01v8", 4, 1, 8),
                                   sensitivity.threshold_sigma("pfet_01v8", 4, 1, 1), 0.5))
fingers = math.hypot(*[sensitivity.threshold_sigma("nfet_01v8", 2.5, 0.5, 1) / 2] * 2)
check("two_fingers_cost_seven_percent",
      1.06 < fingers / sensitivity.threshold_sigma("nfet_01v8", 5, 0.5, 1) < 1.08)
check("unknown_device", fails(lambda: sensitivity.threshold_sigma("nokit_fet", 1, 1, 1), (KeyError,)))

# RESISTOR SIGMA
# res_high_po 0.69 x 29: body 13795 ohm at 2.06 % / sqrt(20.01 um2), head 409.4 ohm at 6.3 % / sqrt(0.69 um)
check("load_resistor", near(sensitivity.resistor_sigma(0.69, 29), 70.71))
check("longer_resistor_more_ohm", sensitivity.resistor_sigma(0.69, 58) > sensitivity.resistor_sigma(0.69, 29))

# NETLIST REWRITE
cells = """.subckt other a b
xo a b b b sky130_fd_pr__nfet_01v8 w=1 l=1
.ends other
.subckt comparator sump sumn vss
xsink sump gate vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1 as=1 pd=1 ps=1 $ sink
+ mult=1
xdummy vss vss vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
xload sump vdd vss sky130_fd_pr__res_high_po w=0.69 l=29
xcap sump vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends comparator
"""
text, shifts = sensitivity.shifted_comparator(cells)
names = [shift[0] for shift in shifts]
check("shifts_sink_and_load", names == ["vs_xsink", "rs_xload"])
check("gate_source_inserted", "vs_xsink shift_xsink gate 0" in text and "xsink sump shift_xsink vss" in text)
check("load_resistor_inserted", "rs_xload shift_xload sump 1" in text)
check("dummy_and_capacitor_kept", "xdummy vss vss vss" in text and "xcap sump vss" in text)
check("other_cell_untouched", "xo a b b b" in text)
check("sink_sigma_passed", near(shifts[0][2], 2.4621e-3))
check("no_comparator", fails(lambda: sensitivity.shifted_comparator(".subckt other a\n.ends other\n")))
check("no_ends", fails(lambda: sensitivity.shifted_comparator(".subckt comparator a\nxr a b r 1\n")))

# DECK FOLDER
with tempfile.TemporaryDirectory() as folder:
    check("missing_run", fails(lambda: sensitivity.deck(folder), (OSError,)))
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write("title\n.include other.spice\n.end\n")
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write(cells)
    check("garbled_run", fails(lambda: sensitivity.deck(folder)))

finish()
