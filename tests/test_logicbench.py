# ---------------------------------------------------------------------------
# test_logicbench.py : figures read from the logic bench logs
# ---------------------------------------------------------------------------
import pytest

from tobkick import logicbench
from tobkick.logicbench import BenchError

LOG = """seq_tb: seed 3, 40 cases, 75310 comparisons, done in 32, ready in 22
failures = 12
- Verilator: $finish at 1ms
"""


def test_count_known_answer():
    assert logicbench.read_count(LOG, "failures") == 12
    assert logicbench.read_count("unknown_outputs = 0\n", "unknown_outputs") == 0


def test_count_needs_its_own_name():
    with pytest.raises(BenchError):
        logicbench.read_count("seq_failures = 0\n", "failures")


@pytest.mark.parametrize("text", [
    "",
    "failures = \n",
    "failures = x\n",
    "failures = 1.5\n",
    "failures = -1\n",
    "failures = 0\nfailures = 0\n",
])
def test_missing_or_garbled_count_fails(text):
    with pytest.raises(BenchError):
        logicbench.read_count(text, "failures")


def test_failed_run_fails(tmp_path):
    with pytest.raises(BenchError):
        logicbench.run(["false"], tmp_path / "false.log")


def test_missing_tool_fails():
    with pytest.raises(BenchError):
        logicbench.require("nokit-simulator")
