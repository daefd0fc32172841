# ---------------------------------------------------------------------------
# test_chirp.py : known answers for the chirp injection model
# ---------------------------------------------------------------------------
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tobkick import chirp
from tobkick.chirp import Arm
from tobkick.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
ARM = chirp.crystal_arm(0.0)                  # R_m alone
LOSSLESS = Arm(0.0, chirp.L_M, chirp.C_M)
F_ARM = ARM.omega_d / (2 * math.pi)
ALPHA_M = chirp.R_M / (2 * chirp.L_M)         # free decay of the amplitude, 1/s


def staircase(phase, duration, step, amplitude):
    """Segments of amplitude * sin(phase(t)), each held at its mid-segment value."""
    count = round(duration / step)
    middles = (np.arange(count) + 0.5) * step
    return [(float(v), step) for v in amplitude * np.sin(phase(middles))]


def amplitude_after(segments, arm=ARM):
    i, q = chirp.integrate(arm, segments)
    return chirp.motional_amplitude(i, q, arm)


def tone(frequency, cycles, lag, vdd=1.0):
    """Three-level drive of constant frequency, whole periods."""
    return chirp.three_level_period(1 / frequency, vdd, lag) * cycles


# ---------------------------------------------------------------------------
# The arm, by hand
# ---------------------------------------------------------------------------
def test_arm_resonates_at_24_mhz_with_q_1e5():
    assert F_ARM == pytest.approx(chirp.F_CRYSTAL, rel=2e-5)
    q_factor = ARM.omega_0 * chirp.L_M / chirp.R_M
    assert q_factor == pytest.approx(1e5, rel=1e-4)


def test_quarter_period_moves_current_into_charge():
    i0 = 1e-3
    quarter = math.pi / (2 * LOSSLESS.omega_0)
    i, q = chirp.arm_step(i0, 0.0, 0.0, quarter, LOSSLESS)
    assert abs(i) < 1e-9 * i0
    assert q == pytest.approx(i0 / LOSSLESS.omega_0, rel=1e-9)


def test_step_of_source_overshoots_to_twice_c_v():
    half = math.pi / LOSSLESS.omega_0
    i, q = chirp.arm_step(0.0, 0.0, 1.0, half, LOSSLESS)
    assert abs(i) < 1e-12
    assert q == pytest.approx(2 * chirp.C_M * 1.0, rel=1e-9)


def test_amplitude_of_pure_charge():
    q = 1e-15
    assert chirp.motional_amplitude(0.0, q, ARM) == pytest.approx(q * ARM.omega_0, rel=1e-12)
    assert chirp.motional_amplitude(2e-6, 0.0, ARM) == pytest.approx(2e-6, rel=1e-12)


def test_free_ringdown_decays_at_r_over_2l():
    i, q = 0.0, chirp.C_M * 1.0                  # arm charged to 1 V on C_m
    times, amplitudes = [], []
    for index in range(1, 21):
        i, q = chirp.integrate(ARM, [(0.0, 10e-6)], i, q)
        times.append(index * 10e-6)
        amplitudes.append(chirp.motional_amplitude(i, q, ARM))
    rate = -chirp.least_squares_slope(times, np.log(amplitudes))
    assert rate == pytest.approx(ALPHA_M, rel=1e-3)
    assert amplitudes[-1] == pytest.approx(ARM.omega_0 * chirp.C_M * math.exp(-ALPHA_M * 200e-6), rel=1e-3)


# ---------------------------------------------------------------------------
# Sinusoidal drives by fine segments
# ---------------------------------------------------------------------------
def test_tone_at_resonance_grows_at_v_over_2l():
    volts = 1.0
    step = 1 / (32 * F_ARM)
    segments = staircase(lambda t: 2 * math.pi * F_ARM * t, 8e-6, step, volts)
    half = len(segments) // 2
    i, q = chirp.integrate(ARM, segments[:half])
    early = chirp.motional_amplitude(i, q, ARM)
    i, q = chirp.integrate(ARM, segments[half:], i, q)
    late = chirp.motional_amplitude(i, q, ARM)
    slope = (late - early) / (half * step)
    assert slope == pytest.approx(volts / (2 * chirp.L_M), rel=0.01)


def test_slow_chirp_through_resonance_meets_stationary_phase():
    volts = 1.0
    rate = 2.5e11                                # Hz/s
    crossing = 30e-6                             # resonance reached at this time
    duration = 2 * crossing
    start = F_ARM - rate * crossing

    def phase(t):
        return 2 * math.pi * (start * t + rate * t**2 / 2)

    segments = staircase(phase, duration, 1 / (32 * chirp.F_CRYSTAL), volts)
    expected = volts / (2 * chirp.L_M) * math.sqrt(1 / rate) * math.exp(-ALPHA_M * (duration - crossing))
    assert amplitude_after(segments) == pytest.approx(expected, rel=0.03)


# ---------------------------------------------------------------------------
# Three-level drive
# ---------------------------------------------------------------------------
def test_three_level_period_shape():
    segments = chirp.three_level_period(60e-9, 1.8, 1 / 6)
    assert [v for v, _ in segments] == [0.0, 1.8, 0.0, -1.8]
    assert [h for _, h in segments] == pytest.approx([10e-9, 20e-9, 10e-9, 20e-9])


def test_third_harmonic_cancels_at_a_sixth():
    duration = 10e-6
    cycles = round(duration * chirp.F_CRYSTAL / 3)
    square = amplitude_after(tone(chirp.F_CRYSTAL / 3, cycles, 0.0))
    three_level = amplitude_after(tone(chirp.F_CRYSTAL / 3, cycles, 1 / 6))
    third = 4 / (3 * math.pi) * 1.0
    assert square == pytest.approx(third * duration / (2 * chirp.L_M), rel=0.02)
    assert three_level < 0.01 * square


@pytest.mark.parametrize("lag", [1 / 6, 0.25, 0.4])
def test_fundamental_scales_as_cos_pi_lag(lag):
    duration = 10e-6
    cycles = round(duration * chirp.F_CRYSTAL)
    square = amplitude_after(tone(chirp.F_CRYSTAL, cycles, 0.0))
    assert square == pytest.approx(4 / math.pi * duration / (2 * chirp.L_M), rel=0.02)
    three_level = amplitude_after(tone(chirp.F_CRYSTAL, cycles, lag))
    assert three_level / square == pytest.approx(math.cos(math.pi * lag), rel=0.005)


# ---------------------------------------------------------------------------
# The stepped chirp
# ---------------------------------------------------------------------------
def test_linear_periods_end_points_and_steps():
    periods = chirp.linear_periods(60e6, 10e6)
    assert periods.shape == (64,)
    assert periods[0] == pytest.approx(1 / 60e6)
    assert periods[63] == pytest.approx(1 / 10e6)
    assert np.diff(periods) == pytest.approx(np.full(63, (1 / 10e6 - 1 / 60e6) / 63))


def test_chirp_runs_from_code_63_to_code_0():
    periods = chirp.linear_periods(60e6, 10e6)
    segments = chirp.chirp_segments(periods, 3, 1.8)
    assert len(segments) == 64 * 3 * 4
    first = sum(h for _, h in segments[:4])
    last = sum(h for _, h in segments[-4:])
    assert first == pytest.approx(periods[63])
    assert last == pytest.approx(periods[0])
    assert sum(h for _, h in segments) == pytest.approx(chirp.chirp_duration(periods, 3))
    assert chirp.chirp_duration(periods, 3) == pytest.approx(3 * periods.sum())


def dense_near_24_mhz():
    """64 explicit periods whose frequency steps by 0.1 MHz a code near
    24 MHz, between codes 31 and 32, and spreads to 12 and 36 MHz at the
    ends, so the chirp is nearly continuous where it crosses the crystal
    and its abrupt ends lie far from it."""
    width = 31.5 / 3.2
    spread = 0.1e6 * width
    codes = np.arange(64)
    return 1 / (chirp.F_CRYSTAL + spread * np.sinh((31.5 - codes) / width))


def test_stepped_chirp_meets_stationary_phase():
    vdd, n = 1.8, 6
    periods = dense_near_24_mhz()
    code_step = 1 / periods[31] - 1 / periods[32]            # Hz a code at 24 MHz
    rate = code_step / (n / chirp.F_CRYSTAL)                 # df/dt, Hz/s
    fundamental = vdd * 4 / math.pi * math.cos(math.pi / 6)
    expected = fundamental / (2 * chirp.L_M) * math.sqrt(1 / rate)
    assert chirp.injected_current(periods, n, vdd, 0.0) == pytest.approx(expected, rel=0.04)


def test_fine_chirp_follows_square_root_law():
    assert chirp.sqrt_exponent(dense_near_24_mhz(), 1.8, 0.0) == pytest.approx(0.5, abs=0.03)


def test_both_drivers_add_to_the_arm():
    assert chirp.crystal_arm(100.0).resistance == pytest.approx(chirp.R_M + 200.0)


def test_on_resistance_lowers_the_injected_current():
    periods = chirp.linear_periods(60.06e6, 10.74e6)
    ideal = chirp.injected_current(periods, 6, 1.8, 0.0)
    loaded = chirp.injected_current(periods, 6, 1.8, 150.0)
    assert 0.9 * ideal < loaded < ideal


def test_delay_steps_scale_the_periods():
    periods = chirp.linear_periods(60.06e6, 10.74e6)
    assert chirp.delayed_periods(periods, 4) == pytest.approx(periods * 1.002)
    results = chirp.delay_steps(periods, [0, 1], 1.8, 111.0)
    assert [result.k for result in results] == [0, 1]
    assert results[1].t_ci == pytest.approx(results[0].t_ci * 1.0005)
    assert results[0].t_ci == pytest.approx(chirp.chirp_duration(periods, 6))
    assert results[0].code == chirp.nearest_code(periods)
    assert 1 / periods[results[0].code] == pytest.approx(24e6, rel=0.02)


def test_least_squares_slope_of_a_power_law():
    t = np.array([1.0, 2.0, 4.0])
    assert chirp.least_squares_slope(np.log(t), np.log(3 * t**0.5)) == pytest.approx(0.5)


# ---------------------------------------------------------------------------
# Bad inputs
# ---------------------------------------------------------------------------
GOOD = chirp.linear_periods(60e6, 10e6)


@pytest.mark.parametrize("periods", [
    GOOD[:63],
    np.append(GOOD, GOOD[0]),
    np.concatenate([GOOD[:10], [0.0], GOOD[11:]]),
    np.concatenate([GOOD[:10], [-1e-8], GOOD[11:]]),
    np.concatenate([GOOD[:10], [np.nan], GOOD[11:]]),
    np.concatenate([GOOD[:10], [np.inf], GOOD[11:]]),
    ["x"] * 64,
    None,
    [GOOD, GOOD],
    [],
])
def test_bad_periods_fail(periods):
    with pytest.raises(MeasureError):
        chirp.injected_current(periods, 2, 1.8, 100.0)


@pytest.mark.parametrize("n", [0, -1, 17, 2.5, True, "6", None])
def test_bad_cycle_count_fails(n):
    with pytest.raises(MeasureError):
        chirp.injected_current(GOOD, n, 1.8, 100.0)


@pytest.mark.parametrize("r_on", [-1.0, math.nan, math.inf, "100", None])
def test_bad_on_resistance_fails(r_on):
    with pytest.raises(MeasureError):
        chirp.injected_current(GOOD, 2, 1.8, r_on)


@pytest.mark.parametrize("lag", [-0.01, 0.5, 0.7, math.nan, None])
def test_bad_lag_fails(lag):
    with pytest.raises(MeasureError):
        chirp.injected_current(GOOD, 2, 1.8, 100.0, lag)


@pytest.mark.parametrize("vdd", [0.0, -1.8, math.inf, math.nan])
def test_bad_supply_fails(vdd):
    with pytest.raises(MeasureError):
        chirp.injected_current(GOOD, 2, vdd, 100.0)


@pytest.mark.parametrize("f0, f63", [(10e6, 10e6), (10e6, 60e6), (60e6, 0.0), (60e6, -1e6), (math.nan, 10e6), (math.inf, 10e6)])
def test_bad_end_frequencies_fail(f0, f63):
    with pytest.raises(MeasureError):
        chirp.linear_periods(f0, f63)


@pytest.mark.parametrize("values", [(-1.0, chirp.L_M, chirp.C_M), (60.0, 0.0, chirp.C_M), (60.0, chirp.L_M, -1e-15), (2e7, chirp.L_M, chirp.C_M)])
def test_bad_arm_fails(values):
    with pytest.raises(MeasureError):
        Arm(*values)


@pytest.mark.parametrize("segments", [[], [(1.0, -1e-9)], [(math.nan, 1e-9)], [(1.0, math.inf)]])
def test_bad_segments_fail(segments):
    with pytest.raises(MeasureError):
        chirp.integrate(ARM, segments)


@pytest.mark.parametrize("steps", [[], [0.5], [-2000]])
def test_bad_delay_steps_fail(steps):
    with pytest.raises(MeasureError):
        chirp.delay_steps(GOOD, steps, 1.8, 100.0)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
ARGUMENTS = ["--corner", "tt", "--f0", "60.06", "--f63", "10.74", "--vdd", "1.8", "--ron", "111"]


def replaced(name, value):
    arguments = list(ARGUMENTS)
    arguments[arguments.index(name) + 1] = value
    return arguments


@pytest.mark.parametrize("arguments", [
    ARGUMENTS[2:],                               # no corner
    ARGUMENTS[:-2],                              # no R_on
    replaced("--f0", "fast"),
    replaced("--f0", "-60"),
    replaced("--f0", "nan"),
    replaced("--f0", "10"),                      # not above f63
    replaced("--f63", "0"),
    replaced("--vdd", "0"),
    replaced("--ron", "-5"),
    replaced("--corner", " "),
    ARGUMENTS + ["--lag", "0.5"],
    ARGUMENTS + ["--lag", "-0.1"],
    ARGUMENTS + ["--steps", "0"],
    ARGUMENTS + ["--steps", "two"],
    ARGUMENTS + ["--extra"],
])
def test_command_line_rejects_bad_arguments(arguments, capsys):
    with pytest.raises(SystemExit) as stop:
        chirp.main(arguments)
    assert stop.value.code != 0
    assert "error" in capsys.readouterr().err


def run_module(arguments):
    return subprocess.run(
        [sys.executable, "-m", "tobkick.chirp", *arguments],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )


def test_command_line_prints_table():
    result = run_module(ARGUMENTS + ["--steps", "2"])
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    borders = [line for line in lines if line.startswith("=")]
    assert len(borders) == 3
    rows = [line.split() for line in lines if line[:1].isspace() or line[:1].isdigit()]
    assert [row[0] for row in rows] == ["0", "1"]
    assert 5 < float(rows[0][2]) < 50                  # im in uA
    assert float(rows[0][3]) == pytest.approx(21.07, rel=0.01)   # t_CI in us
    assert lines[-1].startswith("worst im at N = 6:")


def test_command_line_exits_non_zero_on_garbled_argument():
    result = run_module(replaced("--vdd", "1,8"))
    assert result.returncode != 0
    assert "not a number" in result.stderr
