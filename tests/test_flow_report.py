#!/usr/bin/env python3
# Known answers for the sequencer flow's report reader.

import os
import subprocess
import sys

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
cases = os.path.join(root, "tests", "cases")
sys.dont_write_bytecode = True   # keeps tools/ free of __pycache__
sys.path.insert(0, os.path.join(root, "tools"))
import flow_report

from harness import check, finish
from harness import fails as fails_with


def fails(action):
    return fails_with(action, (ValueError, OSError))


def case(name):
    return os.path.join(cases, name)


def slacks(name):
    return flow_report.worst_slacks(case(name))


# SLACK
check("setup from the slow corner", slacks("flow_slack.rpt")["setup"] == 3.21)
check("hold from the fast corner", slacks("flow_slack.rpt")["hold"] == 0.12)
check("corners listed fast first", slacks("flow_slack_reversed.rpt") == {"setup": 3.21, "hold": 0.12})
check("worse corners swapped", slacks("flow_slack_swapped.rpt") == {"setup": 3.21, "hold": 0.12})
check("negative setup stays negative", slacks("flow_slack_negative.rpt")["setup"] == -0.34)
check("negative hold stays negative", slacks("flow_slack_negative.rpt")["hold"] == -0.021)
check("one corner fails", fails(lambda: slacks("flow_slack_one_corner.rpt")))
check("unreadable slack fails", fails(lambda: slacks("flow_slack_garbled.rpt")))
check("slack given twice fails", fails(lambda: slacks("flow_slack_twice.rpt")))
check("missing report fails", fails(lambda: slacks("flow_slack_none.rpt")))

# ROUTER VIOLATIONS
def violations(report, log):
    return flow_report.route_violations(case(report), case(log))


check("two violations", violations("flow_drc_two.rpt", "flow_route_two.log") == 2)
check("clean route", violations("flow_drc_clean.rpt", "flow_route_clean.log") == 0)
check("report against another log fails", fails(lambda: violations("flow_drc_two.rpt", "flow_route_clean.log")))
check("unreadable report fails", fails(lambda: violations("flow_drc_garbled.rpt", "flow_route_two.log")))
check("log without a count fails", fails(lambda: violations("flow_drc_clean.rpt", "flow_slack.rpt")))
check("missing report fails", fails(lambda: violations("flow_drc_none.rpt", "flow_route_clean.log")))

# COMMAND LINE
run = subprocess.run([sys.executable, os.path.join(root, "tools", "flow_report.py"), case("flow_slack_negative.rpt"),
                      case("flow_drc_two.rpt"), case("flow_route_two.log")], capture_output=True, text=True)
check("figures printed", run.returncode == 0
      and run.stdout.split("\n")[:3] == ["setup_slack_ns = -0.3400", "hold_slack_ns = -0.0210", "violations = 2"])
run = subprocess.run([sys.executable, os.path.join(root, "tools", "flow_report.py"), case("flow_slack_garbled.rpt"),
                      case("flow_drc_two.rpt"), case("flow_route_two.log")], capture_output=True, text=True)
check("garbled report exits non-zero and prints no figure", run.returncode != 0 and "=" not in run.stdout)

finish()
