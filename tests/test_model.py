# ---------------------------------------------------------------------------
# test_model.py : known answers for the start-up model
# ---------------------------------------------------------------------------
import json
import math
from pathlib import Path

import numpy as np
import pytest

from tobkick import blockruns, chirp, model
from tobkick.measure import MeasureError

CASES = Path(__file__).parent / "cases"
TWO_L = 2 * chirp.L_M
CYCLE = 1 / chirp.F_CRYSTAL


def falling_curve():
    """460 ohm up to 1 mA, then 460 ohm x (1 mA / A): R_m is met at 23/3 mA."""
    return model.RnCurve([1e-6, 1e-3, 10e-3], [460.0, 460.0, 46.0])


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
    assert model.growth_rate(460) == pytest.approx(400 / TWO_L)
    assert model.growth_rate(-460) == pytest.approx(400 / TWO_L)
    assert model.growth_rate(30) < 0


def test_constant_rn_grows_exponentially_at_the_rate():
    curve = model.RnCurve([1e-6, 1e-2], [300.0, 300.0])
    rate = (300 - chirp.R_M) / TWO_L
    assert model.growth_time(curve, 10e-6, 1e-3) == pytest.approx(math.log(100) / rate, rel=1e-9)
    times, amplitudes = model.envelope(curve, 10e-6, 1e-3, points=5)
    assert amplitudes == pytest.approx(10e-6 * np.exp(rate * times), rel=1e-6)


def test_growth_time_is_zero_when_already_there():
    assert model.growth_time(falling_curve(), 2e-3, 1e-3) == 0.0


def test_final_amplitude_where_rn_meets_rm():
    assert falling_curve().final_amplitude() == pytest.approx(460 / 60 * 1e-3, rel=1e-9)
    curve = model.RnCurve([1e-4, 1e-3, 2e-3], [240.0, 120.0, 30.0])
    assert curve.final_amplitude() == pytest.approx(math.sqrt(2) * 1e-3, rel=1e-9)


def test_final_amplitude_needs_a_bracket():
    with pytest.raises(MeasureError, match="no run brackets"):
        model.RnCurve([1e-6, 1e-3], [460.0, 100.0]).final_amplitude()
    with pytest.raises(MeasureError, match="does not exceed R_m"):
        model.RnCurve([1e-6, 1e-3], [50.0, 20.0]).final_amplitude()


def test_growth_past_the_final_amplitude_fails():
    with pytest.raises(MeasureError, match="never gets there"):
        model.growth_time(falling_curve(), 1e-5, 9e-3)


def test_garbled_rn_curve_fails():
    with pytest.raises(MeasureError):
        model.RnCurve([1e-3, 1e-4], [100.0, 200.0])
    with pytest.raises(MeasureError):
        model.RnCurve([1e-4, 1e-3], [float("nan"), 200.0])
    with pytest.raises(MeasureError):
        model.RnCurve([1e-4], [200.0])


# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------
def test_startup_by_hand():
    curve = falling_curve()
    final = 460 / 60 * 1e-3
    result = model.startup(curve, 10e-6, bias=1e-6, t_ci=20e-6, release=2e-6, threshold=30e-6)
    at_release = 10e-6 * math.exp(-chirp.R_M * 2e-6 / TWO_L)
    expected = 23e-6 + growth_by_hand(at_release, 0.9 * final)
    assert result.final == pytest.approx(final, rel=1e-9)
    assert result.amplitude_90 == pytest.approx(expected, rel=1e-4)
    assert result.time == result.amplitude_90
    assert result.time == pytest.approx(3.8080e-3, rel=1e-4)


def test_ready_later_than_90_percent_sets_the_startup():
    curve = falling_curve()
    final = curve.final_amplitude()
    early = model.startup(curve, 10e-6, 1e-6, 20e-6, 2e-6, threshold=100e-6)
    late = model.startup(curve, 10e-6, 1e-6, 20e-6, 2e-6, threshold=0.95 * final)
    assert early.amplitude_90 == pytest.approx(late.amplitude_90)
    assert early.ready < early.amplitude_90
    assert early.time == early.amplitude_90
    assert late.ready > late.amplitude_90
    assert late.time == late.ready
    assert late.ready == pytest.approx(
        23e-6 + growth_by_hand(late.at_release, 0.95 * final) + 50 * CYCLE, rel=1e-4
    )


def test_ready_counts_fifty_cycles_from_release_when_already_above_threshold():
    result = model.startup(falling_curve(), 200e-6, 1e-6, 20e-6, 2e-6, threshold=10e-6)
    assert result.ready == pytest.approx(23e-6 + 50 * CYCLE, rel=1e-9)


def test_threshold_at_or_above_final_amplitude_fails():
    with pytest.raises(MeasureError, match="READY never rises"):
        model.startup(falling_curve(), 10e-6, 1e-6, 20e-6, 2e-6, threshold=8e-3)


def test_record_without_threshold_fails():
    record = json.loads((CASES / "model_record.json").read_text())
    record["threshold_a"] = None
    with pytest.raises(MeasureError, match="threshold_a"):
        model.case_startup(record, 6)


def test_record_startup_of_one_case():
    record = json.loads((CASES / "model_record.json").read_text())
    result, injected, t_ci = model.case_startup(record, 4)
    periods = np.asarray(record["periods_s"])
    assert t_ci == pytest.approx(4 * periods.sum() + record["t_ci_overhead_s"])
    assert injected == pytest.approx(chirp.injected_current(periods, 4, record["vdd"], record["r_on_ohm"], record["lag"]))
    assert result.time > record["t_bias_s"] + t_ci


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "model.json"
    path.write_text("{ not json")
    with pytest.raises(MeasureError, match="not JSON"):
        model.read_record(path)
    with pytest.raises(MeasureError, match="cannot read"):
        model.read_record(tmp_path / "missing.json")


# ---------------------------------------------------------------------------
# Agreement and phase noise estimate
# ---------------------------------------------------------------------------
def test_error_percent_is_against_the_transistors():
    assert model.error_percent(12e-6, 10e-6) == pytest.approx(20)
    assert model.error_percent(10e-6, 12e-6) == pytest.approx(100 * 2 / 12)
    with pytest.raises(MeasureError):
        model.error_percent(1e-6, 0.0)


def test_phase_noise_estimate_by_hand():
    # |Z_c| = 1 kohm gives Q_L = 2 pi 24 MHz L_m / 1 kohm = 6000, so
    # f0 / (2 Q_L 1 kHz) = 2 and the floor of -160 dBc/Hz is raised five times.
    value = model.phase_noise_estimate(1e3, 1e-16, 0.0, 1e-3, complex(-60, -1000 * math.sqrt(1 - 0.0036)))
    assert value == pytest.approx(-160 + 10 * math.log10(5), abs=0.01)
    flicker = model.phase_noise_estimate(1e3, 1e-16, 9e3, 1e-3, complex(-60, -1000 * math.sqrt(1 - 0.0036)))
    assert flicker == pytest.approx(value + 10, abs=0.01)


# ---------------------------------------------------------------------------
# Detector
# ---------------------------------------------------------------------------
def test_missing_detector_fails_plainly(tmp_path):
    with pytest.raises(MeasureError, match="does not exist yet"):
        model.detector_threshold(None, netlist=blockruns.ROOT / "ip" / "nodetector.spice")


# ---------------------------------------------------------------------------
# Block results
# ---------------------------------------------------------------------------
def test_settled_value_extrapolates_geometric_settling():
    samples = [100 - 24 * 0.6**k for k in range(3)]
    assert blockruns.settled_value(*samples) == pytest.approx(100)
    assert blockruns.settled_value(452.2, 452.2, 452.2) == 452.2
    with pytest.raises(MeasureError, match="do not settle"):
        blockruns.settled_value(100, 110, 125)
    with pytest.raises(MeasureError, match="do not settle"):
        blockruns.settled_value(100, 110, 105)


def staircase(levels, impedances, settle):
    """Staircase data whose pin voltage is Z I, with Re(Z) settling from
    settle ohm above its final value with a ratio of 0.5 every 18 periods."""
    points = 64
    time, level, drive = [], [], []
    start = 0.0
    for amplitude, impedance in zip(levels, impedances):
        ramp = np.arange(6 * points) / points * CYCLE + start
        hold = np.arange(60 * points + 1) / points * CYCLE + start + 6 * CYCLE
        time += [ramp, hold]
        level += [np.linspace(amplitude / 2, amplitude, ramp.size, endpoint=False), np.full(hold.size, amplitude)]
        for segment, offset in ((ramp, 0.0), (hold, settle * 0.5 ** ((hold - hold[0]) / (18 * CYCLE)))):
            phase = 2 * np.pi * chirp.F_CRYSTAL * segment
            # Z acting on A sin(wt) gives A (R sin(wt) + X cos(wt))
            drive.append(amplitude * ((impedance.real + offset) * np.sin(phase) + impedance.imag * np.cos(phase)))
        start = hold[-1] + CYCLE / points
    time = np.concatenate(time)
    return {
        "time": time,
        "v(level)": np.concatenate(level),
        "v(xin)": np.concatenate(drive) + 0.7,
        "v(xout)": np.full(time.size, 0.7),
    }


def test_core_levels_known_impedance():
    impedances = [complex(-450, -1100), complex(-100, -900)]
    data = staircase([10e-6, 1e-3], impedances, settle=-20.0)
    levels = blockruns.core_levels(data)
    assert [level.amplitude for level in levels] == pytest.approx([10e-6, 1e-3])
    assert levels[0].negative_resistance == pytest.approx(450, rel=1e-3)
    assert levels[1].negative_resistance == pytest.approx(100, rel=1e-3)
    assert levels[1].impedance.imag == pytest.approx(-900, rel=1e-3)
    assert levels[0].xin_bias == pytest.approx(0.7, abs=1e-6)


def test_core_levels_need_two_levels():
    data = staircase([10e-6], [complex(-450, -1100)], settle=0.0)
    with pytest.raises(MeasureError, match="need two or more"):
        blockruns.core_levels(data)


def test_garbled_staircase_file_fails():
    with pytest.raises(MeasureError):
        blockruns.read_run_data(CASES / "model_rn_garbled.dat", ["v(xin)", "v(xout)", "v(level)"])


def test_short_staircase_file_fails():
    with pytest.raises(MeasureError, match="before"):
        blockruns.read_run_data(CASES / "wrdata_small.txt", ["v(clk)"], stop=50e-6)


def test_missing_figure_fails():
    text = "r_xin_up = 4.1e+01\nr_xin_down = 4.5e+01\nr_xout_up = 4.1e+01\n"
    with pytest.raises(MeasureError, match="r_xout_down"):
        blockruns.driver_resistance(text)
    with pytest.raises(MeasureError, match="printed no rn_ohm"):
        blockruns.printed_figure("rn_ohm = nan\n", "rn_ohm", "rn")


def test_driver_resistance_counts_pull_downs_twice():
    text = "r_xin_up = 40\nr_xin_down = 70\nr_xout_up = 40\nr_xout_down = 70\n"
    assert blockruns.driver_resistance(text) == pytest.approx(60)


def test_pin_noise_known_answer():
    noise = blockruns.pin_noise(blockruns.read_ascii_raw(CASES / "model_noise_small.txt"))
    assert noise.total == pytest.approx(5e-17)
    assert noise.flicker == pytest.approx(1e-17)
    assert noise.resistors == pytest.approx(1e-18)
    assert noise.corner == pytest.approx(6e6)


def test_garbled_noise_fails():
    with pytest.raises(MeasureError):
        blockruns.read_ascii_raw(CASES / "model_noise_garbled.txt")
    variables = blockruns.read_ascii_raw(CASES / "model_noise_small.txt")
    silent = {name: (0.0 if name.startswith("onoise_r") else value) for name, value in variables.items()}
    silent["onoise_spectrum"] = math.sqrt(4.9e-17)
    with pytest.raises(MeasureError, match="poly resistors"):
        blockruns.pin_noise(silent)


def test_chirp_envelope_ends_at_the_injected_current():
    periods = chirp.linear_periods(54e6, 11e6)
    times, amplitudes = model.chirp_envelope(periods, 2, 1.8, 43.0)
    assert times.size == chirp.CODES
    assert times[-1] == pytest.approx(chirp.chirp_duration(periods, 2))
    assert amplitudes[-1] == pytest.approx(chirp.injected_current(periods, 2, 1.8, 43.0), rel=1e-9)


# ---------------------------------------------------------------------------
# Sweep table
# ---------------------------------------------------------------------------
def sweep_record(time_90_s):
    """The model record of the test case with every N filled in."""
    record = json.loads((CASES / "model_record.json").read_text())
    periods = record["periods_s"]
    record.update({
        "t_ci_s": [n * sum(periods) for n in model.NS],
        "im_a": [10e-6] * len(model.NS),
        "startup_90_s": [time_90_s] * len(model.NS),
    })
    return record


def test_sweep_rows_keep_failures(tmp_path, monkeypatch):
    from tobkick import sweep

    monkeypatch.setattr(sweep, "RECORDS", tmp_path)
    record = sweep_record(3.5e-3)
    (tmp_path / "tt.json").write_text(json.dumps(record))
    found = sweep.corner_cases("tt")
    assert len(found) == len(model.NS)
    assert all(row[5] is not None and row[6] is None for row in found)
    record["threshold_a"] = None
    (tmp_path / "tt.json").write_text(json.dumps(record))
    (tmp_path / "tt.log").write_text("rn_ohm = 452\nmodel: the detector is missing\n")
    missing = sweep.corner_cases("tt")
    assert all(row[5] is None and row[6] == "the detector is missing" for row in missing)
    assert sweep.verdict(None, 3.5e-3) == "not found, 90% over 3 ms"
    assert sweep.corner_cases("ss_1v62_m40")[0][6] == "the bench was not run"


def test_sweep_exit_follows_records_not_missed_rows(tmp_path, monkeypatch):
    from tobkick import sweep

    monkeypatch.setattr(sweep, "RECORDS", tmp_path)
    monkeypatch.setattr(sweep, "TABLE", tmp_path / "startup_sweep.rst")
    monkeypatch.setattr(sweep, "PLOT", tmp_path / "startup_sweep.png")
    monkeypatch.setattr(sweep, "ROOT", tmp_path)
    record = sweep_record(2.5e-3)
    for corner in sweep.CORNERS:
        (tmp_path / f"{corner}.json").write_text(json.dumps(record))
    # every corner has a whole record: the sweep passes whatever rows missed
    assert sweep.main(["--no-run"]) == 0
    assert "ss_1v62_m40" in (tmp_path / "startup_sweep.rst").read_text()
    # one corner without a record fails the sweep, and its rows stay listed
    (tmp_path / "ss_1v62_m40.json").unlink()
    assert sweep.main(["--no-run"]) == 1
    assert "the bench was not run" in (tmp_path / "startup_sweep.rst").read_text()
