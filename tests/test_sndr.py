#!/usr/bin/env python3
# Known answers for the SNDR of the transistor sine.

import math
import os
import subprocess
import sys
import tempfile

import numpy

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.dont_write_bytecode = True   # keeps tools/ free of __pycache__
sys.path.insert(0, os.path.join(root, "tools"))
import sndr

from harness import check, fails, finish


def wave(signal, spur, signal_bin=31, spur_bin=7, spur_phase=1.1, count=64):
    sample = numpy.arange(count)
    return (127.5 + signal * numpy.sin(2 * math.pi * signal_bin * sample / count + 0.3)
            + spur * numpy.sin(2 * math.pi * spur_bin * sample / count + spur_phase))


def tones(*args, **options):
    return numpy.clip(numpy.round(wave(*args, **options)), 0, 255).astype(int)


def write_table(folder, name, codes, vdd=1.8, rows=None, held=None):
    # held values on a 213 LSB/V line through code 127.5, unless given
    if held is None:
        held = (numpy.asarray(codes, dtype=float) - 127.5) / 213
    path = os.path.join(folder, name)
    with open(path, "w") as table:
        table.write("# differential input (V), held differential (V), code bits MSB first (V)\n")
        for code, value in zip(codes, held):
            bits = " ".join(f"{vdd if code >> bit & 1 else 0.0:g}" for bit in range(7, -1, -1))
            table.write(f"0.1 {value:.9f} {bits}\n")
        for row in rows or []:
            table.write(row + "\n")
    return path


def post(path, vdd="1.8"):
    environment = dict(os.environ, SIGNOFF_VDD=vdd)
    result = subprocess.run([sys.executable, os.path.join(root, "tools", "sndr.py"), path],
                            capture_output=True, text=True, env=environment)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


# SPECTRUM
# A 120 LSB signal with a 4 LSB spur is 29.54 dB. Rounding adds 0.29 LSB rms, 0.05 dB less.
known = tones(120, 4)
figures = sndr.sndr(known)
check("known sndr", abs(figures["sndr_db"] - 20 * math.log10(120 / 4)) < 0.2)
check("known enob", abs(figures["enob"] - (29.54 - 1.76) / 6.02) < 0.05)
check("known rms error", abs(figures["rms_error_lsb"] - math.hypot(4 / math.sqrt(2), 0.29)) < 0.05)
check("known signal", abs(figures["signal_peak_lsb"] - 120) < 0.2)
check("half signal", abs(sndr.sndr(tones(60, 4))["sndr_db"] - 20 * math.log10(60 / 4)) < 0.2)
check("double spur", abs(sndr.sndr(tones(120, 8))["sndr_db"] - 20 * math.log10(120 / 8)) < 0.2)
# A Nyquist spur in cosine phase carries twice the power of the same amplitude elsewhere.
nyquist = tones(120, 4, spur_bin=32, spur_phase=math.pi / 2)
check("spur at nyquist", abs(sndr.sndr(nyquist)["sndr_db"] - 20 * math.log10(120 / 4) + 3.01) < 0.2)
check("swapped bin fails", fails(lambda: sndr.sndr(tones(4, 120))))
check("signal off its bin fails", fails(lambda: sndr.sndr(tones(120, 4, signal_bin=30))))
check("no error fails", fails(lambda: sndr.sndr(numpy.full(64, 100.0) + 0 * known)))

# AGAINST THE HELD VALUE
# Codes that round the held value: 213 LSB/V and about 0.29 LSB rms. The fitted line takes
# up some of the rounding, so the worst code can sit a little over 0.5 LSB from it.
exact = wave(120, 0)
held = (exact - 127.5) / 213
rounded = numpy.round(exact)
figures = sndr.against_held(held, rounded)
check("held gain", abs(figures["held_gain_lsb_per_v"] - 213) < 0.5)
check("held rms", abs(figures["held_rms_lsb"] - 0.29) < 0.05)
check("held worst", figures["held_worst_lsb"] < 0.65)
for where in (0, 63):
    slipped = rounded.copy()
    slipped[where] += 2
    check(f"held worst at conversion {where}", 1.4 < sndr.against_held(held, slipped)["held_worst_lsb"] < 2.6)
clipped_ends = numpy.clip(numpy.round(wave(140, 0)), 0, 255)
check("clipped codes left out of the line", abs(sndr.against_held(
    (wave(140, 0) - 127.5) / 213, clipped_ends)["held_gain_lsb_per_v"] - 213) < 0.5)
check("flat held value fails", fails(lambda: sndr.against_held(numpy.zeros(64), rounded)))

# POST SCRIPT
with tempfile.TemporaryDirectory() as folder:
    status, figures = post(write_table(folder, "known.txt", known))
    check("post runs", status == 0)
    check("post sndr", abs(figures.get("sndr_db", 0) - 29.54) < 0.2)
    check("post held gain", abs(figures.get("held_gain_lsb_per_v", 0) - 213) < 0.5)
    check("post code range", figures.get("code_min") == known.min()
          and figures.get("code_max") == known.max())
    status, figures = post(write_table(folder, "reversed.txt", known[::-1]))
    check("post code range reversed", figures.get("code_min") == known.min()
          and figures.get("code_max") == known.max())
    clipped = numpy.clip(tones(140, 4), 0, 255)
    status, figures = post(write_table(folder, "clipped.txt", clipped))
    check("post ends counted", figures.get("codes_at_ends") == numpy.sum((clipped == 0) | (clipped == 255)) > 0)
    status, figures = post(write_table(folder, "high_supply.txt", known, vdd=1.9), vdd="1.9")
    check("post at 1.9 V", abs(figures.get("sndr_db", 0) - 29.54) < 0.2)

    check("missing file fails", post(os.path.join(folder, "none.txt"))[0] != 0)
    check("short table fails", post(write_table(folder, "short.txt", known[:63]))[0] != 0)
    check("long table fails", post(write_table(folder, "long.txt", list(known) + [5]))[0] != 0)
    check("garbled field fails", post(write_table(folder, "garbled.txt", known[:63],
                                                  rows=["0.1 0.1 1.8 0 x 0 0 0 0 0"]))[0] != 0)
    check("short row fails", post(write_table(folder, "short_row.txt", known[:63],
                                              rows=["0.1 0.1 1.8 0 0 0 0 0 0"]))[0] != 0)
    check("garbled held value fails", post(write_table(folder, "garbled_held.txt", known[:63],
                                                       rows=["0.1 x 1.8 0 0 0 0 0 0 0"]))[0] != 0)
    check("undecided bit fails", post(write_table(folder, "undecided.txt", known[:63],
                                                  rows=["0.1 0.1 1.8 0 0.9 0 0 0 0 0"]))[0] != 0)

finish()
