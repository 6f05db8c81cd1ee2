#!/usr/bin/env python3
# Known answers for the model's spectrum and linearity, and the model runner's parameter reader.

import math
import os
import subprocess
import sys
import tempfile

# One thread a run: the BLAS under numpy otherwise spins a thread on every core.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
import numpy

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.dont_write_bytecode = True   # keeps tools/ free of __pycache__
sys.path.insert(0, os.path.join(root, "tools"))
import spectrum

COUNT = 1024
SIGNAL_BIN = 511

from harness import check, fails, finish


def tones(signal, spur, signal_bin=SIGNAL_BIN, spur_bin=37, count=COUNT):
    sample = numpy.arange(count)
    wave = (127.5 + signal * numpy.sin(2 * math.pi * signal_bin * sample / count + 0.3)
            + spur * numpy.sin(2 * math.pi * spur_bin * sample / count + 1.1))
    return numpy.clip(numpy.round(wave), 0, 255).astype(int)


def ramp_transitions(widths):
    # Transitions 1 to 255 (LSB) for inner codes 1 to 254 of the given widths.
    return numpy.concatenate(([0.0], numpy.cumsum(widths[1:255])))


def ramp_codes(widths, hits=64):
    # A slow ramp with 2 LSB of overrange at each end.
    transitions = ramp_transitions(widths)
    levels = numpy.arange(-2 * hits, round(transitions[-1] * hits) + 2 * hits) / hits + 0.5 / hits
    return numpy.searchsorted(transitions, levels, side="right")


def sar(level, params):
    # The residue equation without noise, walked as the sequencer walks it, with the nodes still
    # short of each DAC step by its share left at the latch edge.
    held = params["sah_gain"] * level + params["sah_offset_mv"] * 1e-3
    current = (params["vic_offset_ua"] + params["vic_gm_ua_per_v"] * held
               + params["vic_cubic_ua_per_v3"] * held ** 3 + params["cmp_offset_ua"])
    left = params["settle_left"]
    code = 0
    before = params["dac_base_ua"] + params["dac_weight7_ua"]
    for bit in range(7, -1, -1):
        trial = code | 1 << bit
        dac = params["dac_base_ua"] + sum(params[f"dac_weight{i}_ua"] for i in range(8) if trial >> i & 1)
        margin = current - dac - (before - dac) * left
        before = dac
        if abs(margin) < 0.8:
            raise ValueError(f"input {level} is within 0.8 uA of a decision")
        if margin > 0:
            code = trial
    return code


def write_record(folder, name, codes, rows=None):
    path = os.path.join(folder, name)
    with open(path, "w") as record:
        record.write("# differential input at the sampling instant (V), code\n")
        for code in codes:
            record.write(f"{(code - 127.5) / 213:.9f} {code}\n")
        for row in rows or []:
            record.write(row + "\n")
    return path


def post(*arguments):
    result = subprocess.run([sys.executable, os.path.join(root, "tools", "spectrum.py"), *arguments],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def model(*arguments):
    return subprocess.run(["tclsh", os.path.join(root, "tools", "model.tcl"), *arguments],
                          capture_output=True, text=True)


# SPECTRUM
# A 120 LSB signal near Nyquist with a 4 LSB spur is 29.54 dB; rounding adds 0.29 LSB rms,
# 0.05 dB less. The SFDR is the spur alone.
known = spectrum.spectrum(tones(120, 4), SIGNAL_BIN)
check("known sndr", abs(known["sndr_db"] - 29.49) < 0.2)
check("known enob", abs(known["enob"] - (29.49 - 1.76) / 6.02) < 0.05)
check("known sfdr", abs(known["sfdr_db"] - 20 * math.log10(120 / 4)) < 0.2)
check("known spur bin", known["spur_bin"] == 37)
check("half signal", abs(spectrum.spectrum(tones(60, 4), SIGNAL_BIN)["sndr_db"] - 23.47) < 0.2)
check("half signal sfdr", abs(spectrum.spectrum(tones(60, 4), SIGNAL_BIN)["sfdr_db"] - 23.52) < 0.2)
check("double spur", abs(spectrum.spectrum(tones(120, 8), SIGNAL_BIN)["sndr_db"] - 23.51) < 0.2)
# The spur's mirror above Nyquist folds onto the same one-sided bin.
check("spur in the upper half", spectrum.spectrum(tones(120, 4, spur_bin=COUNT - 37), SIGNAL_BIN)["spur_bin"] == 37)
check("largest of two spurs", spectrum.spectrum(tones(120, 4) + tones(0, 2, spur_bin=200) - 127, SIGNAL_BIN)["spur_bin"] == 37)
check("largest of two spurs reversed", spectrum.spectrum(tones(120, 2) + tones(0, 4, spur_bin=200) - 127, SIGNAL_BIN)["spur_bin"] == 200)
# An ideal 8-bit quantiser of a 123.5 LSB sine: 6.02 x 8 + 1.76 + 20 log10(123.5 / 128) = 49.6 dB.
check("ideal quantiser", abs(spectrum.spectrum(tones(123.5, 0), SIGNAL_BIN)["sndr_db"] - 49.6) < 0.5)
check("swapped bin fails", fails(lambda: spectrum.spectrum(tones(120, 4), 37)))
check("signal off its bin fails", fails(lambda: spectrum.spectrum(tones(120, 4, signal_bin=509), SIGNAL_BIN)))
check("bin above nyquist fails", fails(lambda: spectrum.spectrum(tones(120, 4), COUNT - SIGNAL_BIN)))

# LINEARITY
uniform = numpy.ones(256)
figures = spectrum.linearity(ramp_codes(uniform))
check("uniform dnl", figures["dnl_max_lsb"] < 0.02)
check("uniform inl", figures["inl_max_lsb"] < 0.02)
doubled = uniform.copy()
doubled[100] = 2
doubled[101] = 0
figures = spectrum.linearity(ramp_codes(doubled))
check("doubled code dnl", abs(figures["dnl_max_lsb"] - 1) < 0.02)
check("doubled code worst", figures["dnl_worst_code"] in (100, 101))
check("doubled code inl", abs(figures["inl_max_lsb"] - 1) < 0.02 and figures["inl_worst_transition"] == 101)
check("doubled code missing neighbour", figures["missing_codes"] == 1)
widened = uniform.copy()
widened[100] = 2
figures = spectrum.linearity(ramp_codes(widened))
# One code twice as wide: the mean width is 255/254, so DNL is 2 x 254/255 - 1, and the INL
# is the largest distance of the transitions from the line through the end ones.
transitions = ramp_transitions(widened)
fitted = (transitions - transitions[0]) * 254 / (transitions[-1] - transitions[0])
expected_inl = numpy.max(numpy.abs(fitted - numpy.arange(255)))
check("widened code dnl", abs(figures["dnl_max_lsb"] - (2 * 254 / 255 - 1)) < 0.02 and figures["dnl_worst_code"] == 100)
check("widened code inl", abs(figures["inl_max_lsb"] - expected_inl) < 0.02)
for low, high, worst in ((0.5, -0.75, 200), (-0.75, 0.5, 50)):
    widths = uniform.copy()
    widths[50] += low
    widths[51] -= low
    widths[200] += high
    widths[201] -= high
    figures = spectrum.linearity(ramp_codes(widths))
    check(f"worst dnl at code {worst}", figures["dnl_worst_code"] == worst and abs(figures["dnl_max_lsb"] - 0.75) < 0.02)
    check(f"worst inl at transition {worst + 1}", figures["inl_worst_transition"] == worst + 1
          and abs(figures["inl_max_lsb"] - 0.75) < 0.02)
check("ramp short of the top fails", fails(lambda: spectrum.linearity(numpy.clip(ramp_codes(uniform), 0, 254))))
check("ramp short of the bottom fails", fails(lambda: spectrum.linearity(numpy.clip(ramp_codes(uniform), 1, 255))))
check("too few hits fails", fails(lambda: spectrum.linearity(ramp_codes(uniform, hits=4))))

# POST SCRIPT
with tempfile.TemporaryDirectory() as folder:
    sine = tones(120, 4)
    status, figures = post("sine", write_record(folder, "sine.txt", sine), str(SIGNAL_BIN), str(COUNT))
    check("post runs", status == 0)
    check("post sndr", abs(figures.get("sndr_db", 0) - 29.49) < 0.2)
    check("post sfdr", abs(figures.get("sfdr_db", 0) - 29.54) < 0.2)
    check("post code range", figures.get("code_min") == sine.min() and figures.get("code_max") == sine.max())
    codes = ramp_codes(doubled)
    status, figures = post("histogram", write_record(folder, "ramp.txt", codes), str(len(codes)))
    check("post histogram", status == 0 and abs(figures.get("dnl_max_lsb", 0) - 1) < 0.02
          and abs(figures.get("inl_max_lsb", 0) - 1) < 0.02)

    check("missing file fails", post("sine", os.path.join(folder, "none.txt"), str(SIGNAL_BIN), str(COUNT))[0] != 0)
    check("short record fails", post("sine", write_record(folder, "short.txt", sine[:-1]), str(SIGNAL_BIN), str(COUNT))[0] != 0)
    check("long record fails", post("sine", write_record(folder, "long.txt", list(sine) + [5]), str(SIGNAL_BIN), str(COUNT))[0] != 0)
    check("garbled code fails", post("sine", write_record(folder, "garbled.txt", sine[:-1], rows=["0.1 1x"]), str(SIGNAL_BIN), str(COUNT))[0] != 0)
    check("garbled input fails", post("sine", write_record(folder, "garbled_input.txt", sine[:-1], rows=["x 12"]), str(SIGNAL_BIN), str(COUNT))[0] != 0)
    check("code out of range fails", post("sine", write_record(folder, "range.txt", sine[:-1], rows=["0.1 256"]), str(SIGNAL_BIN), str(COUNT))[0] != 0)
    check("short row fails", post("sine", write_record(folder, "row.txt", sine[:-1], rows=["12"]), str(SIGNAL_BIN), str(COUNT))[0] != 0)
    check("wrong bin fails", post("sine", write_record(folder, "bin.txt", sine), "37", str(COUNT))[0] != 0)
    check("histogram missing file fails", post("histogram", os.path.join(folder, "none.txt"), "100")[0] != 0)
    check("no arguments fail", post()[0] != 0)

# PARAMETER READER
# Each broken file differs from a good one in one line, and must stop the run for its reason.
with tempfile.TemporaryDirectory() as folder:
    inputs = os.path.join(folder, "inputs.txt")
    with open(inputs, "w") as levels:
        levels.write("-0.45\n0.001\n0.453\n")
    with open(os.path.join(root, "tests", "cases", "model_params_tt.txt")) as good:
        lines = good.read().splitlines()
    params = {}
    for line in lines:
        name, _, value = line.partition("#")[0].partition("=")
        if name.strip():
            params[name.strip()] = float(value)
    expected = [str(sar(level, params)) for level in (-0.45, 0.001, 0.453)]

    def run_with(name, text):
        path = os.path.join(folder, name)
        with open(path, "w") as params:
            params.write("\n".join(text) + "\n")
        return model("codes", path, os.path.join(folder, name + ".run"), inputs)

    result = run_with("good.txt", lines)
    check("good parameters run", result.returncode == 0 and result.stdout.startswith("codes: "))
    check("good parameters codes", result.stdout.split()[1:] == expected)
    # Ideal blocks put these inputs at 31.65, 127.5 and 223.35 LSB.
    ideal_inputs = os.path.join(folder, "ideal_inputs.txt")
    with open(ideal_inputs, "w") as levels:
        levels.write("-0.45\n0.0\n0.45\n")
    result = model("codes", "ideal", os.path.join(folder, "ideal.run"), ideal_inputs)
    check("ideal parameters codes", result.returncode == 0 and result.stdout.split()[1:] == ["31", "127", "223"])
    # At -0.29695 V ideal blocks leave +0.5 uA at the bit 6 trial, after a 128 uA step. With
    # 1.5 % of each step still to come at the latch edge, 1.9 uA of it is left and bit 6 is lost
    # (code 63); with 0.02 % left, or 1.5 % past the step, the code is 64. The latch comes 4 ns
    # after the falling edge, and the comparator is noiseless here.
    settle_inputs = os.path.join(folder, "settle_inputs.txt")
    with open(settle_inputs, "w") as levels:
        levels.write("-0.29695\n")
    with open(os.path.join(root, "tests", "cases", "model_params_ideal.txt")) as ideal:
        ideal_lines = ideal.read().splitlines()
    for left, code in (("0.015", "63"), ("0.0002", "64"), ("-0.015", "64")):
        path = os.path.join(folder, f"settle_{left}.txt")
        with open(path, "w") as slow:
            slow.write("\n".join(line for line in ideal_lines
                                  if not line.startswith(("settle_left", "lat_delay_ns", "cmp_noise_ua"))))
            slow.write(f"\nsettle_left = {left}\nlat_delay_ns = 4\ncmp_noise_ua = 0\n")
        result = model("codes", path, os.path.join(folder, f"settle_{left}.run"), settle_inputs)
        check(f"{left} of the step left at the latch edge", result.returncode == 0 and result.stdout.split()[1:] == [code])
    broken = {
        "missing": ([line for line in lines if not line.startswith("dac_weight3_ua")], "dac_weight3_ua is missing"),
        "repeated": (lines + ["vic_gm_ua_per_v = 419.2"], "vic_gm_ua_per_v given twice"),
        "unknown": (lines + ["vic_gain = 1"], "unknown key vic_gain"),
        "settling out of range": ([line.replace("settle_left = 0", "settle_left = 1.5") for line in lines],
                                  "settle_left must lie between -1 and 1"),
        "non-numeric": ([line.replace("= 2.1", "= 2.1ns") for line in lines], "is not a number"),
        "empty value": ([line.replace("= 27", "=") for line in lines], "expected name = value"),
    }
    for name, (text, reason) in broken.items():
        result = run_with(name.replace(" ", "_") + ".txt", text)
        check(f"{name} key fails", result.returncode != 0 and reason in result.stdout + result.stderr)
    garbled = os.path.join(folder, "garbled_inputs.txt")
    with open(garbled, "w") as levels:
        levels.write("-0.45\n0.0x\n0.45\n")
    check("garbled input level fails", model("codes", "ideal", os.path.join(folder, "garbled.run"), garbled).returncode != 0)
    empty = os.path.join(folder, "empty_inputs.txt")
    with open(empty, "w") as levels:
        levels.write("# nothing\n")
    check("empty inputs fail", model("codes", "ideal", os.path.join(folder, "empty.run"), empty).returncode != 0)
    check("missing inputs fail", model("codes", "ideal", os.path.join(folder, "none.run"),
                                       os.path.join(folder, "none.txt")).returncode != 0)
    check("missing parameter file fails", model("codes", os.path.join(folder, "none.txt"),
                                                os.path.join(folder, "none.run"), inputs).returncode != 0)

# MODEL RUNNER
# Ideal blocks quantise the 117.2 LSB sine (0.55 V) to about 49.2 dB, less a little kT/C and
# comparator noise. The record repeats exactly from run to run, because every noise source is seeded.
with tempfile.TemporaryDirectory() as folder:
    first = model("sine", "ideal", os.path.join(folder, "first"))
    figures = {}
    for line in first.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = value
    check("ideal sine runs", first.returncode == 0)
    check("ideal sine sndr", 48.7 < float(figures.get("sndr_db", 0)) < 49.5)
    check("ideal sine amplitude", figures.get("amplitude_v") == "0.55" and figures.get("codes_at_ends") == "0")
    second = model("sine", "ideal", os.path.join(folder, "second"))
    records = []
    for run in ("first", "second"):
        with open(os.path.join(folder, run, "model_sine.txt")) as record:
            records.append(record.read())
    check("sine repeats", second.returncode == 0 and records[0] == records[1] and len(records[0]) > 10000)
    check("clipped sine fails", model("sine", "ideal", os.path.join(folder, "clipped"), "--amplitude", "0.65").returncode != 0)
    check("repeating phases fail", model("sine", "ideal", os.path.join(folder, "even"), "--cycles", "510").returncode != 0)
    check("short sine fails", model("sine", "ideal", os.path.join(folder, "short"), "--samples", "512", "--cycles", "255").returncode != 0)
    check("unknown mode fails", model("square", "ideal", os.path.join(folder, "square")).returncode != 0)
    check("unknown option fails", model("sine", "ideal", os.path.join(folder, "option"), "--gain", "2").returncode != 0)

finish()
