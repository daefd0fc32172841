# ---------------------------------------------------------------------------
# measure.py : waveform measurements and input checks of the benches
# ---------------------------------------------------------------------------
"""Measurements on ngspice waveforms.

Every function raises MeasureError instead of returning a number when the
waveform does not hold what the measurement needs, or when an input is not
a number of the kind it must be.
"""

import math
import numbers

import numpy as np


class MeasureError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Checks of inputs
# ---------------------------------------------------------------------------
def check_number(value, name):
    """value as a finite float, or MeasureError."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise MeasureError(f"{name} must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"{name} must be finite, not {value!r}")
    return value


def check_positive(value, name):
    value = check_number(value, name)
    if value <= 0:
        raise MeasureError(f"{name} must be above 0, not {value:g}")
    return value


def check_cycles(n, most):
    """Cycles of CHIRP a code: an integer from 1 to most."""
    if isinstance(n, bool) or not isinstance(n, numbers.Integral):
        raise MeasureError(f"N must be an integer, not {n!r}")
    if not 1 <= n <= most:
        raise MeasureError(f"N must be 1 to {most}, not {n}")
    return int(n)


def check_periods(periods, codes):
    """The CHIRP periods of all codes, indexed by code, in seconds, as an array."""
    try:
        periods = np.asarray(periods, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"periods are not numbers ({error})") from error
    if periods.shape != (codes,):
        raise MeasureError(f"need {codes} periods, one a code, not an array of shape {periods.shape}")
    if not np.all(np.isfinite(periods)):
        raise MeasureError("periods hold nan or inf")
    if np.any(periods <= 0):
        code = int(np.argmax(periods <= 0))
        raise MeasureError(f"period of code {code} is {periods[code]:g} s, not above 0")
    return periods


# ---------------------------------------------------------------------------
# Reading ngspice data
# ---------------------------------------------------------------------------
def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise MeasureError(f"{path} holds no data")
    width = len(header)
    try:
        data = np.array([[float(value) for value in row] for row in rows])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed value ({error})") from error
    if data.ndim != 2 or data.shape[1] != width:
        raise MeasureError(f"{path}: rows do not match the {width} named columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: data holds nan or inf")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time is not monotonic")
    return {name: data[:, index] for index, name in enumerate(header)}


def column(data, name):
    for key, values in data.items():
        if key.lower() == name.lower():
            return values
    raise MeasureError(f"no column {name!r} in {sorted(data)}")


# ---------------------------------------------------------------------------
# Edges
# ---------------------------------------------------------------------------
def crossings(time, signal, level, edge="rise"):
    """Interpolated times where signal crosses level, rising or falling."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal must be equal arrays of two or more points")
    above = signal > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_crossing(time, signal, level, edge, after=None):
    times = crossings(time, signal, level, edge)
    if after is not None:
        times = times[times > after]
    if times.size == 0:
        raise MeasureError(f"no {edge} through {level:g}" + (f" after {after:g} s" if after is not None else ""))
    return float(times[0])


def count_edges(time, signal, level, edge="rise", after=None):
    times = crossings(time, signal, level, edge)
    if after is not None:
        times = times[times > after]
    return int(times.size)


# ---------------------------------------------------------------------------
# Amplitude and growth
# ---------------------------------------------------------------------------
def amplitude(time, signal, start, stop):
    """Half the peak-to-peak value of signal between start and stop."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if not stop > start:
        raise MeasureError(f"empty window {start:g} to {stop:g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 8:
        raise MeasureError(f"fewer than 8 points between {start:g} and {stop:g} s")
    window = signal[inside]
    return 0.5 * float(window.max() - window.min())


def growth(time, current, release, delay, window):
    """Motional current amplitude delay after release over that at release."""
    at_release = amplitude(time, current, release, release + window)
    later = amplitude(time, current, release + delay - window, release + delay)
    if at_release <= 0:
        raise MeasureError("no motional current at release")
    return later / at_release


# ---------------------------------------------------------------------------
# Clock figures
# ---------------------------------------------------------------------------
def duty_cycle(time, signal, level, start=None):
    """High time over period, in percent, over whole cycles from rising edges."""
    rises = crossings(time, signal, level, "rise")
    falls = crossings(time, signal, level, "fall")
    if start is not None:
        rises = rises[rises >= start]
        falls = falls[falls >= start]
    if rises.size < 3:
        raise MeasureError(f"fewer than two whole cycles (found {rises.size} rising edges)")
    first, last = rises[0], rises[-1]
    inside = falls[(falls > first) & (falls < last)]
    if inside.size != rises.size - 1:
        raise MeasureError(f"{rises.size - 1} cycles but {inside.size} falling edges inside them")
    high = np.sum(inside - rises[:-1])
    return 100.0 * float(high / (last - first))


def cycle_duties(time, signal, level, start, cycles):
    """Periods, s, and duty cycles, in percent, of the first cycles whole
    cycles from the first rising edge at or after start, each from one rise
    to the next with the one fall between them."""
    if cycles < 1:
        raise MeasureError(f"cycles must be at least 1, not {cycles!r}")
    rises = crossings(time, signal, level, "rise")
    falls = crossings(time, signal, level, "fall")
    rises = rises[rises >= start]
    if rises.size < cycles + 1:
        raise MeasureError(f"{cycles} whole cycles asked after {start:g} s, but only {max(rises.size - 1, 0)} found")
    rises = rises[:cycles + 1]
    periods = np.diff(rises)
    duties = np.empty(cycles)
    for index in range(cycles):
        inside = falls[(falls > rises[index]) & (falls < rises[index + 1])]
        if inside.size != 1:
            raise MeasureError(f"cycle from {rises[index]:g} s holds {inside.size} falling edges")
        duties[index] = 100.0 * (inside[0] - rises[index]) / periods[index]
    return periods, duties


def frequency(time, signal, level, start=None):
    """Mean frequency over whole cycles between rising edges."""
    rises = crossings(time, signal, level, "rise")
    if start is not None:
        rises = rises[rises >= start]
    if rises.size < 3:
        raise MeasureError(f"fewer than two whole cycles (found {rises.size} rising edges)")
    return (rises.size - 1) / float(rises[-1] - rises[0])


def whole_cycle_window(time, signal, level, start, stop):
    """First and last rising edges between start and stop."""
    rises = crossings(time, signal, level, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 3:
        raise MeasureError(f"fewer than two whole cycles between {start:g} and {stop:g} s")
    return float(rises[0]), float(rises[-1])


def bad_cycles(time, signal, level, start, stop, period):
    """Periods between rising edges in the window that lie outside half to
    one and a half of the nominal period, so a lost pulse or a runt late in
    its cycle counts once."""
    if not period > 0:
        raise MeasureError(f"nominal period must be positive, not {period!r}")
    rises = crossings(time, signal, level, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 3:
        raise MeasureError(f"fewer than two whole cycles between {start:g} and {stop:g} s")
    ratio = np.diff(rises) / period
    return int(np.count_nonzero((ratio < 0.5) | (ratio > 1.5)))


def mean_over(time, signal, start, stop):
    """Time average of signal between start and stop, by trapezoids."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if not stop > start or start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is empty or outside the run")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = np.interp(grid, time, signal)
    return float(np.trapezoid(values, grid) / (stop - start))


def ppm(frequency_hz, reference_hz):
    if not (math.isfinite(frequency_hz) and math.isfinite(reference_hz)) or reference_hz <= 0:
        raise MeasureError(f"cannot compare {frequency_hz!r} with {reference_hz!r}")
    return 1e6 * (frequency_hz - reference_hz) / reference_hz


def sample(time, signal, at):
    """Value of signal at one time, by linear interpolation inside the run."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(at, time, signal))
