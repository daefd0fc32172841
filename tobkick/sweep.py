# ---------------------------------------------------------------------------
# sweep.py : start-up against N at the three corners
# ---------------------------------------------------------------------------
"""Runs the model bench at each corner and tabulates the start-up for
N = 1 to 16 in doc/startup_sweep.rst, with a plot in doc/startup_sweep.png.

A corner whose bench fails, or an N whose start-up cannot be found, stays in
the table with the reason, and the command then exits with 1. A corner is
judged by the record that its model bench wrote, not by the exit status of
signoff sim, which is also non-zero when one of the bench's rows is missed.
"""

import argparse
import datetime
import shutil
import subprocess
import sys
import textwrap
from pathlib import Path

from tobkick import chirp, model
from tobkick.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/tobkick.toml"
CORNERS = ("tt", "ss_1v62_m40", "ff_1v98_85")
RECORDS = ROOT / "build" / "model"
TABLE = ROOT / "doc" / "startup_sweep.rst"
PLOT = ROOT / "doc" / "startup_sweep.png"
LIMIT_MS = 3.0
DUAL_MS = 0.9


# ---------------------------------------------------------------------------
# Bench runs
# ---------------------------------------------------------------------------
def run_corner(corner, config=CONFIG, bench="model"):
    """Run the model bench at one corner and keep its record and log."""
    out = RECORDS / f"run_{corner}"
    result = subprocess.run(
        ["signoff", "sim", config, bench, "--corner", corner, "--out", str(out)],
        cwd=ROOT, capture_output=True, text=True, check=False,
    )
    folder = out / "spec" / bench / corner
    log = RECORDS / f"{corner}.log"
    command_log = folder / "command.log"
    log.write_text(result.stdout + result.stderr + (command_log.read_text() if command_log.exists() else ""))
    record = folder / model.DATA_FILE
    kept = RECORDS / f"{corner}.json"
    if record.exists():
        shutil.copyfile(record, kept)
    elif kept.exists():
        kept.unlink()
    return result.returncode, log


def bench_failure(log):
    """The model's last message in a bench log, or the log's last line."""
    lines = [line.strip() for line in Path(log).read_text().splitlines() if line.strip()]
    for line in reversed(lines):
        if line.startswith("model:") and "CPU-seconds" not in line:
            return line[len("model:"):].strip()
    return lines[-1] if lines else "no output"


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------
def corner_cases(corner):
    """One row for every N at a corner: corner, N, t_CI, im, one-stage 90%
    time, one-stage start-up, dual-mode start-up, motional current at the
    hand-over in percent of the final amplitude, and the reason for any
    start-up that is missing."""
    record_path = RECORDS / f"{corner}.json"
    log = RECORDS / f"{corner}.log"
    if not record_path.exists():
        reason = bench_failure(log) if log.exists() else "the bench was not run"
        return [(corner, n, None, None, None, None, None, None, reason) for n in model.NS]
    record = model.read_record(record_path)
    rows = []
    for n in model.NS:
        index = n - 1
        t_ci = model.field(record, "t_ci_s")[index]
        im = model.field(record, "im_a")[index]
        amplitude_90 = model.field(record, "startup_90_s")[index]
        one = dual = handover = None
        reasons = []
        try:
            one = model.case_startup(record, n)[0].time
        except MeasureError as error:
            reasons.append(f"one-stage: {error}")
        try:
            result = model.case_dual_startup(record, n)
            dual = result.time
            handover = 100 * result.at_handover / result.final
        except MeasureError as error:
            reasons.append(f"dual-mode: {error}")
        reason = "; ".join(reasons) or None
        if reason and record.get("dual") is None and log.exists():
            reason = bench_failure(log)
        rows.append((corner, n, t_ci, im, amplitude_90, one, dual, handover, reason))
    return rows


def verdict(startup_s, limit_ms):
    if startup_s is None:
        return "not found"
    return "met" if startup_s * 1e3 <= limit_ms else "missed"


# ---------------------------------------------------------------------------
# Table and plot
# ---------------------------------------------------------------------------
def number(value, scale, digits):
    return "--" if value is None else f"{value * scale:.{digits}f}"


def write_table(rows, stamp, note=""):
    headers = ["Corner", "N", "t_CI (us)", "im (uA)", "One-stage (ms)", "Result", "Dual-mode (ms)",
               "Hand-over (%)", "Result"]
    body = [
        [corner, str(n), number(t_ci, 1e6, 2), number(im, 1e6, 2), number(one, 1e3, 3), verdict(one, LIMIT_MS),
         number(dual, 1e3, 3), number(handover, 1, 1), verdict(dual, DUAL_MS)]
        for corner, n, t_ci, im, _, one, dual, handover, _ in rows
    ]
    reasons = sorted({(corner, reason) for corner, *_, reason in rows if reason})
    lines = [
        "..",
        "   " + "-" * 73,
        "   startup_sweep.rst : start-up against N at three corners (generated)",
        "   " + "-" * 73,
        "",
        "Start-up sweep",
        "==============",
        "",
        *textwrap.wrap(
            "This page is generated by ``tobkick/sweep.py``, which ``make startup-sweep`` runs, and must "
            f"not be edited by hand. It was written on {stamp['date']} from commit {stamp['commit']}, with one "
            f"run of the ``{stamp['bench']}`` bench of ``{stamp['config']}`` at each corner through "
            "``signoff sim``. Each start-up is the model's, from EN to the later of READY and 90% of the "
            "final amplitude, for the one-stage start (BOOST_EN low, judged against 3 ms) and the dual-mode "
            "start (BOOST_EN high, judged against 0.9 ms). The periods of every code come from the bench's "
            "transistor run with N = 2, so every other N is the model's alone. " + note,
            76,
            break_on_hyphens=False,
        ),
        "",
        "1. Start-up against N",
        "---------------------",
        "",
        "The table below gives t_CI, the motional current at release, both start-ups and the",
        "motional current at the hand-over for every N at each corner.",
        "",
        *chirp.simple_table(headers, body),
        "",
    ]
    if reasons:
        lines += [
            "2. Cases not found",
            "------------------",
            "",
            "The cases below have no start-up, for the reason given.",
            "",
        ]
        for corner, reason in reasons:
            lines.append(f"* {corner}: {reason}")
        lines.append("")
    TABLE.write_text("\n".join(lines))


def write_plot(rows):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axis = pyplot.subplots(figsize=(7.5, 3.6), dpi=100)
    for corner in CORNERS:
        points = [(n, one, dual) for c, n, _, _, _, one, dual, _, _ in rows if c == corner]
        one_found = [(n, one * 1e3) for n, one, _ in points if one is not None]
        dual_found = [(n, dual * 1e3) for n, _, dual in points if dual is not None]
        if one_found:
            axis.plot(*zip(*one_found), marker="x", linestyle="--", label=f"{corner}, one-stage")
        if dual_found:
            axis.plot(*zip(*dual_found), marker="o", label=f"{corner}, dual-mode")
    axis.axhline(LIMIT_MS, color="red", linewidth=1, label="one-stage limit 3 ms")
    axis.axhline(DUAL_MS, color="grey", linewidth=1, linestyle=":", label="dual-mode limit 0.9 ms")
    axis.set_xlabel("N, cycles a code")
    axis.set_ylabel("start-up from EN (ms)")
    axis.set_xticks(list(model.NS))
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=6, loc="center left", bbox_to_anchor=(1.0, 0.5))
    figure.tight_layout()
    figure.savefig(PLOT)
    pyplot.close(figure)


def stamp(config, bench):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=False)
    return {
        "date": datetime.date.today().isoformat(),
        "commit": commit.stdout.strip() or "unknown",
        "config": config,
        "bench": bench,
    }


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def main(argv=None):
    command = argparse.ArgumentParser(prog="python3 -m tobkick.sweep", description="Start-up against N at three corners.")
    command.add_argument("--no-run", action="store_true", help="tabulate the records already in build/model")
    command.add_argument("--config", default=CONFIG, help=f"configuration to run ({CONFIG})")
    command.add_argument("--bench", default="model", help="its model bench (model)")
    command.add_argument("--note", default="", help="a sentence on the runs, for the page")
    arguments = command.parse_args(argv)
    RECORDS.mkdir(parents=True, exist_ok=True)
    if not arguments.no_run:
        for corner in CORNERS:
            # signoff sim exits non-zero when a row of the bench is missed as
            # well as when the bench fails, so a corner is judged by its record
            status, log = run_corner(corner, arguments.config, arguments.bench)
            print(f"{corner}: signoff sim exited with {status} ({log})")
    rows = [row for corner in CORNERS for row in corner_cases(corner)]
    write_table(rows, stamp(arguments.config, arguments.bench), arguments.note)
    write_plot(rows)
    print(f"wrote {TABLE.relative_to(ROOT)} and {PLOT.relative_to(ROOT)}")
    missing = [row for row in rows if row[5] is None or row[6] is None]
    if missing:
        print(f"{len(missing)} of {len(rows)} cases have no start-up")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
