# ---------------------------------------------------------------------------
# benchpost.py : figures of the whole-circuit benches
# ---------------------------------------------------------------------------
"""Figures of the whole-circuit benches from what their decks wrote.

Run by signoff after each run, in the project root, with SIGNOFF_DIR set to
the run folder.  Prints "name = value" lines and exits non-zero on any
missing or unreadable input.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from tobkick import measure
from tobkick.measure import MeasureError

PERIOD = 1 / 24e6
WINDOW = 6 * PERIOD
GROWTH_DELAY = 15e-6
READY_QUIET = 68


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    return float(value)


def cpu_seconds(folder):
    log = folder / "run.log"
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"cannot read {log}: {error}") from error
    found = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", text)
    if not found:
        raise MeasureError(f"{log} holds no analysis time")
    return float(found[-1])


def waves(folder, name, *columns):
    """The named columns of one wrdata file of the run, in the order asked."""
    data = measure.read_wrdata(folder / name)
    return [measure.column(data, column) for column in columns]


# ---------------------------------------------------------------------------
# xo: chirp, release and growth
# ---------------------------------------------------------------------------
def xo(folder):
    time, drive, ring, current, ready = waves(
        folder, "xo.dat", "time", "v(xdut.drv_en)", "v(xdut.ring_en)", "l.xcrystal.l#branch", "v(ready)"
    )
    level = supply() / 2

    start = measure.first_crossing(time, ring, level, "rise")
    release = measure.first_crossing(time, drive, level, "fall", after=start)
    at_release = measure.amplitude(time, current, release, release + WINDOW)
    growth = measure.growth(time, current, release, GROWTH_DELAY, WINDOW)
    return {
        "im_chirp_ua": 1e6 * at_release,
        "growth": growth,
        "t_ci_us": 1e6 * (release - start),
        "ready_rises": measure.count_edges(time, ready, level, "rise"),
        "cpu_s": cpu_seconds(folder),
    }


# ---------------------------------------------------------------------------
# clock: duty and power over whole cycles of the gated clock
# ---------------------------------------------------------------------------
def gated_cycles(time, clk, ready_at, level):
    """First and last rises of CLK after READY, and the bad periods between
    them; a first pulse later than one and a half periods counts too."""
    first, last = measure.whole_cycle_window(time, clk, level, ready_at, time[-1])
    bad = measure.bad_cycles(time, clk, level, first, last, PERIOD)
    bad += int(first - ready_at > 1.5 * PERIOD)
    return first, last, bad


def clock(folder):
    time, clk, ready, supply_current = waves(
        folder, "clock.dat", "time", "v(clk)", "v(ready)", "i(vsupply)"
    )
    vdd = supply()
    level = vdd / 2

    ready_at = measure.first_crossing(time, ready, level, "rise")
    first, last, bad = gated_cycles(time, clk, ready_at, level)
    duty = measure.duty_cycle(time, clk, level, start=first)
    # ngspice gives the source current flowing into its positive node
    power = -vdd * measure.mean_over(time, supply_current, first, last)
    return {
        "duty_pct": duty,
        "bad_cycles": bad,
        "power_uw": 1e6 * power,
        "ready_us": 1e6 * ready_at,
        "cpu_s": cpu_seconds(folder),
    }


# ---------------------------------------------------------------------------
# ready: READY against the cycles of the slicer after release
# ---------------------------------------------------------------------------
def ready_edges(time, drive, clk_raw, ready, level):
    """Release, the slicer's rises after it, and READY's rises."""
    release = measure.first_crossing(time, drive, level, "fall")
    rises = measure.crossings(time, clk_raw, level, "rise")
    return release, rises[rises > release], measure.crossings(time, ready, level, "rise")


def off_level_pct(time, en, signals, level, vdd):
    """Highest of the signals while EN is low before enable, in percent of VDD."""
    enable = measure.first_crossing(time, en, level, "rise")
    before = time < enable
    if np.count_nonzero(before) < 8:
        raise MeasureError(f"fewer than 8 points before enable at {enable:g} s")
    return 100.0 * max(float(signal[before].max()) for signal in signals) / vdd


def ready(folder):
    time, case, en, clk, ready_pin, clk_raw, drive = waves(
        folder, "ready.dat", "time", "v(case)", "v(en)", "v(clk)", "v(ready)", "v(xdut.clk_raw)", "v(xdut.drv_en)"
    )
    vdd = supply()
    level = vdd / 2

    figures = {"off_level_pct": off_level_pct(time, en, (ready_pin, clk), level, vdd)}
    release, rises, ready_rises = ready_edges(time, drive, clk_raw, ready_pin, level)
    selected = round(float(case[0]))
    if selected == 1:
        if rises.size < READY_QUIET:
            raise MeasureError(f"only {rises.size} rises of CLK_RAW after release, {READY_QUIET} needed")
        figures["ready_early"] = int(np.count_nonzero(ready_rises <= rises[READY_QUIET - 1]))
    elif selected == 2:
        after = ready_rises[ready_rises > release]
        if after.size == 0:
            raise MeasureError("READY never rises after release")
        figures["ready_cycles"] = int(np.count_nonzero(rises <= after[0]))
        figures["bad_cycles"] = gated_cycles(time, clk, float(after[0]), level)[2]
    else:
        raise MeasureError(f"unknown ready case {case[0]!r}")
    figures["cpu_s"] = cpu_seconds(folder)
    return figures


# ---------------------------------------------------------------------------
# powerup: first code and count of done
# ---------------------------------------------------------------------------
def powerup(folder):
    bit_names = [f"v(xdut.code{bit})" for bit in range(6)]
    time, ring, done, watch, *bits = waves(
        folder, "powerup.dat", "time", "v(xdut.ring_en)", "v(xdut.done)", "v(watch)", *bit_names
    )
    vdd = supply()
    level = vdd / 2

    armed = measure.first_crossing(time, watch, 0.5, "rise")
    start = measure.first_crossing(time, ring, level, "rise", after=armed)
    sample = start + 1e-9
    code = sum((1 << bit) for bit in range(6) if float(measure.sample(time, bits[bit], sample)) > level)
    return {
        "first_code": code,
        "done_count": measure.count_edges(time, done, level, "rise", after=armed),
        "cpu_s": cpu_seconds(folder),
    }


# ---------------------------------------------------------------------------
# handover: BOOST edges, VBP and READY
# ---------------------------------------------------------------------------
EDGE_BEFORE = 20e-9    # VBP reference, before each BOOST edge
EDGE_AFTER = 4e-6      # window of the VBP excursion, after each edge: the boost
                       # releases its stage 3 0.9 to 1.4 us after a rise, which then
                       # takes up to about 2 us more to conduct, and stops its stages
                       # 1 and 2 1.4 to 1.8 us after a fall


def excursion(time, signal, edge):
    """Largest departure of the one-period mean of signal from its mean over
    the period that ends EDGE_BEFORE ahead of edge, over EDGE_AFTER from the
    edge. The mean leaves out the ripple at the crystal frequency, which the
    pins couple into a bias node at any amplitude."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    first = edge - EDGE_BEFORE - PERIOD
    if first < time[0] or edge + EDGE_AFTER + PERIOD > time[-1]:
        raise MeasureError(
            f"the run does not hold a period and {EDGE_BEFORE * 1e9:.0f} ns before, and {EDGE_AFTER * 1e6:.0f} us "
            f"and a period after, the edge at {edge:g} s"
        )
    reference = measure.mean_over(time, signal, first, first + PERIOD)
    starts = edge + np.arange(0.0, EDGE_AFTER, PERIOD / 8)
    return max(abs(measure.mean_over(time, signal, start, start + PERIOD) - reference) for start in starts)


def handover(folder):
    time, done, boost, vbp, bias_ok, clk, qual = waves(
        folder, "handover.dat", "time", "v(done)", "v(boost)", "v(vbp)", "v(bias_ok)", "v(clk_raw)", "v(qual)"
    )
    level = supply() / 2

    release = measure.first_crossing(time, done, level, "rise")
    rise = measure.first_crossing(time, boost, level, "rise", after=release)
    fall = measure.first_crossing(time, boost, level, "fall", after=rise)
    clock = measure.crossings(time, clk, level, "rise")
    clock = clock[clock > release]
    sampled = clock[np.interp(clock, time, qual) > level]
    if sampled.size == 0:
        raise MeasureError("no rise of CLK_RAW after the release finds QUAL high")
    return {
        "boost_delay_cycles": int(np.count_nonzero(clock <= rise)),
        "handover_cycles": int(np.count_nonzero((clock > sampled[0]) & (clock <= fall))),
        "boost_rises": measure.count_edges(time, boost, level, "rise"),
        "vbp_step_mv": 1e3 * max(excursion(time, vbp, rise), excursion(time, vbp, fall)),
        "bias_ok_falls": measure.count_edges(time, bias_ok, level, "fall"),
        "cpu_s": cpu_seconds(folder),
    }


# ---------------------------------------------------------------------------
# handover_clock: CLK cycles from READY after the hand-over
# ---------------------------------------------------------------------------
CLOCK_CYCLES = 30


def handover_clock(folder):
    time, clk, ready_pin, boost, boost_on = waves(
        folder, "handover_clock.dat", "time", "v(clk)", "v(ready)", "v(xdut.boost)", "v(xdut.boost_on)"
    )
    level = supply() / 2

    rise = measure.first_crossing(time, boost, level, "rise")
    fall = measure.first_crossing(time, boost, level, "fall", after=rise)
    boost_off = measure.first_crossing(time, boost_on, level, "fall", after=fall)
    ready_at = measure.first_crossing(time, ready_pin, level, "rise")
    periods, duties = measure.cycle_duties(time, clk, level, ready_at, CLOCK_CYCLES)
    first = measure.first_crossing(time, clk, level, "rise", after=ready_at)
    ratio = periods / PERIOD
    bad = int(np.count_nonzero((ratio < 0.5) | (ratio > 1.5))) + int(first - ready_at > 1.5 * PERIOD)
    return {
        "duty_low_pct": float(duties.min()),
        "duty_high_pct": float(duties.max()),
        "bad_cycles": bad,
        "boost_off_us": 1e6 * (boost_off - fall),
        "ready_lag_us": 1e6 * (ready_at - boost_off),
        "cpu_s": cpu_seconds(folder),
    }


BENCHES = {"xo": xo, "clock": clock, "ready": ready, "powerup": powerup, "handover": handover,
           "handover_clock": handover_clock}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m tobkick.benchpost {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](run_folder())
    except MeasureError as error:
        print(f"benchpost {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
