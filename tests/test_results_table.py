#!/usr/bin/env python3
# Known answers for the README's and the datasheet's results tables.

import os
import sys
import tempfile

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.dont_write_bytecode = True   # keeps tools/ free of __pycache__
sys.path.insert(0, os.path.join(root, "tools"))
import results_table

from harness import check, finish
from harness import fails as fails_with


def fails(action):
    return fails_with(action, (ValueError, OSError))


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


# WORST OF THE SAMPLES
upper = {"name": "dnl", "max": 0.7}
lower = {"name": "margin", "min": 45}
window = {"name": "node", "min": 0.95, "max": 1.2}
check("largest under a max", results_table.worst(upper, [0.2, 0.4]) == 0.4)
check("largest under a max, other order", results_table.worst(upper, [0.4, 0.2]) == 0.4)
check("smallest over a min", results_table.worst(lower, [50, 55]) == 50)
check("smallest over a min, other order", results_table.worst(lower, [55, 50]) == 50)
check("nearest edge of a window, low", results_table.worst(window, [1.1, 0.97]) == 0.97)
check("nearest edge of a window, high", results_table.worst(window, [1.19, 1.0]) == 1.19)
check("row without a limit fails", fails(lambda: results_table.worst({"name": "x"}, [1.0])))

with tempfile.TemporaryDirectory() as folder:
    # VALUES FILES
    good = write(folder, "good.csv", "row,where,value,unit,netlist\n"
                 "dnl,tt sample 1,0.2,LSB,schematic\ndnl,tt sample 2,0.4,LSB,schematic\n"
                 "dnl,ff_hot sample 1,0.3,LSB,schematic\nmargin,ss_cold,,degrees,schematic\n")
    values = results_table.read_values(good)
    check("samples gathered by corner", sorted(values[("dnl", "tt")]) == [0.2, 0.4])
    check("corner kept apart", values[("dnl", "ff_hot")] == [0.3])
    check("empty value left out", ("margin", "ss_cold") not in values)
    check("missing file fails", fails(lambda: results_table.read_values(os.path.join(folder, "none.csv"))))
    check("garbled value fails", fails(lambda: results_table.read_values(
        write(folder, "garbled.csv", "row,where,value,unit,netlist\ndnl,tt,0.2x,LSB,schematic\n"))))
    check("unknown corner fails", fails(lambda: results_table.read_values(
        write(folder, "corner.csv", "row,where,value,unit,netlist\ndnl,fast,0.2,LSB,schematic\n"))))
    check("missing column fails", fails(lambda: results_table.read_values(
        write(folder, "columns.csv", "row,value\ndnl,0.2\n"))))

    # TABLE
    text = results_table.table([upper], {("dnl", "tt"): [0.2, 0.4]}, {("dnl", "tt"): [0.5]})
    check("schematic before extracted", "| 0.4 / 0.5 |" in text)
    text = results_table.table([upper], {}, {("dnl", "ff_hot"): [0.5]})
    check("missing schematic shown as a dash", "| - / 0.5 |" in text)
    text = results_table.table([lower], {}, {})
    check("row with no figure left out", "margin" not in text)

    # COMMAND AND NETLIST ROWS
    mixed = write(folder, "mixed.csv", "row,where,value,unit,netlist\n"
                  "dnl,tt,0.2,LSB,schematic\nsequencer_rtl,tt,0.0,checks,configured\n")
    check("netlist rows only", set(results_table.read_values(mixed, commands=False)) == {("dnl", "tt")})
    check("command rows only", set(results_table.read_values(mixed, commands=True)) == {("sequencer_rtl", "tt")})
    check("every row without a choice", len(results_table.read_values(mixed)) == 2)
    check("choice without a netlist column fails", fails(lambda: results_table.read_values(
        write(folder, "no_netlist.csv", "row,where,value\ndnl,tt,0.2\n"), commands=False)))

    # PRINTED TABLES
    stretch = {"name": "offset", "max": 4, "stretch": True}
    printed = write(folder, "printed.md", "# Results\n\n" + results_table.table(
        [upper, stretch], {("dnl", "tt"): [0.2, 0.4], ("offset", "tt"): [3.25]},
        {("dnl", "tt"): [0.5], ("dnl", "ff_hot"): [0.3], ("offset", "tt"): [6.0]})
        + "\n\n| row | tt | ss_cold | ss_hot | ff_hot |\n|---|---|---|---|---|\n| drawn | 1 | 2 | 3 | 4 |\n")
    first = results_table.read_printed(printed, 1)
    second = results_table.read_printed(printed, 2)
    check("first figure of each cell", first == {("dnl", "tt"): [0.4], ("offset", "tt"): [3.25]})
    check("second figure of each cell", second == {("dnl", "tt"): [0.5], ("dnl", "ff_hot"): [0.3], ("offset", "tt"): [6.0]})
    check("other tables ignored", ("drawn", "tt") not in first)
    check("one figure in a cell fails", fails(lambda: results_table.read_printed(
        write(folder, "one.md", results_table.HEADER + "\n|---|\n| dnl | at most 0.7 | LSB | 0.4 |  |  |  |\n"), 1)))
    check("garbled figure fails", fails(lambda: results_table.read_printed(
        write(folder, "word.md", results_table.HEADER + "\n| dnl | at most 0.7 | LSB | 0.4 / O.5 |  |  |  |\n"), 2)))
    check("missing cell fails", fails(lambda: results_table.read_printed(
        write(folder, "cells.md", results_table.HEADER + "\n| dnl | at most 0.7 | LSB | 0.4 / 0.5 |  |  |\n"), 1)))
    check("file without the table fails", fails(lambda: results_table.read_printed(
        write(folder, "none.md", "| row | tt |\n|---|---|\n| dnl | 0.4 / 0.5 |\n"), 1)))
    check("missing printed file fails", fails(lambda: results_table.read_printed(os.path.join(folder, "no.md"), 1)))

    # DATASHEET
    model = {"name": "sndr_model", "min": 45}
    sources = [("schematic P", {("dnl", "tt"): [0.2, 0.4]}), ("extracted S", {("dnl", "tt"): [0.5], ("dnl", "ff_hot"): [0.3]})]
    text = results_table.datasheet([upper, model], sources)
    check("sources in their order, worst sample", "| dnl | at most 0.7 |  | 0.4 / 0.5 |  |  | - / 0.3 | schematic P / extracted S |" in text)
    check("row without a figure marked", "| sndr_model | at least 45 |  |  |  |  |  | not yet run |" in text)
    text = results_table.datasheet([upper], list(reversed(sources)))
    check("sources in the other order", "| 0.5 / 0.4 |  |  | 0.3 / - | extracted S / schematic P |" in text)
    text = results_table.datasheet([upper], [("extracted S", {("dnl", "tt"): [0.2]}), ("Icarus Q", {("dnl", "tt"): [0.1]}),
                                             ("extracted S", {("dnl", "tt"): [0.6], ("dnl", "ff_hot"): [0.3]})])
    check("sources of one label are one run", "| 0.6 / 0.1 |  |  | 0.3 / - | extracted S / Icarus Q |" in text)
    text = results_table.datasheet([upper], [("Icarus Q", {}), ("extracted S", {("dnl", "ff_hot"): [0.3]})])
    check("a source without the row is not named", text.endswith("| dnl | at most 0.7 |  |  |  |  | 0.3 | extracted S |"))

finish()
