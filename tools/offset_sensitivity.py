#!/usr/bin/env python3
"""Comparator offset sigma from device sensitivities and the kit's mismatch coefficients.

Usage: python3 tools/offset_sensitivity.py SAMPLE_FOLDER
SAMPLE_FOLDER is one run folder of the comparator_offset bench (run.sp and cells.spice), from
the schematic or the extracted netlist.
"""
import collections
import math
import os
import re
import subprocess
import sys

# KIT MISMATCH
# Threshold coefficients (V um) and res_high_po body and head coefficients, from the kit's
# models_global.spice. Only nfet_01v8 scales its draw by a width and length factor.
THRESHOLD = {"nfet_01v8": 3.356e-3, "nfet_01v8_lvt": 5.456e-3, "pfet_01v8": 5.856e-3,
             "pfet_01v8_hvt": 5.5e-3}
BODY, HEAD = 0.0206, 0.063
SHEET, HEAD_SHEET = 325.0, 345.8312
STEP = {"vth": 3e-3, "ohm": 100.0}


def nfet_factor(w, l):
    return (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)


def threshold_sigma(kind, w, l, mult):
    sigma = THRESHOLD[kind] / math.sqrt(w * l * mult)
    return sigma * nfet_factor(w, l) if kind == "nfet_01v8" else sigma


def resistor_sigma(w, l):
    body = SHEET * (l + 0.247) / (w - 0.001)
    head = HEAD_SHEET / (w - 0.001 + 0.1558)
    return math.hypot(body * BODY / math.sqrt(w * l), head * HEAD / math.sqrt(w))


def shifted_comparator(cells):
    """The comparator with a 0 V source in every gate and a 1 ohm resistor in every load."""
    lines = cells.replace("\n+", " ").split("\n")
    start = next((i for i, line in enumerate(lines) if line.lower().startswith(".subckt comparator ")), None)
    if start is None:
        raise ValueError("no comparator subcircuit in the cell netlist")
    end = next((i for i, line in enumerate(lines) if i > start and line.lower().startswith(".ends")), None)
    if end is None:
        raise ValueError("the comparator subcircuit has no .ends")
    body, shifts = [], []
    for line in lines[start + 1:end]:
        words = line.split("$")[0].split()
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), "")
        kind = model.replace("sky130_fd_pr__", "")
        params = dict(word.split("=", 1) for word in words if "=" in word)
        name = words[0].lower() if words else ""
        if "fet" in kind and len(set(words[1:4])) > 1:
            drain, gate, source = words[1:4]
            w, l = float(params["w"]), float(params["l"])
            sigma = threshold_sigma(kind, w, l, float(params.get("mult", 1)))
            words[2] = f"shift_{name}"
            body += [" ".join(words), f"vs_{name} shift_{name} {gate} 0"]
            shifts.append((f"vs_{name}", "vth", sigma, (kind, gate, "/".join(sorted((drain, source))))))
        elif "res_high_po" in kind:
            w = float(params.get("w", kind[-4:].replace("p", ".")))
            sigma = resistor_sigma(w, float(params["l"]))
            group = "zero" if w < 0.5 else "load"
            words[1] = f"shift_{name}"
            body += [" ".join(words), f"rs_{name} shift_{name} {line.split()[1]} 1"]
            shifts.append((f"rs_{name}", "ohm", sigma, ("res_high_po", group, "")))
        else:
            body.append(line)
    text = "\n".join(lines[:start + 1] + body + lines[end:])
    return text, shifts


SEARCH = """let low = {low}
let high = {high}
let step = 0
while step < {steps}
  let middle = (low + high) / 2
  alter isump dc = 200u - middle / 2
  alter isumn dc = 200u + middle / 2
  tran 20p 9n
  let out_p = -1
  let out_n = -1
  meas tran out_p find v(xc.out_p) at=9n
  meas tran out_n find v(xc.out_n) at=9n
  if (out_p < 0) | (out_n < 0)
    echo "no latch reading"
    quit 1
  end
  if out_p > out_n
    let high = middle
  else
    let low = middle
  end
  destroy all
  let step = step + 1
end
let found = (low + high) / 2
"""


def deck(folder):
    run = open(os.path.join(folder, "run.sp")).read()
    if ".include cells.spice" not in run or ".control" not in run:
        raise ValueError(f"{folder}/run.sp is not a comparator_offset deck")
    header, rest = run.split(".include cells.spice", 1)
    bench = rest[:rest.index(".control")]
    cells, shifts = shifted_comparator(open(os.path.join(folder, "cells.spice")).read())
    control = [".control", "save v(xc.out_p) v(xc.out_n)", SEARCH.format(low="-40u", high="40u", steps=16),
               "let base = found", 'echo "base = $&base"']
    for name, kind, _, _ in shifts:
        field = f"@{name[0]}.xc.{name}[{'dc' if kind == 'vth' else 'resistance'}]"
        rest_value = 0 if kind == "vth" else 1
        control += [f"alter {field} = {STEP[kind] + rest_value}",
                    SEARCH.format(low="base - 12u", high="base + 12u", steps=14),
                    f'echo "shift {name} = $&found"', f"alter {field} = {rest_value}"]
    # The sensitivities are taken without mismatch.
    header = header.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0")
    return "\n".join([header, cells, bench, *control, ".endc", ".end", ""]), shifts


def main():
    folder = os.path.abspath(sys.argv[1])
    text, shifts = deck(folder)
    path = os.path.join(folder, "sensitivity.sp")
    open(path, "w").write(text)
    spice = os.path.normpath(os.path.join(folder, "..", "..", "..", "spice"))
    environment = dict(os.environ, SPICE_USERINIT_DIR=spice)
    log = subprocess.run(["ngspice", "-b", path], cwd=folder, env=environment,
                         capture_output=True, text=True).stdout
    open(os.path.join(folder, "sensitivity.log"), "w").write(log)
    if "no latch reading" in log or not re.search(r"^base = (\S+)", log, re.M):
        sys.exit("the sensitivity deck gave no threshold without shifts")
    base = float(re.search(r"^base = (\S+)", log, re.M)[1])
    found = {m[1]: float(m[2]) for m in re.finditer(r"^shift (\S+) = (\S+)", log, re.M)}
    if len(found) != len(shifts):
        sys.exit(f"{len(shifts) - len(found)} of {len(shifts)} searches gave no threshold")

    # GROUPS
    # A matched device drawn in fingers adds its fingers' shares as squares.
    groups = collections.defaultdict(lambda: [0.0, 0])
    for name, kind, sigma, key in shifts:
        share = (found[name] - base) / STEP[kind] * sigma
        groups[key][0] += share ** 2
        groups[key][1] += 1
    total = sum(square for square, _ in groups.values())
    print(f"threshold without mismatch: {base * 1e6:.3f} uA")
    print(f"{'device':<14} {'gate':<9} {'drain/source':<22} {'parts':>5} {'sigma uA':>9}")
    for key, (square, count) in sorted(groups.items(), key=lambda item: -item[1][0]):
        if square > (0.02e-6) ** 2:
            print(f"{key[0]:<14} {key[1]:<9} {key[2]:<22} {count:>5} {math.sqrt(square) * 1e6:>9.3f}")
    print(f"offset_sigma_ua = {math.sqrt(total) * 1e6:.3f}")
    print(f"offset_sigma_lsb = {math.sqrt(total) * 1e6 / 2:.3f}")


if __name__ == "__main__":
    main()
