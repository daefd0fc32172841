#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# crossings_table.py : table of the crossed-corner runs
# ---------------------------------------------------------------------------
"""Print the reStructuredText table of the crossed-corner runs.

usage: python3 crossings/crossings_table.py [build/crossings]
"""

import csv
import re
import sys
from pathlib import Path

ROWS = {
    "rn":     ["rn"],
    "chirp":  ["chirp_high", "chirp_low", "chirp_floor", "chirp_lag"],
    "driver": ["drive_ron"],
    "bias":   ["bias_start", "bias_loop"],
    "slicer": ["duty"],
    "pull":   ["pull"],
}
CORNERS = ["ff_1v62_85", "ff_1v98_m40", "ss_1v98_85", "ss_passives_low",
           "ff_passives_high"]
VERDICT = re.compile(r"^row (\S+), (\w+)[^:]*: (.*)$")


def verdicts(log, corner):
    found = {}
    for line in log.read_text().splitlines():
        match = VERDICT.match(line)
        if match:
            row, status, text = match.groups()
            found[row] = (status, text.replace(f" at {corner}", "").replace("; ", ", "))
    return found


def cpu_times(folder):
    times = {}
    with open(folder / "cpu.csv") as handle:
        for bench, corner, status, seconds in csv.reader(handle):
            times[(bench, corner)] = (int(status), seconds)
    return times


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else "build/crossings")
    times = cpu_times(folder)
    total = 0.0

    # header
    print(".. list-table::")
    print("   :header-rows: 1")
    print("   :widths: 16 8 52 10 8")
    print()
    for title in ["Crossing", "Bench", "Figures and limits", "Result", "CPU (s)"]:
        lead = "   * - " if title == "Crossing" else "     - "
        print(lead + title)

    # one row for each run
    for corner in CORNERS:
        for bench, rows in ROWS.items():
            log = folder / f"{bench}.{corner}.log"
            status, seconds = times.get((bench, corner), (None, ""))
            found = verdicts(log, corner) if log.exists() else {}

            # a row the run did not judge counts as missed
            for row in rows:
                if found and row not in found:
                    found[row] = ("no value", "no value")

            if found:
                figures = "; ".join(f"{row} {text}" for row, (_, text) in found.items())
                missed = [row for row, (state, _) in found.items() if state != "met"]
                result = "missed " + ", ".join(missed) if missed else "met"
            elif status is None:
                figures = "not run"
                result = "not run"
            else:
                figures = f"no figure (signoff sim exit status {status})"
                result = "no value"
            if seconds:
                total += float(seconds)
            print(f"   * - {corner}")
            print(f"     - {bench}")
            print(f"     - {figures}")
            print(f"     - {result}")
            print(f"     - {seconds}")

    print()
    print(f"Total CPU time: {total:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
