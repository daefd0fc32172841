#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# seq_bench.py : self-checking and reset benches of the logic
# ---------------------------------------------------------------------------
"""Command bench seq: prints failures, unknown_outputs and cpu_s.

The self-checking bench runs in Verilator from random register values, once
for each seed, and the reset test runs in Icarus. A BOOST that the reset
test finds high in reset counts as a failure. Everything is built in
SIGNOFF_DIR. A missing tool or a failed build or run exits with 1, and a
figure that depends on it is not printed.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tobkick.logicbench import BenchError, cpu_seconds, read_count, require, run, run_folder  # noqa: E402

RTL = [ROOT / "rtl" / "tobkick_ctrl.sv", ROOT / "rtl" / "tobkick_qual.sv"]
SEQ_BENCH = ROOT / "rtl" / "tb" / "seq_tb.sv"
RESET_BENCH = ROOT / "rtl" / "tb" / "reset_tb.sv"

SEEDS = range(1, 9)
CASES = 40


# ---------------------------------------------------------------------------
# Verilator: reference model
# ---------------------------------------------------------------------------
def self_checking(folder):
    require("verilator", "make", "c++")
    build = folder / "verilator"
    run(["verilator", "--binary", "--timing", "--no-sched-zero-delay", "-j", "1",
         "-Wall", "-Wno-DECLFILENAME", "--x-initial", "unique", "--x-assign", "unique",
         "--top-module", "seq_tb", "--Mdir", str(build), "-o", "seq_tb",
         str(SEQ_BENCH), *map(str, RTL)],
        folder / "verilator_build.log")

    failures = 0
    for seed in SEEDS:
        text = run([str(build / "seq_tb"), "+verilator+rand+reset+2", f"+verilator+seed+{seed}",
                    f"+seed={seed}", f"+cases={CASES}"],
                   folder / f"seq_seed{seed}.log")
        count = read_count(text, "failures")
        summary = [line for line in text.splitlines() if line.startswith("seq_tb: seed")]
        print(summary[0] if summary else f"seq_tb: seed {seed}: no summary")
        failures += count
    return failures


# ---------------------------------------------------------------------------
# Icarus: reset test
# ---------------------------------------------------------------------------
def reset_test(folder):
    require("iverilog", "vvp")
    image = folder / "reset_tb.vvp"
    run(["iverilog", "-g2012", "-Wall", "-s", "reset_tb", "-o", str(image),
         str(RESET_BENCH), *map(str, RTL)],
        folder / "icarus_build.log")
    text = run(["vvp", "-n", str(image)], folder / "reset.log")
    return read_count(text, "unknown_outputs"), read_count(text, "boost_in_reset")


def main():
    status = 0
    try:
        folder = run_folder()
    except BenchError as error:
        print(f"seq: {error}", file=sys.stderr)
        return 1

    failures = None
    boost_in_reset = None
    try:
        failures = self_checking(folder)
    except BenchError as error:
        print(f"seq: {error}", file=sys.stderr)
        status = 1
    try:
        unknown_outputs, boost_in_reset = reset_test(folder)
        print(f"unknown_outputs = {unknown_outputs}")
        print(f"reset_tb: BOOST high in reset {boost_in_reset} times")
    except BenchError as error:
        print(f"seq: {error}", file=sys.stderr)
        status = 1

    if failures is not None and boost_in_reset is not None:
        print(f"failures = {failures + boost_in_reset}")

    print(f"cpu_s = {cpu_seconds():.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
