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

import numpy as np

from tobkick import chirp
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
        lines.append([name, rst_text(row.get("about", "")), limit_text(row), figure_text,
                      row.get("unit", ""), where, source, status])
    return lines


def rst_text(text):
    """Text for a table cell, with the characters that reStructuredText
    reads as markup (|R_N| would be a substitution) escaped."""
    for mark in ("\\", "|", "*", "`"):
        text = text.replace(mark, "\\" + mark)
    return text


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
# Typical curves from the model bench
# ---------------------------------------------------------------------------
def model_records(run_folder):
    """The model bench's record at each corner, in corner order."""
    records = {}
    for corner in CORNERS:
        path = Path(run_folder) / "spec" / "model" / corner / "model.json"
        record = read_json(path)
        for key in ("periods_s", "rn", "envelope", "n", "startup_s", "im_a", "lag", "r_on_ohm", "vdd", "dual"):
            if key not in record or record[key] is None:
                raise MeasureError(f"{path} has no {key}")
        for key in ("rn", "startup_s", "envelope_time_s", "envelope_amplitude_a"):
            if key not in record["dual"] or record["dual"][key] is None:
                raise MeasureError(f"{path} has no dual-mode {key}")
        if len(record["periods_s"]) != chirp.CODES:
            raise MeasureError(f"{path} holds {len(record['periods_s'])} periods, not {chirp.CODES}")
        records[corner] = record
    return records


ENVELOPE_KEYS = ("chirp_start_s", "chirp_time_s", "chirp_amplitude_a",
                 "growth_start_s", "growth_time_s", "growth_amplitude_a")


def envelope_trace(record):
    """Times from EN (s) and motional currents (A) through the chirp and
    through the growth, as the model bench wrote them."""
    envelope = record["envelope"]
    missing = [key for key in ENVELOPE_KEYS if key not in envelope]
    if missing:
        raise MeasureError(f"the model record's envelope has no {', '.join(missing)}")
    traces = []
    for part in ("chirp", "growth"):
        times = np.asarray(envelope[f"{part}_time_s"], dtype=float)
        currents = np.asarray(envelope[f"{part}_amplitude_a"], dtype=float)
        if times.size < 2 or times.shape != currents.shape:
            raise MeasureError(f"the model record's {part} envelope holds {times.size} times and {currents.size} currents")
        traces += [envelope[f"{part}_start_s"] + times, currents]
    return tuple(traces)


def plot_curves(records, out, run):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    out = Path(out)
    style = {"figsize": (5.0, 3.2), "dpi": 110}
    captions = []

    # chirp frequency against code
    figure, axes = pyplot.subplots(**style)
    for corner, record in records.items():
        frequency = 1e-6 / np.array(record["periods_s"])
        axes.plot(range(chirp.CODES), frequency, label=corner)
    axes.axhline(24, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("bank code")
    axes.set_ylabel("CHIRP frequency (MHz)")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "datasheet_chirp.png")
    pyplot.close(figure)
    captions.append(("datasheet_chirp.png", "Chirp frequency against bank code, read from the "
                     "whole-circuit run with N = 2 of the model bench (extracted core, ring schematic)."))

    # motional current through the chirp and the start-up
    figure, (early, late) = pyplot.subplots(1, 2, figsize=(6.4, 3.2), dpi=110, sharey=True)
    for corner, record in records.items():
        chirp_time, chirp_current, growth_time, growth_current = envelope_trace(record)
        shown = chirp_current > 0
        early.plot(1e6 * chirp_time[shown], 1e6 * chirp_current[shown], label=corner)
        color = early.lines[-1].get_color()
        late.plot(1e3 * growth_time, 1e6 * growth_current, color=color, linestyle="--")
        dual = record["dual"]
        late.plot(1e3 * np.asarray(dual["envelope_time_s"]), 1e6 * np.asarray(dual["envelope_amplitude_a"]),
                  color=color)
    early.set_yscale("log")
    early.set_xlabel("time from EN (us), chirp")
    late.set_xlabel("time from EN (ms), growth")
    early.set_ylabel("motional current (uA)")
    early.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "datasheet_envelope.png")
    pyplot.close(figure)
    captions.append(("datasheet_envelope.png", "Motional current at the end of every code of the chirp "
                     "(left) and through the growth from the end of the release (right), with the "
                     "default N = 6 (model). On the right the solid lines are the dual-mode start "
                     "(BOOST_EN high) and the dashed lines the one-stage start (BOOST_EN low)."))

    # negative resistance against amplitude
    figure, axes = pyplot.subplots(**style)
    for corner, record in records.items():
        axes.plot(1e6 * np.array(record["rn"]["amplitude_a"]), record["rn"]["rn_ohm"], marker="o",
                  markersize=3, label=f"{corner}, core")
        axes.plot(1e6 * np.array(record["dual"]["rn"]["amplitude_a"]), record["dual"]["rn"]["rn_ohm"],
                  marker="s", markersize=3, linestyle="--", color=axes.lines[-1].get_color(),
                  label=f"{corner}, boost mode")
    axes.axhline(chirp.R_M, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xscale("log")
    axes.set_xlabel("motional current amplitude (uA)")
    axes.set_ylabel("abs(R_N) (ohm)")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "datasheet_rn.png")
    pyplot.close(figure)
    captions.append(("datasheet_rn.png", "abs(R_N) of the extracted core with bias and pin loads, "
                     "alone and with the boost (schematic) in the boost mode, against the motional "
                     "current, from the model bench's short runs at a held amplitude. The grey line is R_m."))

    # start-up against N
    figure, axes = pyplot.subplots(**style)
    for corner, record in records.items():
        axes.plot(record["n"], 1e3 * np.array(record["dual"]["startup_s"]), marker="o", markersize=3,
                  label=f"{corner}, dual-mode")
        axes.plot(record["n"], 1e3 * np.array(record["startup_s"]), marker="x", markersize=3, linestyle="--",
                  color=axes.lines[-1].get_color(), label=f"{corner}, one-stage")
    axes.axhline(3, color="grey", linewidth=0.8, linestyle="--")
    axes.axhline(0.9, color="grey", linewidth=0.8, linestyle=":")
    axes.set_yscale("log")
    axes.set_xlabel("N = NSEL + 1")
    axes.set_ylabel("start-up (ms)")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "datasheet_startup_n.png")
    pyplot.close(figure)
    captions.append(("datasheet_startup_n.png", "Start-up from EN to the later of READY and 90% "
                     "amplitude against N for both starts (model). The grey lines are the 3 ms limit "
                     "of the one-stage start and the 0.9 ms limit of the dual-mode start."))

    text = banner(run)
    for number, (name, caption) in enumerate(captions, start=1):
        text += f"Figure 5.{number} below shows {caption[0].lower()}{caption[1:]}\n\n"
        text += f".. image:: {name}\n   :width: 70%\n\n"
    (out / "datasheet_curves.rst").write_text(text)


def write_nsel(records, out, run):
    ns = records[CORNERS[0]]["n"]
    headers = (["N"] + [f"{corner}, dual (ms)" for corner in records] + [f"{corner}, one (ms)" for corner in records]
               + [f"{corner} (uA)" for corner in records])
    rows = []
    for index, n in enumerate(ns):
        row = [str(n)]
        row += [f"{1e3 * record['dual']['startup_s'][index]:.3f}" for record in records.values()]
        row += [f"{1e3 * record['startup_s'][index]:.3f}" for record in records.values()]
        row += [f"{1e6 * record['im_a'][index]:.2f}" for record in records.values()]
        rows.append(row)
    text = banner(run)
    text += ("The table below gives the dual-mode and the one-stage start-up and the motional current "
             "at release against N at each corner (model).\n\n")
    (Path(out) / "datasheet_nsel.rst").write_text(text + rst_table(headers, rows) + "\n")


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
        records = model_records(Path(args.signoff) / "tobkick")
        plot_curves(records, args.out, args.run)
        write_nsel(records, args.out, args.run)
    except MeasureError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
