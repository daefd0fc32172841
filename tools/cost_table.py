#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cost_table.py : simulation cost of each bench in a sign-off run
# ---------------------------------------------------------------------------
"""Print the cost table of the benches of one sign-off run.

usage: python3 tools/cost_table.py build/signoff/tobkick

Each run folder under spec/BENCH/ holds the ngspice log of one run. The
figure read is ngspice's total analysis time, which is wall-clock time and
so counts any wait for a core when more runs than cores are under way.
"""

import re
import sys
from pathlib import Path

ANALYSIS = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")


def analysis_seconds(log):
    found = ANALYSIS.findall(log.read_text(errors="replace"))
    if not found:
        raise ValueError(f"{log} holds no analysis time")
    return float(found[-1])


def bench_costs(folder):
    costs = {}
    for log in sorted(folder.glob("spec/*/*/run.log")):
        bench = log.parent.parent.name
        costs.setdefault(bench, []).append(analysis_seconds(log))
    if not costs:
        raise ValueError(f"no run logs under {folder}/spec")
    return costs


def table(costs):
    lines = [
        "=========  ====  =================  ==============",
        "Bench      Runs  Mean a run (s)     Total (min)",
        "=========  ====  =================  ==============",
    ]
    total = 0.0
    for bench, seconds in sorted(costs.items(), key=lambda item: -sum(item[1])):
        total += sum(seconds)
        lines.append(f"{bench:<9}  {len(seconds):>4}  {sum(seconds) / len(seconds):>17.1f}  {sum(seconds) / 60:>14.1f}")
    lines.append(f"{'all':<9}  {sum(len(s) for s in costs.values()):>4}  {'':>17}  {total / 60:>14.1f}")
    lines.append(lines[0])
    return lines


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        costs = bench_costs(Path(argv[1]))
    except (OSError, ValueError) as error:
        print(f"cost_table: {error}", file=sys.stderr)
        return 1
    print("\n".join(table(costs)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
