#!/usr/bin/env python3
# Usage: python3 tools/spectrum.py sine FILE SIGNAL_BIN CONVERSIONS | histogram FILE CONVERSIONS

import math
import os
import sys

# One thread a run: the BLAS under numpy otherwise spins a thread on every core.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
import numpy

sys.dont_write_bytecode = True
import sndr

BITS = 8
TOP = 2 ** BITS - 1
LEAST_HITS = 8


def read_record(path, conversions):
    inputs = []
    codes = []
    with open(path) as record:
        for number, line in enumerate(record, 1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: {len(fields)} fields, expected 2")
            try:
                level = float(fields[0])
                code = int(fields[1])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number") from None
            if not math.isfinite(level):
                raise ValueError(f"{path}:{number}: not a finite input")
            if not 0 <= code <= TOP:
                raise ValueError(f"{path}:{number}: code {code} outside 0 to {TOP}")
            inputs.append(level)
            codes.append(code)
    if len(codes) != conversions:
        raise ValueError(f"{path}: {len(codes)} conversions, expected {conversions}")
    return numpy.array(inputs), numpy.array(codes)


def spectrum(codes, signal_bin):
    count = len(codes)
    if not 0 < signal_bin < count / 2:
        raise ValueError(f"signal bin {signal_bin} is not below Nyquist of {count} conversions")
    figures = sndr.sndr(numpy.asarray(codes, dtype=float), signal_bin)

    # One-sided powers: each bin below Nyquist with its mirror, the Nyquist bin alone.
    power = numpy.abs(numpy.fft.fft(numpy.asarray(codes, dtype=float))) ** 2
    half = count // 2
    sided = power[:half + 1].copy()
    sided[1:(count + 1) // 2] += power[count - 1:count - (count + 1) // 2:-1]
    sided[0] = 0.0
    signal = sided[signal_bin]
    sided[signal_bin] = 0.0
    spur_bin = int(numpy.argmax(sided))
    if sided[spur_bin] <= 0:
        raise ValueError("no spur at all, so the SFDR is undefined")
    figures["sfdr_db"] = 10 * math.log10(signal / sided[spur_bin])
    figures["spur_bin"] = spur_bin
    return figures


def linearity(codes):
    # Codes 0 and TOP take the ramp's overrange, so their widths are unknown. DNL is read on the
    # inner codes and INL at the transitions 1 to TOP, through the end points.
    hits = numpy.bincount(numpy.asarray(codes), minlength=TOP + 1)
    if hits[0] == 0 or hits[TOP] == 0:
        raise ValueError("the ramp does not reach both end codes")
    inner = hits[1:TOP].astype(float)
    mean = inner.mean()
    if mean < LEAST_HITS:
        raise ValueError(f"{mean:.1f} hits a code, at least {LEAST_HITS} needed")
    dnl = inner / mean - 1
    inl = numpy.concatenate(([0.0], numpy.cumsum(dnl)))
    worst_dnl = int(numpy.argmax(numpy.abs(dnl)))
    worst_inl = int(numpy.argmax(numpy.abs(inl)))
    return {
        "dnl_max_lsb": float(abs(dnl[worst_dnl])),
        "dnl_worst_code": worst_dnl + 1,
        "inl_max_lsb": float(abs(inl[worst_inl])),
        "inl_worst_transition": worst_inl + 1,
        "missing_codes": int(numpy.sum(hits[1:TOP] == 0)),
        "hits_per_code": mean,
    }


def count_argument(text):
    value = int(text)
    if value < 1:
        raise ValueError(f"conversions must be positive, not {value}")
    return value


def main(argv):
    try:
        if len(argv) == 5 and argv[1] == "sine":
            _, codes = read_record(argv[2], count_argument(argv[4]))
            figures = spectrum(codes, int(argv[3]))
            print(f"sndr_db = {figures['sndr_db']:.2f}")
            print(f"enob = {figures['enob']:.2f}")
            print(f"sfdr_db = {figures['sfdr_db']:.2f}")
            print(f"spur_bin = {figures['spur_bin']}")
            print(f"signal_peak_lsb = {figures['signal_peak_lsb']:.2f}")
            print(f"code_min = {int(codes.min())}")
            print(f"code_max = {int(codes.max())}")
            print(f"codes_at_ends = {int(numpy.sum((codes == 0) | (codes == TOP)))}")
        elif len(argv) == 4 and argv[1] == "histogram":
            _, codes = read_record(argv[2], count_argument(argv[3]))
            figures = linearity(codes)
            print(f"dnl_max_lsb = {figures['dnl_max_lsb']:.3f}")
            print(f"dnl_worst_code = {figures['dnl_worst_code']}")
            print(f"inl_max_lsb = {figures['inl_max_lsb']:.3f}")
            print(f"inl_worst_transition = {figures['inl_worst_transition']}")
            print(f"missing_codes = {figures['missing_codes']}")
            print(f"hits_per_code = {figures['hits_per_code']:.1f}")
        else:
            print("usage: spectrum.py sine FILE SIGNAL_BIN CONVERSIONS | histogram FILE CONVERSIONS",
                  file=sys.stderr)
            return 2
    except (OSError, ValueError) as problem:
        print(f"spectrum: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
