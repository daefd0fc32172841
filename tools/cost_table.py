#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cost_table.py : simulation cost of each bench in a sign-off run
# ---------------------------------------------------------------------------
"""Print the cost table of the benches of one sign-off run.

usage: python3 tools/cost_table.py build/signoff/tobkick

Each run folder under spec/BENCH/ holds the ngspice log of one run
(run.log), or of each block run of a command bench (model_*.log); the
planted faults' reruns under faults/NAME/run/spec/ are shown as benches
named "fault NAME". The time read is ngspice's total analysis time, which
is wall-clock time and so counts any wait for a core when more runs than
cores are under way. A run's time is the sum over its logs. Accepted and
rejected time points and Newton iterations are read where the deck prints
them (rusage all) and shown as a dash where it does not. Benches whose
logs print no analysis time at all are named below the table.
"""

import re
import sys
from pathlib import Path

ANALYSIS = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")
COUNTS = {
    "accepted": re.compile(r"Accepted timepoints = (\d+)"),
    "rejected": re.compile(r"Rejected timepoints = (\d+)"),
    "iterations": re.compile(r"Transient iterations = (\d+)"),
}


MARK = "Total analysis time"
LOGS = ("run.log", "model_*.log")


def analysis_seconds(log):
    """The last analysis time of a log, None where the log prints none."""
    text = log.read_text(errors="replace")
    found = ANALYSIS.findall(text)
    if not found:
        if MARK in text:
            raise ValueError(f"{log} holds an analysis time that cannot be read")
        return None
    try:
        return float(found[-1])
    except ValueError:
        raise ValueError(f"{log} holds an analysis time that cannot be read") from None


def runs(folder):
    """(bench, logs of one run) for every run folder of a sign-off run."""
    found = []
    places = [(folder / "spec", "")] + [
        (fault / "run" / "spec", f"fault {fault.name}") for fault in sorted(folder.glob("faults/*"))
    ]
    for spec, label in places:
        for run in sorted(spec.glob("*/*")):
            logs = sorted(log for pattern in LOGS for log in run.glob(pattern))
            if logs:
                found.append((label or run.parent.name, logs))
    return found


def counts(log):
    """Last accepted, rejected and iteration counts of a log, or None."""
    text = log.read_text(errors="replace")
    found = {}
    for name, pattern in COUNTS.items():
        values = pattern.findall(text)
        found[name] = int(values[-1]) if values else None
    return found


def bench_costs(folder):
    """Seconds of each run by bench, and the benches that print no time."""
    costs, quiet = {}, set()
    every = runs(folder)
    if not every:
        raise ValueError(f"no run logs under {folder}/spec")
    for bench, logs in every:
        seconds = [value for value in map(analysis_seconds, logs) if value is not None]
        if seconds:
            costs.setdefault(bench, []).append(sum(seconds))
        else:
            quiet.add(bench)
    mixed = quiet & set(costs)
    if mixed:
        raise ValueError(f"some runs of {', '.join(sorted(mixed))} print an analysis time and others none")
    return costs, sorted(quiet)


def bench_counts(folder):
    """Mean accepted, rejected and iteration counts a run, by bench."""
    totals = {}
    for bench, logs in runs(folder):
        run = {name: None for name in COUNTS}
        for found in map(counts, logs):
            for name, value in found.items():
                if value is not None:
                    run[name] = (run[name] or 0) + value
        totals.setdefault(bench, []).append(run)
    means = {}
    for bench, bench_runs in totals.items():
        means[bench] = {}
        for name in COUNTS:
            values = [run[name] for run in bench_runs if run[name] is not None]
            means[bench][name] = sum(values) / len(values) if len(values) == len(bench_runs) else None
    return means


def table(costs, means=None, quiet=()):
    width = max([9] + [len(bench) for bench in costs])
    border = "=" * width + "  ====  ==============  ===========  ========  ========  ============"
    lines = [
        border,
        f"{'Bench':<{width}}  Runs  Mean a run (s)  Total (min)  Accepted  Rejected    Iterations",
        border,
    ]
    total = 0.0
    for bench, seconds in sorted(costs.items(), key=lambda item: -sum(item[1])):
        total += sum(seconds)
        mean = (means or {}).get(bench, {})
        shown = [f"{mean[name]:.0f}" if mean.get(name) is not None else "-" for name in COUNTS]
        lines.append(
            f"{bench:<{width}}  {len(seconds):>4}  {sum(seconds) / len(seconds):>14.1f}  {sum(seconds) / 60:>11.1f}"
            f"  {shown[0]:>8}  {shown[1]:>8}  {shown[2]:>12}"
        )
    lines.append(f"{'all':<{width}}  {sum(len(s) for s in costs.values()):>4}  {'':>14}  {total / 60:>11.1f}")
    lines.append(border)
    if quiet:
        lines.append(f"Benches that print no analysis time: {', '.join(quiet)}")
    return lines


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        costs, quiet = bench_costs(Path(argv[1]))
        means = bench_counts(Path(argv[1]))
    except (OSError, ValueError) as error:
        print(f"cost_table: {error}", file=sys.stderr)
        return 1
    print("\n".join(table(costs, means, quiet)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
