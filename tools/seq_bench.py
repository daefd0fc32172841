#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# seq_bench.py : self-checking and reset benches of the logic
# ---------------------------------------------------------------------------
"""Command bench seq: prints failures, unknown_outputs and cpu_s.

The self-checking bench runs in Verilator from random register values, once
for each seed, and the reset test runs in Icarus. Everything is built in
SIGNOFF_DIR. A missing tool or a failed build or run exits with 1.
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
    return read_count(text, "unknown_outputs")


def main():
    status = 0
    try:
        folder = run_folder()
    except BenchError as error:
        print(f"seq: {error}", file=sys.stderr)
        return 1

    for name, bench in (("failures", self_checking), ("unknown_outputs", reset_test)):
        try:
            print(f"{name} = {bench(folder)}")
        except BenchError as error:
            print(f"seq: {error}", file=sys.stderr)
            status = 1

    print(f"cpu_s = {cpu_seconds():.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
