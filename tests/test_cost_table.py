# ---------------------------------------------------------------------------
# test_cost_table.py : known answers for the bench cost table
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import cost_table  # noqa: E402


def write_run(folder, bench, run, seconds):
    path = folder / "spec" / bench / run
    path.mkdir(parents=True)
    # the last analysis time of a log is the run's own
    text = f"noise\nTotal analysis time (seconds) = 0.5\nTotal analysis time (seconds) = {seconds}\n"
    (path / "run.log").write_text(text)


@pytest.mark.parametrize("order", [("xo", "clock"), ("clock", "xo")])
def test_known_answer_sorted_by_total(tmp_path, order):
    seconds = {"xo": [600.0, 1200.0], "clock": [100.0, 80.0, 120.0]}
    for bench in order:
        for index, value in enumerate(seconds[bench]):
            write_run(tmp_path, bench, f"run{index}", value)
    costs, quiet = cost_table.bench_costs(tmp_path)
    assert quiet == []
    assert costs["xo"] == pytest.approx([600.0, 1200.0])
    lines = cost_table.table(costs)
    assert lines[3].split() == ["xo", "2", "900.0", "30.0", "-", "-", "-"]
    assert lines[4].split() == ["clock", "3", "100.0", "5.0", "-", "-", "-"]
    assert lines[5].split() == ["all", "5", "35.0"]


def test_counts_are_means_a_run(tmp_path):
    for run, accepted in (("tt", 1000), ("ss", 3000)):
        path = tmp_path / "spec" / "xo" / run
        path.mkdir(parents=True)
        (path / "run.log").write_text(
            f"Transient iterations = 9\nAccepted timepoints = 5\n"
            f"Transient iterations = {accepted * 4}\nAccepted timepoints = {accepted}\n"
            f"Rejected timepoints = {accepted // 10}\nTotal analysis time (seconds) = 60\n"
        )
    means = cost_table.bench_counts(tmp_path)
    assert means["xo"] == {"accepted": 2000, "rejected": 200, "iterations": 8000}
    line = cost_table.table(cost_table.bench_costs(tmp_path)[0], means)[3]
    assert line.split() == ["xo", "2", "60.0", "2.0", "2000", "200", "8000"]


def test_log_without_time_fails(tmp_path):
    (tmp_path / "spec" / "xo" / "tt").mkdir(parents=True)
    (tmp_path / "spec" / "xo" / "tt" / "run.log").write_text("Total analysis time (seconds) = \n")
    with pytest.raises(ValueError):
        cost_table.bench_costs(tmp_path)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        cost_table.bench_costs(tmp_path / "nothing")
    assert cost_table.main(["cost_table.py", str(tmp_path / "nothing")]) == 1


def test_model_logs_add_up_and_faults_are_their_own_benches(tmp_path):
    model = tmp_path / "spec" / "model" / "tt"
    model.mkdir(parents=True)
    (model / "model_rn.log").write_text("Total analysis time (seconds) = 90\n")
    (model / "model_chirp.log").write_text("Total analysis time (seconds) = 300\n")
    (model / "model_ron.log").write_text("no statistics printed\n")
    (model / "command.log").write_text("Total analysis time (seconds) = 1000\n")
    fault = tmp_path / "faults" / "bias_resistor_double" / "run" / "spec" / "model" / "ss"
    fault.mkdir(parents=True)
    (fault / "model_chirp.log").write_text("Total analysis time (seconds) = 420\n")
    quiet_run = tmp_path / "spec" / "bias" / "tt"
    quiet_run.mkdir(parents=True)
    (quiet_run / "run.log").write_text("bias figures only\n")
    costs, quiet = cost_table.bench_costs(tmp_path)
    assert costs == {"model": [390.0], "fault bias_resistor_double": [420.0]}
    assert quiet == ["bias"]
    lines = cost_table.table(costs, None, quiet)
    assert lines[3].split()[:4] == ["fault", "bias_resistor_double", "1", "420.0"]
    assert lines[-1] == "Benches that print no analysis time: bias"


def test_bench_with_timed_and_untimed_runs_fails(tmp_path):
    for run, text in (("tt", "Total analysis time (seconds) = 5\n"), ("ss", "nothing\n")):
        path = tmp_path / "spec" / "xo" / run
        path.mkdir(parents=True)
        (path / "run.log").write_text(text)
    with pytest.raises(ValueError, match="others none"):
        cost_table.bench_costs(tmp_path)
