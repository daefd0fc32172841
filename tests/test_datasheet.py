# ---------------------------------------------------------------------------
# test_datasheet.py : known answers for the datasheet generator
# ---------------------------------------------------------------------------
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import datasheet  # noqa: E402
from tobkick.measure import MeasureError  # noqa: E402


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))


# ---------------------------------------------------------------------------
# Worst value of a row
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("pairs", [[(345.7, "ss"), (452.9, "tt")], [(452.9, "tt"), (345.7, "ss")]])
def test_worst_of_min_row_is_lowest(pairs):
    assert datasheet.worst({"name": "rn", "min": 240}, pairs) == (345.7, "ss")


@pytest.mark.parametrize("pairs", [[(367.5, "tt"), (462.6, "ff")], [(462.6, "ff"), (367.5, "tt")]])
def test_worst_of_max_row_is_highest(pairs):
    assert datasheet.worst({"name": "power", "max": 650}, pairs) == (462.6, "ff")


@pytest.mark.parametrize("pairs", [[(51.7, "tt"), (47.0, "ss")], [(47.0, "ss"), (51.7, "tt")]])
def test_worst_of_window_is_farthest_from_middle(pairs):
    assert datasheet.worst({"name": "duty", "min": 45, "max": 55}, pairs) == (47.0, "ss")


def test_row_without_limit_fails():
    with pytest.raises(MeasureError):
        datasheet.worst({"name": "x"}, [(1.0, "tt")])


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------
def test_values_read_by_row(tmp_path):
    path = tmp_path / "values.csv"
    write_values(path, ["rn,tt temp=27,452.9,ohm,schematic", "rn,ss temp=85,345.7,ohm,schematic"])
    values = datasheet.worst_values(path)
    assert values["rn"] == [(452.9, "tt temp=27"), (345.7, "ss temp=85")]


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    write_values(path, ["rn,tt temp=27,about 450,ohm,schematic"])
    with pytest.raises(MeasureError):
        datasheet.worst_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(MeasureError):
        datasheet.worst_values(tmp_path / "values.csv")


def test_report_without_spec_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"lock": {}}}))
    with pytest.raises(MeasureError):
        datasheet.report_items(datasheet.read_json(path))


def test_source_of_bench(tmp_path):
    core = tmp_path / "rn" / "tt"
    ring = tmp_path / "chirp" / "tt"
    core.mkdir(parents=True)
    ring.mkdir(parents=True)
    (core / "cells.spice").write_text("* xo_core, extracted by the project\n")
    (ring / "cells.spice").write_text("* ring\n")
    assert datasheet.bench_source(tmp_path, "rn") == "extracted core"
    assert datasheet.bench_source(tmp_path, "chirp") == "schematic"
    assert datasheet.bench_source(tmp_path, "model") == "model"
    with pytest.raises(MeasureError):
        datasheet.bench_source(tmp_path, "clock")


# ---------------------------------------------------------------------------
# Envelope of the start-up curve
# ---------------------------------------------------------------------------
def envelope_record():
    return {"envelope": {
        "chirp_start_s": 1e-6, "chirp_time_s": [0.0, 2e-6], "chirp_amplitude_a": [1e-7, 5e-6],
        "growth_start_s": 20e-6, "growth_time_s": [0.0, 1e-3], "growth_amplitude_a": [4e-6, 1e-3],
    }}


def test_envelope_times_start_from_en():
    chirp_time, chirp_current, growth_time, growth_current = datasheet.envelope_trace(envelope_record())
    assert chirp_time.tolist() == pytest.approx([1e-6, 3e-6])
    assert growth_time.tolist() == pytest.approx([20e-6, 1.02e-3])
    assert chirp_current.tolist() == pytest.approx([1e-7, 5e-6])
    assert growth_current.tolist() == pytest.approx([4e-6, 1e-3])


def test_envelope_without_growth_fails():
    record = envelope_record()
    del record["envelope"]["growth_time_s"]
    with pytest.raises(MeasureError, match="growth_time_s"):
        datasheet.envelope_trace(record)


def test_envelope_of_unequal_lengths_fails():
    record = envelope_record()
    record["envelope"]["chirp_amplitude_a"] = [1e-7]
    with pytest.raises(MeasureError, match="chirp envelope"):
        datasheet.envelope_trace(record)


def test_cell_text_escapes_markup():
    assert datasheet.rst_text("Negative resistance |R_N| at 2*f") == "Negative resistance \\|R_N\\| at 2\\*f"
