# ---------------------------------------------------------------------------
# test_model.py : records, block runs and sweep of the model bench
# ---------------------------------------------------------------------------
import json
import math
from pathlib import Path

import numpy as np
import pytest

from tobkick import blockruns, chirp, model, startup
from tobkick.measure import MeasureError

CASES = Path(__file__).parent / "cases"
CYCLE = 1 / chirp.F_CRYSTAL


# ---------------------------------------------------------------------------
# Qualifier and records
# ---------------------------------------------------------------------------
def test_rtl_parameter(tmp_path):
    source = tmp_path / "qual.sv"
    source.write_text("module q #(\n  parameter int HANDOVER = 4800,\n  parameter int COUNT = 48\n);\nendmodule\n")
    assert model.rtl_parameter("HANDOVER", source) == 4800
    assert model.rtl_parameter("COUNT", source) == 48
    with pytest.raises(MeasureError, match="BOOST_DELAY"):
        model.rtl_parameter("BOOST_DELAY", source)
    with pytest.raises(MeasureError, match="cannot read"):
        model.rtl_parameter("HANDOVER", tmp_path / "missing.sv")


def test_compose_replace_needs_its_line(tmp_path):
    with pytest.raises(MeasureError, match="no line"):
        blockruns.compose("benches/model_rn.spice", None, "x", replace={".param nothing = 1": ".param nothing = 2"})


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


def test_settled_value_tolerance_takes_the_last_sample():
    with pytest.raises(MeasureError, match="do not settle"):
        blockruns.settled_value(-4159.3, -4162.1, -4167.5)
    assert blockruns.settled_value(-4159.3, -4162.1, -4167.5, tolerance=5e-3) == -4167.5
    with pytest.raises(MeasureError, match="do not settle"):
        blockruns.settled_value(-4000.0, -4100.0, -4300.0, tolerance=5e-3)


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


def test_core_levels_can_leave_the_reactance_unsettled():
    impedances = [complex(-450, -1100), complex(-100, -900)]
    data = staircase([10e-6, 1e-3], impedances, settle=-20.0)
    levels = blockruns.core_levels(data, settle_reactance=False)
    assert levels[0].negative_resistance == pytest.approx(450, rel=1e-3)
    assert levels[1].impedance.imag == pytest.approx(-900, rel=2e-2)
    assert levels[0].xout_swing > 0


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
        "dual": dual_section(),
    })
    return record


def dual_section():
    return {
        "rn": {"amplitude_a": [1e-6, 20e-3], "rn_ohm": [2060.0, 2060.0]},
        "threshold_a": 30e-6,
        "boost_delay_cycles": 24,
        "handover_cycles": 4800,
    }


def test_sweep_rows_keep_failures(tmp_path, monkeypatch):
    from tobkick import sweep

    monkeypatch.setattr(sweep, "RECORDS", tmp_path)
    record = sweep_record(3.5e-3)
    (tmp_path / "tt.json").write_text(json.dumps(record))
    found = sweep.corner_cases("tt")
    assert len(found) == len(model.NS)
    assert all(row[5] is not None and row[6] is not None and row[8] is None for row in found)
    del record["dual"]
    (tmp_path / "tt.json").write_text(json.dumps(record))
    (tmp_path / "tt.log").write_text("rn_ohm = 452\nmodel: the boost staircase is missing\n")
    missing = sweep.corner_cases("tt")
    assert all(row[5] is not None and row[6] is None and row[8] == "the boost staircase is missing" for row in missing)
    assert sweep.verdict(None, 3.0) == "not found"
    assert sweep.verdict(0.8e-3, 0.9) == "met"
    assert sweep.verdict(1.0e-3, 0.9) == "missed"
    assert sweep.corner_cases("ss_1v62_m40")[0][8] == "the bench was not run"


def test_record_dual_startup_matches_the_direct_call():
    record = json.loads((CASES / "model_record.json").read_text())
    record["dual"] = dual_section()
    result = model.case_dual_startup(record, 4)
    core = startup.RnCurve(record["rn"]["amplitude_a"], record["rn"]["rn_ohm"])
    boost = startup.RnCurve([1e-6, 20e-3], [2060.0, 2060.0])
    _, injected, t_ci = model.case_startup(record, 4)
    direct = startup.dual_startup(core, boost, injected, record["t_bias_s"], t_ci, record["t_release_s"],
                                (record["threshold_a"], 30e-6), 24, 4800)
    assert result == direct
    record["dual"]["threshold_a"] = None
    with pytest.raises(MeasureError, match="threshold_a"):
        model.case_dual_startup(record, 4)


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


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def test_command_line_prints_both_starts(tmp_path, capsys):
    record = sweep_record(3.5e-3)
    path = tmp_path / "model.json"
    path.write_text(json.dumps(record))
    assert model.main(["startup", "--data", str(path), "--n", "4"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == f"{record['corner']}, N = 4: 90% amplitude at 3.500 ms"
    assert lines[2] == f"startup_one_ms = {model.case_startup(record, 4)[0].time * 1e3:.4f}"
    assert lines[4] == f"startup_ms = {model.case_dual_startup(record, 4).time * 1e3:.4f}"
    assert len(lines) == 5
    assert model.main(["startup", "--data", str(path), "--n", "17"]) == 1
    assert capsys.readouterr().out == "model: N must be 1 to 16, not 17\n"
