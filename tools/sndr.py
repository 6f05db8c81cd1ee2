#!/usr/bin/env python3
# Usage: python3 tools/sndr.py [FILE]; FILE defaults to $SIGNOFF_DIR/sine_codes.txt.

import math
import os
import sys

import numpy

CONVERSIONS = 64
SIGNAL_BIN = 31
BITS = 8
COLUMNS = 2 + BITS


def read_table(path, threshold, conversions=CONVERSIONS):
    held = []
    codes = []
    with open(path) as table:
        for number, line in enumerate(table, 1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if len(fields) != COLUMNS:
                raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {COLUMNS}")
            try:
                values = [float(field) for field in fields[1:]]
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number") from None
            if not all(math.isfinite(value) for value in values):
                raise ValueError(f"{path}:{number}: not a finite number")

            # A bit near the threshold was read while it moved, so its code is unknown.
            code = 0
            for level in values[1:]:
                if abs(level - threshold) < threshold / 2:
                    raise ValueError(f"{path}:{number}: bit level {level} is undecided")
                code = 2 * code + (level > threshold)
            held.append(values[0])
            codes.append(code)
    if len(codes) != conversions:
        raise ValueError(f"{path}: {len(codes)} conversions, expected {conversions}")
    return numpy.array(held), numpy.array(codes, dtype=float)


def sndr(codes, signal_bin=SIGNAL_BIN):
    # Coherent record without a window: the signal is bins +-signal_bin, the rest but DC is
    # noise and distortion.
    count = len(codes)
    spectrum = numpy.abs(numpy.fft.fft(codes)) ** 2
    spectrum[0] = 0.0
    strongest = int(numpy.argmax(spectrum[1:count // 2 + 1])) + 1
    if strongest != signal_bin:
        raise ValueError(f"strongest bin is {strongest}, expected the signal in {signal_bin}")
    signal = spectrum[signal_bin] + spectrum[count - signal_bin]
    error = spectrum.sum() - signal
    if error <= 0:
        raise ValueError("no noise or distortion at all, so the SNDR is undefined")

    # Parseval: the time-domain error power is the bin power over count squared.
    sndr_db = 10 * math.log10(signal / error)
    return {
        "sndr_db": sndr_db,
        "enob": (sndr_db - 1.76) / 6.02,
        "rms_error_lsb": math.sqrt(error) / count,
        "signal_peak_lsb": 2 * math.sqrt(spectrum[signal_bin]) / count,
    }


def against_held(held, codes):
    # Codes at 0 or 255 may be clipped, so the line is fitted to the others only.
    inside = (codes > 0) & (codes < 2 ** BITS - 1)
    if inside.sum() < 3 or numpy.ptp(held[inside]) <= 0:
        raise ValueError("too few unclipped conversions to fit codes against the held value")
    slope, offset = numpy.polyfit(held[inside], codes[inside], 1)
    error = codes[inside] - (slope * held[inside] + offset)
    return {
        "held_gain_lsb_per_v": slope,
        "held_rms_lsb": math.sqrt(numpy.mean(error ** 2)),
        "held_worst_lsb": float(numpy.max(numpy.abs(error))),
    }


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    else:
        path = os.path.join(os.environ["SIGNOFF_DIR"], "sine_codes.txt")
    threshold = float(os.environ.get("SIGNOFF_VDD", 1.8)) / 2
    try:
        held, codes = read_table(path, threshold)
        figures = sndr(codes)
        figures.update(against_held(held, codes))
    except (OSError, ValueError) as problem:
        print(f"sndr: {problem}", file=sys.stderr)
        return 1

    print(f"sndr_db = {figures['sndr_db']:.2f}")
    print(f"enob = {figures['enob']:.2f}")
    print(f"rms_error_lsb = {figures['rms_error_lsb']:.3f}")
    print(f"signal_peak_lsb = {figures['signal_peak_lsb']:.2f}")
    print(f"held_gain_lsb_per_v = {figures['held_gain_lsb_per_v']:.2f}")
    print(f"held_rms_lsb = {figures['held_rms_lsb']:.3f}")
    print(f"held_worst_lsb = {figures['held_worst_lsb']:.2f}")
    print(f"code_min = {int(codes.min())}")
    print(f"code_max = {int(codes.max())}")
    print(f"codes_at_ends = {int(numpy.sum((codes == 0) | (codes == 2 ** BITS - 1)))}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
