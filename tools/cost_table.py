#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cost_table.py : simulation cost of each bench in a sign-off run
# ---------------------------------------------------------------------------
"""Print the cost table of the benches of one sign-off run.

usage: python3 tools/cost_table.py build/signoff/tobkick

Each run folder under spec/BENCH/ holds the ngspice log of one run. The
time read is ngspice's total analysis time, which is wall-clock time and
so counts any wait for a core when more runs than cores are under way.
Accepted and rejected time points and Newton iterations are read where the
deck prints them (rusage all) and shown as a dash where it does not.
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


def analysis_seconds(log):
    found = ANALYSIS.findall(log.read_text(errors="replace"))
    if not found:
        raise ValueError(f"{log} holds no analysis time")
    return float(found[-1])


def counts(log):
    """Last accepted, rejected and iteration counts of a log, or None."""
    text = log.read_text(errors="replace")
    found = {}
    for name, pattern in COUNTS.items():
        values = pattern.findall(text)
        found[name] = int(values[-1]) if values else None
    return found


def bench_costs(folder):
    costs = {}
    for log in sorted(folder.glob("spec/*/*/run.log")):
        bench = log.parent.parent.name
        costs.setdefault(bench, []).append(analysis_seconds(log))
    if not costs:
        raise ValueError(f"no run logs under {folder}/spec")
    return costs


def bench_counts(folder):
    """Mean accepted, rejected and iteration counts a run, by bench."""
    totals = {}
    for log in sorted(folder.glob("spec/*/*/run.log")):
        bench = log.parent.parent.name
        totals.setdefault(bench, []).append(counts(log))
    means = {}
    for bench, runs in totals.items():
        means[bench] = {}
        for name in COUNTS:
            values = [run[name] for run in runs if run[name] is not None]
            means[bench][name] = sum(values) / len(values) if len(values) == len(runs) else None
    return means


def table(costs, means=None):
    border = "=========  ====  ==============  ===========  ========  ========  ============"
    lines = [
        border,
        "Bench      Runs  Mean a run (s)  Total (min)  Accepted  Rejected    Iterations",
        border,
    ]
    total = 0.0
    for bench, seconds in sorted(costs.items(), key=lambda item: -sum(item[1])):
        total += sum(seconds)
        mean = (means or {}).get(bench, {})
        shown = [f"{mean[name]:.0f}" if mean.get(name) is not None else "-" for name in COUNTS]
        lines.append(
            f"{bench:<9}  {len(seconds):>4}  {sum(seconds) / len(seconds):>14.1f}  {sum(seconds) / 60:>11.1f}"
            f"  {shown[0]:>8}  {shown[1]:>8}  {shown[2]:>12}"
        )
    lines.append(f"{'all':<9}  {sum(len(s) for s in costs.values()):>4}  {'':>14}  {total / 60:>11.1f}")
    lines.append(border)
    return lines


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        costs = bench_costs(Path(argv[1]))
        means = bench_counts(Path(argv[1]))
    except (OSError, ValueError) as error:
        print(f"cost_table: {error}", file=sys.stderr)
        return 1
    print("\n".join(table(costs, means)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
