#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# results_table.py : README results table from a sign-off report
# ---------------------------------------------------------------------------
"""Print the Markdown results table of a signoff report.json.

usage: python3 tools/results_table.py build/signoff/tobkick/report.json
"""

import json
import sys

STATUS = {"pass": "met", "fail": "missed", "error": "no value"}


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    with open(argv[1]) as handle:
        report = json.load(handle)
    items = report["checks"]["spec"]["items"]
    print("| Row | Result | Worst figure and where |")
    print("|---|---|---|")
    for item in items:
        text = item["text"].split(" [open:")[0].replace("|", "/")
        print(f"| {item['name']} | {STATUS.get(item['status'], item['status'])} | {text} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
