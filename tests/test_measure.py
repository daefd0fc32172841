# ---------------------------------------------------------------------------
# test_measure.py : known answers for the bench measurements
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from tobkick import measure
from tobkick.measure import MeasureError

CASES = Path(__file__).parent / "cases"
PERIOD = 1 / 24e6


def square(duty, cycles=40, points=400, delay=0.0):
    time = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    phase = ((time - delay) / PERIOD) % 1.0
    return time, np.where(phase < duty, 1.8, 0.0)


# ---------------------------------------------------------------------------
# Checks of inputs
# ---------------------------------------------------------------------------
def test_check_number_and_positive():
    assert measure.check_number(3, "x") == 3.0
    assert isinstance(measure.check_number(np.int64(3), "x"), float)
    assert measure.check_number(-2.5, "x") == -2.5
    assert measure.check_positive(2.5, "x") == 2.5
    for value in (True, "1", None, math.nan, math.inf):
        with pytest.raises(MeasureError, match="^x must be"):
            measure.check_number(value, "x")
    for value in (0.0, -1e-9, math.nan):
        with pytest.raises(MeasureError, match="^VDD must be"):
            measure.check_positive(value, "VDD")


def test_check_cycles_from_one_to_most():
    assert measure.check_cycles(1, 16) == 1
    assert type(measure.check_cycles(np.int64(16), 16)) is int
    with pytest.raises(MeasureError, match="N must be 1 to 16, not 17"):
        measure.check_cycles(17, 16)
    for n in (0, -1, 2.5, True, "6", None):
        with pytest.raises(MeasureError):
            measure.check_cycles(n, 16)


def test_check_periods_one_a_code():
    periods = np.linspace(1 / 60e6, 1 / 10e6, 64)
    assert measure.check_periods(list(periods), 64) == pytest.approx(periods)
    with pytest.raises(MeasureError, match="need 64 periods"):
        measure.check_periods(periods[:63], 64)
    with pytest.raises(MeasureError, match="period of code 10 is 0 s"):
        measure.check_periods(np.concatenate([periods[:10], [0.0], periods[11:]]), 64)
    with pytest.raises(MeasureError, match="nan or inf"):
        measure.check_periods(np.concatenate([periods[:10], [np.inf], periods[11:]]), 64)
    with pytest.raises(MeasureError, match="not numbers"):
        measure.check_periods(["x"] * 64, 64)


# ---------------------------------------------------------------------------
# Edges
# ---------------------------------------------------------------------------
def test_crossings_rise_and_fall_are_not_swapped():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert measure.crossings(time, signal, 0.5, "rise") == pytest.approx([0.5])
    assert measure.crossings(time, signal, 0.5, "fall") == pytest.approx([2.5])


def test_count_edges_after():
    time, signal = square(0.5, cycles=10, delay=0.25 * PERIOD)
    assert measure.count_edges(time, signal, 0.9, "rise") == 10
    assert measure.count_edges(time, signal, 0.9, "fall") == 10
    assert measure.count_edges(time, signal, 0.9, "rise", after=5.2 * PERIOD) == 5


def test_first_crossing_missing_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        measure.first_crossing(time, np.zeros(11), 0.5, "fall")


# ---------------------------------------------------------------------------
# Amplitude and growth
# ---------------------------------------------------------------------------
def decaying_sine(amplitude0, rate, duration=60e-6, points_per_period=40):
    time = np.arange(0, duration, PERIOD / points_per_period)
    return time, amplitude0 * np.exp(rate * time) * np.sin(2 * math.pi * 24e6 * time)


def test_amplitude_of_sine():
    time, current = decaying_sine(15e-6, 0.0)
    assert measure.amplitude(time, current, 1e-6, 2e-6) == pytest.approx(15e-6, rel=1e-3)


def test_growth_known_rate():
    rate = 2000.0
    time, current = decaying_sine(10e-6, rate)
    value = measure.growth(time, current, release=5e-6, delay=40e-6, window=0.25e-6)
    assert value == pytest.approx(math.exp(rate * 40e-6), rel=2e-3)


def test_growth_decay_is_below_one():
    time, current = decaying_sine(10e-6, -2000.0)
    assert measure.growth(time, current, 5e-6, 40e-6, 0.25e-6) < 1.0


def test_amplitude_window_outside_run_fails():
    time, current = decaying_sine(10e-6, 0.0, duration=20e-6)
    with pytest.raises(MeasureError):
        measure.amplitude(time, current, 19e-6, 21e-6)


# ---------------------------------------------------------------------------
# Clock figures
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("duty", [0.30, 0.50, 0.62])
def test_duty_cycle_known(duty):
    time, signal = square(duty, delay=0.13 * PERIOD)
    assert measure.duty_cycle(time, signal, 0.9) == pytest.approx(100 * duty, abs=0.2)


def test_duty_cycle_of_inverted_clock():
    time, signal = square(0.30)
    assert measure.duty_cycle(time, 1.8 - signal, 0.9) == pytest.approx(70.0, abs=0.2)


def test_duty_cycle_needs_two_cycles():
    time, signal = square(0.5, cycles=1)
    with pytest.raises(MeasureError):
        measure.duty_cycle(time, signal, 0.9)


def test_cycle_duties_each_cycle():
    time, low = square(0.40, cycles=10, delay=0.13 * PERIOD)
    _, high = square(0.60, cycles=10, delay=0.13 * PERIOD)
    mixed = np.where(time < 5.13 * PERIOD, low, high)
    periods, duties = measure.cycle_duties(time, mixed, 0.9, 0.0, 8)
    assert periods == pytest.approx(np.full(8, PERIOD), rel=5e-3)
    assert duties[:4] == pytest.approx([40.0] * 4, abs=0.3)
    assert duties[5:] == pytest.approx([60.0] * 3, abs=0.3)
    assert duties.min() == pytest.approx(40.0, abs=0.3)
    assert duties.max() == pytest.approx(60.0, abs=0.3)
    reverse = np.where(time < 5.13 * PERIOD, high, low)
    _, duties = measure.cycle_duties(time, reverse, 0.9, 0.0, 8)
    assert duties[0] == pytest.approx(60.0, abs=0.3)
    assert duties[-1] == pytest.approx(40.0, abs=0.3)


def test_cycle_duties_start_and_inverted():
    time, signal = square(0.30, cycles=10, delay=0.13 * PERIOD)
    periods, duties = measure.cycle_duties(time, 1.8 - signal, 0.9, 4 * PERIOD, 3)
    assert duties == pytest.approx([70.0] * 3, abs=0.3)
    assert periods.size == 3


def test_cycle_duties_short_or_broken_fails():
    time, signal = square(0.5, cycles=6)
    with pytest.raises(MeasureError):
        measure.cycle_duties(time, signal, 0.9, 0.0, 6)
    with pytest.raises(MeasureError):
        measure.cycle_duties(time, signal, 0.9, 0.0, 0)
    with pytest.raises(MeasureError):
        measure.cycle_duties(time, signal[:-5], 0.9, 0.0, 2)


def test_frequency_known():
    time, signal = square(0.5, cycles=30)
    assert measure.frequency(time, signal, 0.9) == pytest.approx(24e6, rel=1e-4)


def test_bad_cycles_clean_clock():
    time, signal = square(0.5, delay=0.21 * PERIOD)
    assert measure.bad_cycles(time, signal, 0.9, 0.0, time[-1], PERIOD) == 0


def test_bad_cycles_lost_pulse_and_runt():
    time, signal = square(0.5, delay=0.21 * PERIOD)
    cycle = np.floor((time - 0.21 * PERIOD) / PERIOD)
    lost = np.where(cycle == 17, 0.0, signal)
    runt = signal.copy()
    runt[(cycle == 25) & (((time - 0.21 * PERIOD) / PERIOD) % 1.0 > 0.70) & (((time - 0.21 * PERIOD) / PERIOD) % 1.0 < 0.80)] = 1.8
    assert measure.bad_cycles(time, lost, 0.9, 0.0, time[-1], PERIOD) == 1
    assert measure.bad_cycles(time, runt, 0.9, 0.0, time[-1], PERIOD) == 1


def test_bad_cycles_window_and_period():
    time, signal = square(0.5, delay=0.21 * PERIOD)
    lost = np.where(np.floor((time - 0.21 * PERIOD) / PERIOD) == 30, 0.0, signal)
    assert measure.bad_cycles(time, lost, 0.9, 0.0, 20 * PERIOD, PERIOD) == 0
    assert measure.bad_cycles(time, signal, 0.9, 0.0, time[-1], PERIOD / 2) == 39
    with pytest.raises(MeasureError):
        measure.bad_cycles(time, signal, 0.9, 0.0, time[-1], 0.0)
    with pytest.raises(MeasureError):
        measure.bad_cycles(time, signal, 0.9, 0.0, 1.5 * PERIOD, PERIOD)


def test_mean_over_known():
    time = np.linspace(0, 1, 101)
    assert measure.mean_over(time, 2 * time, 0.0, 1.0) == pytest.approx(1.0)
    assert measure.mean_over(time, 2 * time, 0.5, 1.0) == pytest.approx(1.5)


def test_ppm_sign():
    assert measure.ppm(24.00024e6, 24e6) == pytest.approx(10.0)
    assert measure.ppm(24e6, 24.00024e6) == pytest.approx(-10.0, rel=1e-4)


# ---------------------------------------------------------------------------
# Reading ngspice data
# ---------------------------------------------------------------------------
def test_read_wrdata_case():
    data = measure.read_wrdata(CASES / "wrdata_small.txt")
    assert measure.column(data, "v(clk)")[2] == pytest.approx(1.8)
    assert measure.column(data, "time")[-1] == pytest.approx(3e-9)


def test_read_wrdata_garbled_fails():
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "wrdata_garbled.txt")


def test_read_wrdata_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt")


def test_missing_column_fails():
    data = measure.read_wrdata(CASES / "wrdata_small.txt")
    with pytest.raises(MeasureError):
        measure.column(data, "v(xout)")
