"""Prints the README's results table: schematic and extracted figures side by side, a row each."""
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


def read_values(path):
    """(row, corner) -> list of values; sample suffixes are dropped from the corner."""
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: no row, where and value columns")
        for record in reader:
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


if __name__ == "__main__":
    if len(sys.argv) < 4:
        raise SystemExit("usage: results_table.py SCHEMATIC.csv EXTRACTED.csv CONFIG.toml [CONFIG.toml ...]")
    print(table(read_rows(sys.argv[3:]), read_values(sys.argv[1]), read_values(sys.argv[2])))
