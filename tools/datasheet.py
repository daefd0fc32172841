#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# datasheet.py : datasheet tables and curves from a sign-off run
# ---------------------------------------------------------------------------
"""Write the generated parts of doc/datasheet.rst from a signoff run.

usage: python3 tools/datasheet.py --signoff build/signoff --run TEXT [--out doc]

TEXT names the run (for example "CI run of commit abc1234, 22 December
2026"), and every generated file says it.  The command fails when the
report, a row's limits or a curve's data are missing or unreadable.
"""

import argparse
import csv
import json
import sys
import tomllib
from pathlib import Path

from tobkick.measure import MeasureError

CONFIG = Path("signoff/tobkick.toml")
CORE_CONFIG = Path("signoff/xo_core.toml")
CORNERS = ("tt", "ss_1v62_m40", "ff_1v98_85")
EXTRACTED_MARK = "extracted by the project"
COMMAND_SOURCES = {"model": "model", "seq": "RTL", "flow": "gate netlist"}
STATUS = {"pass": "met", "fail": "missed", "error": "no value"}


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------
def read_json(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error


def spec_rows(config_path):
    """Rows of a configuration and the files it includes, in order."""
    config = read_toml(config_path)
    rows = []
    included = config.get("include")
    if included:
        rows += spec_rows(Path(included))
    rows += config.get("spec", [])
    return rows


def report_items(report):
    try:
        items = report["checks"]["spec"]["items"]
    except (KeyError, TypeError) as error:
        raise MeasureError("report has no spec check") from error
    found = {}
    for item in items:
        if not isinstance(item, dict) or "name" not in item or "status" not in item:
            raise MeasureError(f"garbled spec item: {item!r}")
        found[item["name"]] = item
    return found


def worst_values(values_path):
    """Row name to (value, where) of its worst value, from values.csv."""
    try:
        with open(values_path, newline="") as handle:
            table = list(csv.DictReader(handle))
    except OSError as error:
        raise MeasureError(f"cannot read {values_path}: {error}") from error
    if not table or "row" not in table[0] or "value" not in table[0]:
        raise MeasureError(f"{values_path} has no row and value columns")
    values = {}
    for line in table:
        try:
            value = float(line["value"])
        except (TypeError, ValueError) as error:
            raise MeasureError(f"{values_path}: bad value {line.get('value')!r}") from error
        values.setdefault(line["row"], []).append((value, line.get("where", "")))
    return values


def worst(row, values):
    """The value of a row nearest its limit, or beyond it."""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        middle = (low + high) / 2
        return max(values, key=lambda pair: abs(pair[0] - middle))
    if low is not None:
        return min(values, key=lambda pair: pair[0])
    if high is not None:
        return max(values, key=lambda pair: pair[0])
    raise MeasureError(f"row {row.get('name')} has no limit")


def within(row, value):
    if row.get("min") is not None and value < row["min"]:
        return False
    if row.get("max") is not None and value > row["max"]:
        return False
    return True


def bench_source(spec_folder, bench):
    """Whether a bench simulated the drawn core, the schematics or neither."""
    if bench in COMMAND_SOURCES:
        return COMMAND_SOURCES[bench]
    folder = Path(spec_folder) / bench
    runs = sorted(folder.glob("*/cells.spice")) if folder.is_dir() else []
    if not runs:
        raise MeasureError(f"no run of bench {bench} under {spec_folder}")
    text = runs[0].read_text(errors="replace")
    if EXTRACTED_MARK in text:
        return "extracted core"
    return "schematic"


# ---------------------------------------------------------------------------
# Electrical characteristics
# ---------------------------------------------------------------------------
def limit_text(row):
    parts = []
    if row.get("min") is not None:
        parts.append(f"min {row['min']:g}")
    if row.get("max") is not None:
        parts.append(f"max {row['max']:g}")
    return ", ".join(parts)


def characteristics(config_path, run_folder):
    run_folder = Path(run_folder)
    # a configuration of kind analog simulates only the extracted layout
    drawn = read_toml(config_path).get("kind") == "analog"
    report = read_json(run_folder / "report.json")
    items = report_items(report)
    values = worst_values(run_folder / "spec" / "values.csv")
    lines = []
    for row in spec_rows(config_path):
        name = row["name"]
        bench = row["figure"].split(".")[0]
        item = items.get(name)
        if name in values:
            figure, where = worst(row, values[name])
            figure_text = f"{figure:.4g}"
            source = "extracted layout" if drawn else bench_source(run_folder / "spec", bench)
        else:
            figure, figure_text, where, source = None, "", "", ""
        if item is not None:
            status = STATUS.get(item["status"], item["status"])
        elif row.get("stretch"):
            # stretch rows gate nothing and stay out of the report's items
            status = "not measured" if figure is None else ("met" if within(row, figure) else "missed")
        else:
            raise MeasureError(f"row {name} is not in the report")
        if row.get("stretch"):
            status += " (stretch)"
        lines.append([name, row.get("about", ""), limit_text(row), figure_text,
                      row.get("unit", ""), where, source, status])
    return lines


def rst_table(headers, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(headers, *rows)]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(h.ljust(w) for h, w in zip(headers, widths)).rstrip(), rule]
    for row in rows:
        out.append("  ".join(str(c).ljust(w) for c, w in zip(row, widths)).rstrip())
    out.append(rule)
    return "\n".join(out)


def banner(run):
    return (f"..\n   Generated by tools/datasheet.py from the sign-off report of the\n"
            f"   {run}. Do not edit; run make datasheet.\n\n")


def write_characteristics(out, run, signoff_folder):
    headers = ["Row", "Parameter", "Limit", "Worst", "Unit", "Where", "Source", "Status"]
    text = banner(run)
    for config, folder in ((CONFIG, "tobkick"), (CORE_CONFIG, "xo_core")):
        rows = characteristics(config, Path(signoff_folder) / folder)
        text += f"Rows of ``{config.stem}``:\n\n" + rst_table(headers, rows) + "\n\n"
    (Path(out) / "datasheet_rows.rst").write_text(text)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--signoff", default="build/signoff")
    parser.add_argument("--run", required=True)
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    try:
        write_characteristics(args.out, args.run, args.signoff)
    except MeasureError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
