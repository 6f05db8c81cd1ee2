#!/usr/bin/env python3
# Usage: python3 tools/datasheet_plots.py ramp|dnl|spectrum|sweep INPUT... [--out PNG] [--title TEXT]

import argparse
import math
import os
import sys

# One thread a run: the BLAS under numpy otherwise spins a thread on every core.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
import numpy

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spectrum

BITS = 8
TOP = 2 ** BITS - 1
RAMP_CONVERSIONS = 16
IDEAL_GAIN_LSB_PER_V = 213.0   # 426 uA/V of differential residue over 2 uA a code
IDEAL_ZERO_CODE = 127          # a zero input is the centre of code 127
SAMPLE_RATE_MHZ = 4.0
FULL_SCALE_PEAK_LSB = 128.0
DNL_LIMIT_LSB = 0.7
SNDR_LIMIT_DB = 45.0
IMAGE = "doc/img"


# READERS
def data_lines(path):
    """(line number, fields) of every line that is neither blank nor a comment."""
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if fields and not fields[0].startswith("#"):
                yield number, fields


def numbers(path, number, fields):
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise ValueError(f"{path}:{number}: not a number") from None
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"{path}:{number}: not a finite number")
    return values


def read_ramp(path, vdd, conversions=RAMP_CONVERSIONS):
    """Inputs (V) and codes of the ramp bench's ramp_codes.txt: input, then bits MSB first (V)."""
    threshold = vdd / 2
    inputs = []
    codes = []
    for number, fields in data_lines(path):
        if len(fields) != 1 + BITS:
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {1 + BITS}")
        values = numbers(path, number, fields)

        # A bit near the threshold was read while it moved, so its code is unknown.
        code = 0
        for level in values[1:]:
            if abs(level - threshold) < threshold / 2:
                raise ValueError(f"{path}:{number}: bit level {level} is undecided")
            code = 2 * code + (level > threshold)
        inputs.append(values[0])
        codes.append(code)
    if len(codes) != conversions:
        raise ValueError(f"{path}: {len(codes)} conversions, expected {conversions}")
    return numpy.array(inputs), numpy.array(codes)


def read_weights(path):
    """DAC output at code 0 and at each bit alone, from a dac run's dac_weights.txt."""
    outputs = {}
    for number, fields in data_lines(path):
        if len(fields) != 2:
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected 2")
        code, current = numbers(path, number, fields)
        if code != int(code) or int(code) in outputs:
            raise ValueError(f"{path}:{number}: bad or repeated code {fields[0]}")
        outputs[int(code)] = current
    expected = {0} | {1 << bit for bit in range(BITS)}
    if set(outputs) != expected:
        raise ValueError(f"{path}: codes {sorted(outputs)}, expected 0 and each power of two to {1 << (BITS - 1)}")
    return outputs


def dnl(outputs):
    """Signed DNL at transitions 1 to TOP of the binary DAC that the bit outputs make."""
    zero = outputs[0]
    levels = numpy.full(TOP + 1, zero)
    for bit in range(BITS):
        levels += ((numpy.arange(TOP + 1) >> bit) & 1) * (outputs[1 << bit] - zero)
    step = (levels[-1] - levels[0]) / TOP
    if step == 0:
        raise ValueError("the DAC output does not move")
    return numpy.diff(levels) / step - 1


def worst_dnl(paths):
    """The file whose largest |DNL| is greatest, with its DNL, that value and its code."""
    chosen = None
    for path in paths:
        errors = dnl(read_weights(path))
        index = int(numpy.argmax(numpy.abs(errors)))
        if chosen is None or abs(errors[index]) > chosen[2]:
            chosen = (path, errors, float(abs(errors[index])), index + 1)
    if chosen is None:
        raise ValueError("no DAC weight file given")
    return chosen


def one_sided_dbfs(codes):
    """Bins 1 to N/2 of the codes' spectrum against a sine of full-scale peak."""
    count = len(codes)
    power = numpy.abs(numpy.fft.fft(numpy.asarray(codes, dtype=float))) ** 2
    bins = numpy.arange(1, count // 2 + 1)
    sided = power[bins] + numpy.where(2 * bins < count, power[count - bins], 0.0)
    full_scale = (FULL_SCALE_PEAK_LSB * count) ** 2 / 2
    return 10 * numpy.log10(numpy.maximum(sided / full_scale, 1e-15))


def read_sweep(path, amplitude):
    """Input frequencies (MHz) and SNDR (dB) at one amplitude from the table of make sweep,
    and the parameters line below it."""
    with open(path) as handle:
        lines = handle.read().splitlines()

    header = None
    rows = []
    parameters = ""
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if text.startswith("parameters:"):
            parameters = text.split(":", 1)[1].strip()
        if not text.startswith("|"):
            continue
        cells = [cell.strip() for cell in text.strip("|").split("|")]
        if header is None:
            header = cells
            continue
        if all(set(cell) <= set("-: ") and cell for cell in cells):
            continue
        if len(cells) != len(header):
            raise ValueError(f"{path}:{number}: {len(cells)} cells, expected {len(header)}")
        rows.append((number, dict(zip(header, cells))))

    if header is None or not {"input_mhz", "amplitude_v", "sndr_db"} <= set(header):
        raise ValueError(f"{path}: no table with input_mhz, amplitude_v and sndr_db columns")
    points = {}
    for number, row in rows:
        if "failed" in row.values():
            raise ValueError(f"{path}:{number}: a model run failed")
        frequency, level, sndr = numbers(path, number, [row["input_mhz"], row["amplitude_v"], row["sndr_db"]])
        if abs(level - amplitude) > 1e-9:
            continue
        if frequency in points and points[frequency] != sndr:
            raise ValueError(f"{path}:{number}: two SNDR figures at {frequency} MHz")
        points[frequency] = sndr
    if len(points) < 2:
        raise ValueError(f"{path}: {len(points)} input frequencies at {amplitude} V, at least 2 needed")
    frequencies = numpy.array(sorted(points))
    return frequencies, numpy.array([points[frequency] for frequency in frequencies]), parameters


# DRAWING
# matplotlib is imported here only, so the readers and their tests run without it.
def axes():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    pyplot.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7})
    figure, plot = pyplot.subplots(figsize=(4.8, 3.0), dpi=100)
    plot.grid(True, linewidth=0.4, alpha=0.5)
    return pyplot, figure, plot


def save(pyplot, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)
    print(f"{path}: {os.path.getsize(path) / 1024:.1f} kB")


def draw_ramp(arguments):
    inputs, codes = read_ramp(arguments.file, arguments.vdd)
    slope, offset = numpy.polyfit(inputs, codes, 1)
    error = numpy.max(numpy.abs(codes - (slope * inputs + offset)))
    pyplot, figure, plot = axes()
    span = numpy.array([-0.6, 0.6])
    plot.plot(span, IDEAL_ZERO_CODE + IDEAL_GAIN_LSB_PER_V * span, color="0.6", linewidth=1,
              label=f"ideal, {IDEAL_GAIN_LSB_PER_V:.0f} LSB/V")
    plot.plot(span, offset + slope * span, color="tab:blue", linewidth=0.8, linestyle="--",
              label=f"least-squares line, {slope:.1f} LSB/V")
    plot.plot(inputs, codes, "o", color="tab:red", markersize=3.5,
              label=f"codes, {error:.2f} LSB from the line at most")
    plot.set_xlabel("differential input (V)")
    plot.set_ylabel("code")
    plot.set_xlim(-0.62, 0.62)
    plot.set_ylim(-5, 260)
    plot.set_title(arguments.title or "16 ramp conversions at 4 MS/s")
    plot.legend(loc="upper left")
    save(pyplot, figure, arguments.out)


def draw_dnl(arguments):
    path, errors, worst, code = worst_dnl(arguments.files)
    print(f"{path}: dnl_lsb = {worst:.4f} at code {code}")
    pyplot, figure, plot = axes()
    transitions = numpy.arange(1, TOP + 1)
    plot.vlines(transitions, 0, errors, color="tab:blue", linewidth=0.8)
    for limit in (-DNL_LIMIT_LSB, DNL_LIMIT_LSB):
        plot.axhline(limit, color="tab:red", linewidth=0.8, linestyle="--")
    plot.annotate(f"{errors[code - 1]:+.3f} LSB at code {code}", (code, errors[code - 1]),
                  xytext=(8, 0), textcoords="offset points", va="center")
    plot.set_xlabel("code")
    plot.set_ylabel("DNL (LSB)")
    plot.set_xlim(0, TOP + 1)
    plot.set_ylim(-1.0, 1.0)
    plot.set_xticks(range(0, TOP + 2, 32))
    run = os.path.basename(os.path.dirname(os.path.abspath(path))).replace("_", " ")
    worst_of = f", worst of {len(arguments.files)}" if len(arguments.files) > 1 else ""
    plot.set_title(arguments.title or f"DAC DNL from the eight bit weights, {run}{worst_of}")
    save(pyplot, figure, arguments.out)


def draw_spectrum(arguments):
    _, codes = spectrum.read_record(arguments.file, arguments.samples)
    figures = spectrum.spectrum(codes, arguments.cycles)
    levels = one_sided_dbfs(codes)
    frequencies = numpy.arange(1, len(levels) + 1) * SAMPLE_RATE_MHZ / len(codes)
    pyplot, figure, plot = axes()
    plot.plot(frequencies, levels, color="tab:blue", linewidth=0.6)
    plot.text(0.02, 0.95, f"SNDR {figures['sndr_db']:.1f} dB, SFDR {figures['sfdr_db']:.1f} dB",
              transform=plot.transAxes, va="top")
    plot.set_xlabel("frequency (MHz)")
    plot.set_ylabel("power (dBFS)")
    plot.set_xlim(0, 1.02 * SAMPLE_RATE_MHZ / 2)
    plot.set_ylim(-120, 5)
    plot.set_title(arguments.title or f"Model spectrum, {len(codes)} conversions at 4 MS/s")
    save(pyplot, figure, arguments.out)


def draw_sweep(arguments):
    frequencies, sndr, parameters = read_sweep(arguments.file, arguments.amplitude)
    pyplot, figure, plot = axes()
    plot.plot(frequencies, sndr, "o-", color="tab:blue", markersize=3.5, linewidth=0.8,
              label=f"model, {arguments.amplitude:g} V peak")
    plot.axhline(SNDR_LIMIT_DB, color="tab:red", linewidth=0.8, linestyle="--", label="specification, 45 dB")
    plot.set_xlabel("input frequency (MHz)")
    plot.set_ylabel("SNDR (dB)")
    plot.set_xlim(0, SAMPLE_RATE_MHZ / 2)
    plot.set_ylim(40, 52)
    title = arguments.title or "Model SNDR against input frequency at 4 MS/s"
    plot.set_title(title + (f" ({parameters} parameters)" if parameters and not arguments.title else ""))
    plot.legend(loc="lower left")
    save(pyplot, figure, arguments.out)


def parser():
    top = argparse.ArgumentParser(prog="datasheet_plots.py")
    plots = top.add_subparsers(dest="plot", required=True)

    ramp = plots.add_parser("ramp", help="ramp codes against input, from a ramp_codes.txt")
    ramp.add_argument("file")
    ramp.add_argument("--vdd", type=float, default=1.8, help="supply of the run, for the bit threshold (V)")
    ramp.add_argument("--out", default=os.path.join(IMAGE, "ramp_codes.png"))
    ramp.set_defaults(draw=draw_ramp)

    weights = plots.add_parser("dnl", help="DNL from dac_weights.txt files; the worst one is drawn")
    weights.add_argument("files", nargs="+")
    weights.add_argument("--out", default=os.path.join(IMAGE, "dac_dnl.png"))
    weights.set_defaults(draw=draw_dnl)

    sine = plots.add_parser("spectrum", help="spectrum of a model_sine.txt from tools/model.tcl sine")
    sine.add_argument("file")
    sine.add_argument("--samples", type=int, default=1024)
    sine.add_argument("--cycles", type=int, default=511)
    sine.add_argument("--out", default=os.path.join(IMAGE, "model_spectrum.png"))
    sine.set_defaults(draw=draw_spectrum)

    sweep = plots.add_parser("sweep", help="SNDR against input frequency from make sweep's table.md")
    sweep.add_argument("file")
    sweep.add_argument("--amplitude", type=float, default=0.55, help="rows of this amplitude (V)")
    sweep.add_argument("--out", default=os.path.join(IMAGE, "model_sndr_frequency.png"))
    sweep.set_defaults(draw=draw_sweep)

    for plot in (ramp, weights, sine, sweep):
        plot.add_argument("--title", default="")
    return top


def main(argv):
    arguments = parser().parse_args(argv[1:])
    try:
        arguments.draw(arguments)
    except (OSError, ValueError) as problem:
        print(f"datasheet_plots: {problem}", file=sys.stderr)
        return 1
    except ImportError as problem:
        print(f"datasheet_plots: matplotlib is needed to draw: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
