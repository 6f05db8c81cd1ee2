"""Prints the README's results table (schematic and extracted figures side by side, a row each),
or the datasheet's, which names the run of each figure."""
import argparse
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]


def read_rows(configs):
    """Rows in file order, each with its name, limits, unit and whether it is a stretch row."""
    rows = []
    for path in configs:
        with open(path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                rows.append(spec)
    return rows


def read_values(path, commands=None):
    """(row, corner) -> list of values; sample suffixes are dropped from the corner. With commands
    True only the rows of command benches (netlist "configured") are kept, with False only the others."""
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: no row, where and value columns")
        if commands is not None and "netlist" not in reader.fieldnames:
            raise ValueError(f"{path}: no netlist column")
        for record in reader:
            if commands is not None and (record["netlist"] == "configured") != commands:
                continue
            where = record["where"].split(" sample ")[0]
            if where not in CORNERS:
                raise ValueError(f"{path}: unknown corner {record['where']!r}")
            if record["value"] == "":
                continue
            values.setdefault((record["row"], where), []).append(float(record["value"]))
    return values


def worst(spec, numbers):
    """The value with the least margin to the row's limits (over mismatch samples)."""
    def margin(value):
        margins = []
        if "max" in spec:
            margins.append(spec["max"] - value)
        if "min" in spec:
            margins.append(value - spec["min"])
        if not margins:
            raise ValueError(f"row {spec['name']} has no limit")
        return min(margins)
    return min(numbers, key=margin)


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    if "max" in spec:
        return f"at most {spec['max']:g}"
    return f"at least {spec['min']:g}"


def cell(spec, schematic, extracted, corner):
    key = (spec["name"], corner)
    parts = [f"{worst(spec, table[key]):.4g}" if key in table else "" for table in (schematic, extracted)]
    return "" if parts == ["", ""] else " / ".join(part or "-" for part in parts)


def table(rows, schematic, extracted):
    lines = ["| row | limit | unit | " + " | ".join(CORNERS) + " |",
             "|---|---|---|" + "---|" * len(CORNERS)]
    for spec in rows:
        cells = [cell(spec, schematic, extracted, corner) for corner in CORNERS]
        if not any(cells):
            continue
        name = spec["name"] + (" (stretch)" if spec.get("stretch") else "")
        lines.append(f"| {name} | {limit_text(spec)} | {spec.get('unit', '')} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


# DATASHEET
HEADER = "| row | limit | unit | " + " | ".join(CORNERS) + " |"


def read_printed(path, part):
    """(row, corner) -> [value] from figure part (1 or 2) of the cells of tables this tool printed."""
    values = {}
    inside = False
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if text == HEADER:
                inside = True
                continue
            if not text.startswith("|"):
                inside = False
                continue
            if not inside or set(text) <= set("|-"):
                continue
            cells = [cell.strip() for cell in text.strip("|").split("|")]
            if len(cells) != 3 + len(CORNERS):
                raise ValueError(f"{path}:{number}: {len(cells)} cells, expected {3 + len(CORNERS)}")
            name = cells[0].removesuffix(" (stretch)")
            for corner, content in zip(CORNERS, cells[3:]):
                if content == "":
                    continue
                figures = content.split(" / ")
                if len(figures) != 2:
                    raise ValueError(f"{path}:{number}: cell {content!r} is not two figures")
                figure = figures[part - 1]
                if figure == "-":
                    continue
                try:
                    values[(name, corner)] = [float(figure)]
                except ValueError:
                    raise ValueError(f"{path}:{number}: not a number: {figure!r}") from None
    if not values:
        raise ValueError(f"{path}: no figure in a table headed {HEADER!r}")
    return values


def datasheet(rows, sources):
    """Every row, with the figure of each source that has one at a corner (worst over samples) and
    the sources named; sources is a list of (label, values) in the order they are shown, and
    sources of one label are one run."""
    merged = {}
    for label, values in sources:
        run = merged.setdefault(label, {})
        for key, numbers in values.items():
            run.setdefault(key, []).extend(numbers)
    sources = list(merged.items())
    lines = [HEADER.removesuffix(" |") + " | from |", "|---|---|---|" + "---|" * (len(CORNERS) + 1)]
    for spec in rows:
        used = [label for label, values in sources if any((spec["name"], corner) in values for corner in CORNERS)]
        cells = []
        for corner in CORNERS:
            key = (spec["name"], corner)
            figures = [f"{worst(spec, values[key]):.4g}" if key in values else "-"
                       for label, values in sources if label in used]
            cells.append("" if set(figures) <= {"-"} else " / ".join(figures))
        name = spec["name"] + (" (stretch)" if spec.get("stretch") else "")
        origin = " / ".join(used) if used else "not yet run"
        lines.append(f"| {name} | {limit_text(spec)} | {spec.get('unit', '')} | " + " | ".join(cells) + f" | {origin} |")
    return "\n".join(lines)


def labelled(text):
    label, separator, path = text.partition("=")
    if not separator or not label or not path:
        raise argparse.ArgumentTypeError(f"expected LABEL=FILE, not {text!r}")
    return label, path


def datasheet_main(argv):
    parser = argparse.ArgumentParser(prog="results_table.py datasheet")
    parser.add_argument("--values", type=labelled, action="append", default=[],
                        help="LABEL=values.csv: its netlist rows")
    parser.add_argument("--commands", type=labelled, action="append", default=[],
                        help="LABEL=values.csv: its command bench rows")
    parser.add_argument("--printed", type=labelled, action="append", default=[],
                        help="LABEL=TABLE.md:PART: figure PART (1 or 2) of a table this tool printed")
    parser.add_argument("configs", nargs="+")
    arguments = parser.parse_args(argv)

    sources = []
    for label, path in arguments.printed:
        path, _, part = path.rpartition(":")
        if part not in ("1", "2") or not path:
            parser.error(f"--printed needs TABLE.md:1 or TABLE.md:2, not {path}:{part}")
        sources.append((label, read_printed(path, int(part))))
    sources += [(label, read_values(path, commands=False)) for label, path in arguments.values]
    sources += [(label, read_values(path, commands=True)) for label, path in arguments.commands]
    print(datasheet(read_rows(arguments.configs), sources))


if __name__ == "__main__":
    try:
        if len(sys.argv) > 1 and sys.argv[1] == "datasheet":
            datasheet_main(sys.argv[2:])
        elif len(sys.argv) < 4:
            raise SystemExit("usage: results_table.py SCHEMATIC.csv EXTRACTED.csv CONFIG.toml [CONFIG.toml ...]\n"
                             "       results_table.py datasheet [--printed|--values|--commands LABEL=FILE] ... CONFIG.toml ...")
        else:
            print(table(read_rows(sys.argv[3:]), read_values(sys.argv[1]), read_values(sys.argv[2])))
    except (OSError, ValueError) as problem:
        raise SystemExit(f"results_table: {problem}")
