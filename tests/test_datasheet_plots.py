#!/usr/bin/env python3
# Known answers for the readers of the datasheet plots; nothing is drawn, so matplotlib is not needed.

import math
import os
import subprocess
import sys
import tempfile

# One thread a run: the BLAS under numpy otherwise spins a thread on every core.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
import numpy

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
cases = os.path.join(root, "tests", "cases")
sys.dont_write_bytecode = True   # keeps tools/ free of __pycache__
sys.path.insert(0, os.path.join(root, "tools"))
import datasheet_plots as plots

RAMP_CODES = [1, 22, 43, 48, 69, 90, 111, 116, 137, 158, 163, 184, 204, 215, 226, 253]

from harness import check, finish
from harness import fails as fails_with


def fails(action):
    return fails_with(action, (OSError, ValueError))


def case(name):
    return os.path.join(cases, name)


def written(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


SWEEP = """| input_mhz | amplitude_v | sndr_db | enob | sfdr_db | code_min | code_max |
| --- | --- | --- | --- | --- | --- | --- |
| 1.99609 | 0.55 | 46.20 | 7.38 | 60.10 | 10 | 244 |
| 0.0507812 | 0.55 | 49.09 | 7.86 | 65.71 | 10 | 244 |
| 0.792969 | 0.55 | 48.00 | 7.68 | 64.00 | 10 | 244 |
| 1.99609 | 0.3 | 43.84 | 6.99 | 59.18 | 63 | 191 |
| 1.99609 | 0.55 | 46.20 | 7.38 | 60.10 | 10 | 244 |

parameters: ideal
"""

# RAMP
inputs, codes = plots.read_ramp(case("ramp_ideal.txt"), 1.8)
check("ramp codes at the bin centres", list(codes) == RAMP_CODES)
check("ramp inputs in volts", abs(inputs[0] + 0.591549) < 1e-9 and abs(inputs[-1] - 0.591549) < 1e-9)
slope, offset = numpy.polyfit(inputs, codes, 1)
check("ideal ramp on 213 LSB/V through code 127", abs(slope - 213) < 0.01 and abs(offset - 127) < 0.01)
_, swapped = plots.read_ramp(case("ramp_swapped_bits.txt"), 1.8)
check("b0 and b2 crossed read as 4 for code 1", swapped[0] == 4 and swapped[1] == 19)
check("1.8 V bits are undecided against a 3 V supply's threshold", fails(lambda: plots.read_ramp(case("ramp_ideal.txt"), 3.0)))
check("missing ramp file fails", fails(lambda: plots.read_ramp(case("no_such_file.txt"), 1.8)))
check("garbled ramp file fails", fails(lambda: plots.read_ramp(case("garbled_table.txt"), 1.8)))
check("short ramp fails", fails(lambda: plots.read_ramp(case("ramp_ideal.txt"), 1.8, conversions=17)))
with tempfile.TemporaryDirectory() as folder:
    with open(case("ramp_ideal.txt")) as handle:
        text = handle.read()
    undecided = written(folder, "undecided.txt", text.replace("-0.591549 0 0 0 0 0 0 0 1.8", "-0.591549 0 0 0 0 0 0 0 0.9"))
    check("undecided bit fails", undecided != text and fails(lambda: plots.read_ramp(undecided, 1.8)))
    word = written(folder, "word.txt", text.replace("-0.591549", "minus"))
    check("word in a ramp fails", fails(lambda: plots.read_ramp(word, 1.8)))

# DNL
short = plots.dnl(plots.read_weights(case("dac_weights_short_msb.txt")))
check("255 transitions", len(short) == 255)
check("bit 7 one unit short repeats code 127", abs(short[127] + 1.0) < 1e-9)
check("other steps of the short MSB", abs(short[0] - (2 / (508 / 255) - 1)) < 1e-9)
falling = plots.dnl(plots.read_weights(case("dac_weights_short_msb_falling.txt")))
check("falling output gives the same DNL", numpy.allclose(falling, short))
long_bit = plots.dnl(plots.read_weights(case("dac_weights_long_bit4.txt")))
mean_step = 510.4 / 255
check("bit 4 long: step into code 16", abs(long_bit[15] - (2.4 / mean_step - 1)) < 1e-9)
check("bit 4 long: step into code 32", abs(long_bit[31] - (1.6 / mean_step - 1)) < 1e-9)
for order in ([case("dac_weights_short_msb.txt"), case("dac_weights_long_bit4.txt")],
              [case("dac_weights_long_bit4.txt"), case("dac_weights_short_msb.txt")]):
    path, _, worst, code = plots.worst_dnl(order)
    check(f"worst file in the order {[os.path.basename(name) for name in order]}",
          path.endswith("dac_weights_short_msb.txt") and abs(worst - 1.0) < 1e-9 and code == 128)
path, _, worst, code = plots.worst_dnl([case("dac_weights_long_bit4.txt")])
check("one file is drawn as given", abs(worst - (1 - 1.6 / mean_step)) < 1e-9 and code == 32)
check("missing bit fails", fails(lambda: plots.read_weights(case("dac_weights_missing_bit.txt"))))
check("full code sweep is not a weight file", fails(lambda: plots.read_weights(case("dac_one_wide_step.txt"))))
check("garbled weights fail", fails(lambda: plots.read_weights(case("garbled_table.txt"))))
check("missing weight file fails", fails(lambda: plots.worst_dnl([case("dac_weights_short_msb.txt"), case("no_such_file.txt")])))
check("no weight file fails", fails(lambda: plots.worst_dnl([])))
with tempfile.TemporaryDirectory() as folder:
    flat = written(folder, "flat.txt", "".join(f"{code} 1.0\n" for code in [0, 1, 2, 4, 8, 16, 32, 64, 128]))
    check("a DAC that does not move fails", fails(lambda: plots.dnl(plots.read_weights(flat))))
    twice = written(folder, "twice.txt", "0 0\n" + "".join(f"{code} {2.0 * code}\n" for code in [1, 1, 2, 4, 8, 16, 32, 64, 128]))
    check("repeated code fails", fails(lambda: plots.read_weights(twice)))

# SPECTRUM
count = 1024
sample = numpy.arange(count)
sine = numpy.round(127.5 + 64 * numpy.sin(2 * math.pi * 511 * sample / count + 0.3)).astype(int)
levels = plots.one_sided_dbfs(sine)
check("512 one-sided bins", len(levels) == 512)
check("half-scale sine at -6.02 dBFS in bin 511", abs(levels[510] + 20 * math.log10(2)) < 0.05)
check("signal is the strongest bin", int(numpy.argmax(levels)) == 510)
check("quantisation floor far below the signal", numpy.median(levels) < -70)
# A cosine at Nyquist has the mean square of its peak, twice a sine's.
tone = 32 * numpy.cos(2 * math.pi * 512 * sample / count)
check("Nyquist bin counted once", abs(plots.one_sided_dbfs(tone)[511] - 10 * math.log10(2 * (32 / 128) ** 2)) < 1e-6)
with tempfile.TemporaryDirectory() as folder:
    record = written(folder, "model_sine.txt", "# input, code\n" + "".join(f"0.1 {code}\n" for code in sine))
    _, read = plots.spectrum.read_record(record, count)
    check("record read back", list(read) == list(sine))
    garbled = written(folder, "garbled.txt", "0.1 12\n0.2 twelve\n")
    check("garbled record fails", fails(lambda: plots.spectrum.read_record(garbled, 2)))
    check("short record fails", fails(lambda: plots.spectrum.read_record(record, count + 1)))
check("missing record fails", fails(lambda: plots.spectrum.read_record(case("no_such_file.txt"), count)))

# SWEEP TABLE
with tempfile.TemporaryDirectory() as folder:
    table = written(folder, "table.md", SWEEP)
    frequencies, sndr, parameters = plots.read_sweep(table, 0.55)
    check("sweep frequencies sorted, repeated point once", list(frequencies) == [0.0507812, 0.792969, 1.99609])
    check("sweep SNDR follows its frequency", list(sndr) == [49.09, 48.00, 46.20])
    check("sweep parameters line", parameters == "ideal")
    frequencies, sndr, _ = plots.read_sweep(written(folder, "two.md", SWEEP.replace("| 0.3 |", "| 0.55 |").replace("| 43.84 |", "| 46.20 |")), 0.55)
    check("equal repeated point accepted", len(frequencies) == 3)
    check("amplitude with one point fails", fails(lambda: plots.read_sweep(table, 0.3)))
    check("amplitude with no point fails", fails(lambda: plots.read_sweep(table, 0.6)))
    failed_run = written(folder, "failed.md", SWEEP.replace("| 0.792969 | 0.55 | 48.00 | 7.68 | 64.00 | 10 | 244 |",
                                                          "| 0.7930 | 0.55 | failed |  |  |  | model sine failed |"))
    check("failed model run fails", failed_run and fails(lambda: plots.read_sweep(failed_run, 0.55)))
    disagree = written(folder, "disagree.md", SWEEP.replace("| 1.99609 | 0.55 | 46.20 | 7.38 | 60.10 | 10 | 244 |\n\n",
                                                            "| 1.99609 | 0.55 | 47.20 | 7.38 | 60.10 | 10 | 244 |\n\n"))
    check("two figures at one frequency fail", fails(lambda: plots.read_sweep(disagree, 0.55)))
    short_row = written(folder, "short_row.md", SWEEP.replace("| 0.0507812 | 0.55 | 49.09 | 7.86 |", "| 0.0507812 | 0.55 |"))
    check("row with missing cells fails", fails(lambda: plots.read_sweep(short_row, 0.55)))
    no_column = written(folder, "no_column.md", SWEEP.replace("sndr_db", "snr_db"))
    check("table without sndr_db fails", fails(lambda: plots.read_sweep(no_column, 0.55)))
    word = written(folder, "word.md", SWEEP.replace("| 49.09 |", "| 49.O9 |"))
    check("garbled figure fails", fails(lambda: plots.read_sweep(word, 0.55)))
    check("text without a table fails", fails(lambda: plots.read_sweep(case("garbled_table.txt"), 0.55)))
check("missing table fails", fails(lambda: plots.read_sweep(case("no_such_file.md"), 0.55)))

# COMMAND LINE
# A missing input must fail with a message before anything is drawn.
run = subprocess.run([sys.executable, os.path.join(root, "tools", "datasheet_plots.py"), "ramp",
                      case("no_such_file.txt"), "--out", os.devnull], capture_output=True, text=True)
check("command fails on a missing input", run.returncode == 1 and "no_such_file" in run.stderr)
run = subprocess.run([sys.executable, os.path.join(root, "tools", "datasheet_plots.py"), "dnl",
                      case("garbled_table.txt"), "--out", os.devnull], capture_output=True, text=True)
check("command fails on a garbled input", run.returncode == 1 and "garbled_table" in run.stderr)

finish()
