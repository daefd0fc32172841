# ---------------------------------------------------------------------------
# test_startup.py : known answers for the start-up equations
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from tobkick import blockruns, chirp, startup
from tobkick.measure import MeasureError

TWO_L = 2 * chirp.L_M
CYCLE = 1 / chirp.F_CRYSTAL


def falling_curve():
    """460 ohm up to 1 mA, then 460 ohm x (1 mA / A): R_m is met at 23/3 mA."""
    return startup.RnCurve([1e-6, 1e-3, 10e-3], [460.0, 460.0, 46.0])


def growth_by_hand(start, stop):
    """Growth time on falling_curve, start below 1 mA and stop above it.

    Above 1 mA, with u = ln(A / 1 mA), the integrand 2 L / (460 e^-u - 60)
    has the primitive -(2 L / 60) ln(460 - 60 e^u).
    """
    flat = TWO_L / 400 * math.log(1e-3 / start)
    sloped = TWO_L / 60 * math.log(400 / (460 - 60 * stop / 1e-3))
    return flat + sloped


# ---------------------------------------------------------------------------
# Growth
# ---------------------------------------------------------------------------
def test_growth_rate_of_constant_rn():
    assert startup.growth_rate(460) == pytest.approx(400 / TWO_L)
    assert startup.growth_rate(-460) == pytest.approx(400 / TWO_L)
    assert startup.growth_rate(30) < 0


def test_constant_rn_grows_exponentially_at_the_rate():
    curve = startup.RnCurve([1e-6, 1e-2], [300.0, 300.0])
    rate = (300 - chirp.R_M) / TWO_L
    assert startup.growth_time(curve, 10e-6, 1e-3) == pytest.approx(math.log(100) / rate, rel=1e-9)
    times, amplitudes = startup.envelope(curve, 10e-6, 1e-3, points=5)
    assert amplitudes == pytest.approx(10e-6 * np.exp(rate * times), rel=1e-6)


def test_growth_time_is_zero_when_already_there():
    assert startup.growth_time(falling_curve(), 2e-3, 1e-3) == 0.0


def test_final_amplitude_where_rn_meets_rm():
    assert falling_curve().final_amplitude() == pytest.approx(460 / 60 * 1e-3, rel=1e-9)
    curve = startup.RnCurve([1e-4, 1e-3, 2e-3], [240.0, 120.0, 30.0])
    assert curve.final_amplitude() == pytest.approx(math.sqrt(2) * 1e-3, rel=1e-9)


def test_final_amplitude_needs_a_bracket():
    with pytest.raises(MeasureError, match="no run brackets"):
        startup.RnCurve([1e-6, 1e-3], [460.0, 100.0]).final_amplitude()
    with pytest.raises(MeasureError, match="does not exceed R_m"):
        startup.RnCurve([1e-6, 1e-3], [50.0, 20.0]).final_amplitude()


def test_growth_past_the_final_amplitude_fails():
    with pytest.raises(MeasureError, match="never gets there"):
        startup.growth_time(falling_curve(), 1e-5, 9e-3)


def test_garbled_rn_curve_fails():
    with pytest.raises(MeasureError):
        startup.RnCurve([1e-3, 1e-4], [100.0, 200.0])
    with pytest.raises(MeasureError):
        startup.RnCurve([1e-4, 1e-3], [float("nan"), 200.0])
    with pytest.raises(MeasureError):
        startup.RnCurve([1e-4], [200.0])


def test_lossy_level_is_not_taken_as_negative_resistance():
    with pytest.raises(MeasureError, match="no negative resistance at 520 uA"):
        startup.RnCurve([450e-6, 520e-6, 600e-6], [1686.0, -139.0, 459.0])


# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------
def test_startup_by_hand():
    curve = falling_curve()
    final = 460 / 60 * 1e-3
    result = startup.startup(curve, 10e-6, bias=1e-6, t_ci=20e-6, release=2e-6, threshold=30e-6)
    at_release = 10e-6 * math.exp(-chirp.R_M * 2e-6 / TWO_L)
    expected = 23e-6 + growth_by_hand(at_release, 0.9 * final)
    assert result.final == pytest.approx(final, rel=1e-9)
    assert result.amplitude_90 == pytest.approx(expected, rel=1e-4)
    assert result.time == result.amplitude_90
    assert result.time == pytest.approx(3.8080e-3, rel=1e-4)


def test_ready_later_than_90_percent_sets_the_startup():
    curve = falling_curve()
    final = curve.final_amplitude()
    early = startup.startup(curve, 10e-6, 1e-6, 20e-6, 2e-6, threshold=100e-6)
    late = startup.startup(curve, 10e-6, 1e-6, 20e-6, 2e-6, threshold=0.95 * final)
    assert early.amplitude_90 == pytest.approx(late.amplitude_90)
    assert early.ready < early.amplitude_90
    assert early.time == early.amplitude_90
    assert late.ready > late.amplitude_90
    assert late.time == late.ready
    assert late.ready == pytest.approx(
        23e-6 + growth_by_hand(late.at_release, 0.95 * final) + 50 * CYCLE, rel=1e-4
    )


def test_ready_counts_fifty_cycles_from_release_when_already_above_threshold():
    result = startup.startup(falling_curve(), 200e-6, 1e-6, 20e-6, 2e-6, threshold=10e-6)
    assert result.ready == pytest.approx(23e-6 + 50 * CYCLE, rel=1e-9)


def test_threshold_at_or_above_final_amplitude_fails():
    with pytest.raises(MeasureError, match="READY never rises"):
        startup.startup(falling_curve(), 10e-6, 1e-6, 20e-6, 2e-6, threshold=8e-3)


# ---------------------------------------------------------------------------
# Dual-mode start
# ---------------------------------------------------------------------------
def flat_boost(ohm=2060.0):
    return startup.RnCurve([1e-6, 20e-3], [ohm, ohm])


def test_advance_matches_exponential_growth_and_charge():
    curve = startup.RnCurve([1e-6, 1e-2], [300.0, 300.0])
    rate = (300 - chirp.R_M) / TWO_L
    amplitude, charge = startup.advance(curve, 10e-6, 100e-6, supply=lambda a: 2e-3)
    assert amplitude == pytest.approx(10e-6 * math.exp(rate * 100e-6), rel=1e-9)
    assert charge == pytest.approx(2e-3 * 100e-6, rel=1e-9)
    assert startup.advance(curve, 10e-6, 0.0) == (10e-6, 0.0)


def test_advance_settles_at_the_final_amplitude():
    curve = falling_curve()
    amplitude, _ = startup.advance(curve, 7e-3, 20e-3)
    assert amplitude == pytest.approx(curve.final_amplitude(), rel=1e-3)


def dual_by_hand(handover, boost_delay, thresholds):
    """Known answer on falling_curve with flat_boost, hand-over below 1 mA."""
    alone, boosted = thresholds
    released = 23e-6
    at_release = 10e-6 * math.exp(-chirp.R_M * 2e-6 / TWO_L)
    boost_on = released + (2 + boost_delay) * CYCLE + startup.BOOST_STAGE3
    at_boost = at_release * math.exp(400 * (boost_on - released) / TWO_L)
    qualified = boost_on + TWO_L / 2000 * math.log(boosted / at_boost)
    handover_time = qualified + (2 + handover) * CYCLE
    at_handover = at_boost * math.exp(2000 * (handover_time - boost_on) / TWO_L)
    amplitude_90 = handover_time + growth_by_hand(at_handover, 0.9 * 460 / 60 * 1e-3)
    return boost_on, qualified, handover_time, at_handover, amplitude_90


def test_dual_startup_by_hand():
    result = startup.dual_startup(falling_curve(), flat_boost(), 10e-6, 1e-6, 20e-6, 2e-6, (100e-6, 50e-6),
                                boost_delay=24, handover=1000)
    boost_on, qualified, handover_time, at_handover, amplitude_90 = dual_by_hand(1000, 24, (100e-6, 50e-6))
    assert result.boost_on == pytest.approx(boost_on, rel=1e-9)
    assert result.qualified == pytest.approx(qualified, rel=1e-6)
    assert result.handover == pytest.approx(handover_time, rel=1e-6)
    assert at_handover < 1e-3
    assert result.at_handover == pytest.approx(at_handover, rel=1e-6)
    assert result.amplitude_90 == pytest.approx(amplitude_90, rel=1e-4)
    assert result.ready == pytest.approx(handover_time + startup.BOOST_FALL + 50 * CYCLE, rel=1e-9)
    assert result.time == result.amplitude_90


def test_dual_startup_reads_the_boost_threshold_not_the_core_one():
    first = startup.dual_startup(falling_curve(), flat_boost(), 10e-6, 1e-6, 20e-6, 2e-6, (100e-6, 50e-6), 24, 1000)
    swapped = startup.dual_startup(falling_curve(), flat_boost(), 10e-6, 1e-6, 20e-6, 2e-6, (50e-6, 100e-6), 24, 1000)
    assert swapped.qualified - first.qualified == pytest.approx(TWO_L / 2000 * math.log(2), rel=1e-6)


def test_dual_startup_reaches_90_percent_in_the_boost_mode():
    result = startup.dual_startup(falling_curve(), flat_boost(), 10e-6, 1e-6, 20e-6, 2e-6, (100e-6, 50e-6), 24, 5000)
    target = 0.9 * 460 / 60 * 1e-3
    assert result.at_handover > target
    expected = result.boost_on + TWO_L / 2000 * math.log(target / (result.at_release * math.exp(400 * (26 * CYCLE + startup.BOOST_STAGE3) / TWO_L)))
    assert result.amplitude_90 == pytest.approx(expected, rel=1e-6)
    assert result.time == result.ready


def test_boost_that_stalls_below_the_threshold_fails():
    stalled = startup.RnCurve([1e-6, 20e-6, 40e-6], [500.0, 60.0, 30.0])
    with pytest.raises(MeasureError, match="BOOST never falls"):
        startup.dual_startup(falling_curve(), stalled, 10e-6, 1e-6, 20e-6, 2e-6, (100e-6, 50e-6), 24, 1000)


def test_start_energy_by_hand():
    core, boost = falling_curve(), flat_boost()
    supplies = {"core": startup.SupplyCurve([1e-6, 1e-2], [0.3e-3, 0.3e-3]),
                "boost": startup.SupplyCurve([1e-6, 1e-2], [1.2e-3, 1.2e-3])}
    phases = ((0.1e-3, 1e-6), (2e-3, 20e-6))
    result = startup.dual_startup(core, boost, 10e-6, 1e-6, 20e-6, 2e-6, (100e-6, 50e-6), 24, 1000)
    expected = 1.8 * (0.1e-3 * 1e-6 + 2e-3 * 20e-6 + 0.3e-3 * (result.boost_on - 21e-6)
                      + 1.2e-3 * (result.handover - result.boost_on) + 0.3e-3 * (result.time - result.handover))
    assert startup.start_energy(1.8, phases, core, boost, supplies, result) == pytest.approx(expected, rel=1e-6)
    one = startup.startup(core, 10e-6, 1e-6, 20e-6, 2e-6, threshold=100e-6)
    expected_one = 1.8 * (0.1e-3 * 1e-6 + 2e-3 * 20e-6 + 0.3e-3 * (one.time - 21e-6))
    assert startup.start_energy(1.8, phases, core, boost, supplies, one) == pytest.approx(expected_one, rel=1e-6)


def test_extended_curve_follows_the_last_two_runs():
    curve = startup.RnCurve([1e-4, 1e-3, 2e-3], [400.0, 80.0, 20.0])
    longer = curve.extended(4.0)
    assert longer.amplitudes[-1] == pytest.approx(8e-3)
    # slope -2 between 1 and 2 mA: a quarter for each doubling
    assert float(longer(4e-3)) == pytest.approx(5.0, rel=1e-9)
    assert float(longer(8e-3)) == pytest.approx(1.25, rel=1e-9)
    assert float(longer(1e-3)) == pytest.approx(80.0, rel=1e-9)
    with pytest.raises(MeasureError, match="above the largest run"):
        longer(9e-3)
    rising = startup.RnCurve([1e-3, 2e-3], [20.0, 80.0]).extended(2.0)
    assert float(rising(4e-3)) == pytest.approx(320.0, rel=1e-9)


def test_extension_factor_of_one_or_less_fails():
    with pytest.raises(MeasureError):
        startup.RnCurve([1e-3, 2e-3], [80.0, 20.0]).extended(1.0)


def test_dual_start_above_the_core_runs_ends_at_ready():
    core = startup.RnCurve([1e-6, 1e-3, 2e-3], [460.0, 80.0, 20.0])
    boost = startup.RnCurve([1e-6, 1e-2], [2000.0, 2000.0])
    supplies = {"core": startup.SupplyCurve([1e-6, 2e-3], [0.3e-3, 0.3e-3]),
                "boost": startup.SupplyCurve([1e-6, 1e-2], [1.2e-3, 1.2e-3])}
    result = startup.dual_startup(core, boost, 10e-6, 1e-6, 20e-6, 2e-6, (100e-6, 50e-6), 24, 4000)
    assert result.at_handover > 2e-3
    assert result.time == result.ready
    energy = startup.start_energy(1.8, ((0.1e-3, 1e-6), (2e-3, 20e-6)), core, boost, supplies, result)
    expected = 1.8 * (0.1e-3 * 1e-6 + 2e-3 * 20e-6 + 0.3e-3 * (result.boost_on - 21e-6)
                      + 1.2e-3 * (result.handover - result.boost_on) + 0.3e-3 * (result.time - result.handover))
    assert energy == pytest.approx(expected, rel=1e-6)
    times, amplitudes = startup.dual_envelope(core, boost, result)
    assert amplitudes[-1] < result.at_handover


def test_garbled_supply_curve_fails():
    with pytest.raises(MeasureError):
        startup.SupplyCurve([1e-3, 1e-4], [1e-3, 1e-3])
    with pytest.raises(MeasureError):
        startup.SupplyCurve([1e-4, 1e-3], [float("nan"), 1e-3])


def test_growth_error_known_answer_in_both_directions():
    curve = startup.RnCurve([1e-6, 1e-2], [360.0, 360.0])
    growth = 300 * 10e-6 / TWO_L
    assert startup.growth_error(curve, 1e-3, 1e-3 * math.exp(1.1 * growth), 10e-6) == pytest.approx(10, rel=1e-6)
    assert startup.growth_error(curve, 1e-3, 1e-3 * math.exp(0.8 * growth), 10e-6) == pytest.approx(20, rel=1e-6)
    assert startup.growth_error(curve, 1e-3, 1e-3 * math.exp(-growth), 10e-6) == pytest.approx(200, rel=1e-6)


# ---------------------------------------------------------------------------
# Threshold with BOOST high
# ---------------------------------------------------------------------------
def swing_levels(amplitudes, volts):
    return [blockruns.CoreLevel(a, complex(-400, 0), 0.7, v / a) for a, v in zip(amplitudes, volts)]


def test_boost_threshold_matches_the_xout_swing():
    core = swing_levels([10e-6, 100e-6, 1e-3], [4e-3, 40e-3, 400e-3])
    boost = swing_levels([10e-6, 100e-6, 1e-3], [20e-3, 200e-3, 1.2])
    # 100 uA gives 40 mV with the core alone, which the boost mode gives at 20 uA
    assert startup.boost_threshold(100e-6, core, boost) == pytest.approx(20e-6, rel=1e-6)
    # below the boost's smallest level the swing is taken in proportion
    assert startup.boost_threshold(20e-6, core, boost) == pytest.approx(4e-6, rel=1e-6)
    # a boost that swings less than the core gives a higher threshold, not a lower one
    weak = swing_levels([10e-6, 100e-6, 1e-3], [2e-3, 20e-3, 200e-3])
    assert startup.boost_threshold(100e-6, core, weak) == pytest.approx(200e-6, rel=1e-6)


def test_boost_threshold_needs_swings():
    core = swing_levels([10e-6, 100e-6, 1e-3], [4e-3, 40e-3, 400e-3])
    missing = [blockruns.CoreLevel(a, complex(-400, 0), 0.7) for a in (10e-6, 100e-6, 1e-3)]
    with pytest.raises(MeasureError, match="no XOUT swing"):
        startup.boost_threshold(100e-6, core, missing)
    with pytest.raises(MeasureError, match="outside the core staircase"):
        startup.boost_threshold(5e-3, core, core)


def test_boost_threshold_stops_where_xout_meets_the_rails():
    core = swing_levels([10e-6, 100e-6, 1e-3], [4e-3, 40e-3, 400e-3])
    clipped = swing_levels([10e-6, 100e-6, 1e-3, 2e-3], [20e-3, 200e-3, 0.9, 0.85])
    assert startup.boost_threshold(100e-6, core, clipped) == pytest.approx(20e-6, rel=1e-6)
    with pytest.raises(MeasureError, match="never reaches"):
        startup.boost_threshold(1e-3, swing_levels([10e-6, 100e-6, 1e-3], [4e-3, 40e-3, 1.0]), clipped)


# ---------------------------------------------------------------------------
# Chirp envelope
# ---------------------------------------------------------------------------
def test_chirp_envelope_ends_at_the_injected_current():
    periods = chirp.linear_periods(54e6, 11e6)
    times, amplitudes = startup.chirp_envelope(periods, 2, 1.8, 43.0)
    assert times.size == chirp.CODES
    assert times[-1] == pytest.approx(chirp.chirp_duration(periods, 2))
    assert amplitudes[-1] == pytest.approx(chirp.injected_current(periods, 2, 1.8, 43.0), rel=1e-9)


# ---------------------------------------------------------------------------
# Agreement and phase noise estimate
# ---------------------------------------------------------------------------
def test_error_percent_is_against_the_transistors():
    assert startup.error_percent(12e-6, 10e-6) == pytest.approx(20)
    assert startup.error_percent(10e-6, 12e-6) == pytest.approx(100 * 2 / 12)
    with pytest.raises(MeasureError):
        startup.error_percent(1e-6, 0.0)


def test_phase_noise_estimate_by_hand():
    # |Z_c| = 1 kohm gives Q_L = 2 pi 24 MHz L_m / 1 kohm = 6000, so
    # f0 / (2 Q_L 1 kHz) = 2 and the floor of -160 dBc/Hz is raised five times.
    value = startup.phase_noise_estimate(1e3, 1e-16, 0.0, 1e-3, complex(-60, -1000 * math.sqrt(1 - 0.0036)))
    assert value == pytest.approx(-160 + 10 * math.log10(5), abs=0.01)
    flicker = startup.phase_noise_estimate(1e3, 1e-16, 9e3, 1e-3, complex(-60, -1000 * math.sqrt(1 - 0.0036)))
    assert flicker == pytest.approx(value + 10, abs=0.01)
