# ---------------------------------------------------------------------------
# test_merge_fingers.py : known answers for the finger merge
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import merge_fingers  # noqa: E402

NETLIST = """* core, extracted
.subckt core VDD VSS IN OUT
X0 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X1 VSS IN OUT VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X2 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=1
X3 OUT VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X4 OUT IN VDD VDD sky130_fd_pr__pfet_01v8_hvt ad=0.5 pd=3 as=0.5 ps=3 w=3 l=0.15
X5 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X6 OUT VSS sky130_fd_pr__cap_mim_m3_1 l=38.58 w=38.58
Cw0 OUT VSS 1.5e-15
.ends core
"""


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def test_parallel_fingers_merge():
    merged = merge_fingers.merge(NETLIST.splitlines())
    found = devices(merged)
    assert len(found) == 5
    first = found[0]
    assert first[:6] == ["X0", "OUT", "IN", "VSS", "VSS", "sky130_fd_pr__nfet_01v8"]
    values = dict(word.split("=") for word in first[6:])
    assert float(values["w"]) == pytest.approx(6.0)
    assert float(values["nf"]) == 3
    assert float(values["ad"]) == pytest.approx(0.87)
    assert float(values["l"]) == pytest.approx(0.5)


def test_other_lengths_gates_and_lines_stay_apart():
    merged = merge_fingers.merge(NETLIST.splitlines())
    found = devices(merged)
    names = [device[0] for device in found]
    assert names == ["X0", "X2", "X3", "X4", "X6"]
    assert "Cw0 OUT VSS 1.5e-15" in merged
    assert merged[0] == "* core, extracted"
    assert merged[-1] == ".ends core"


def test_device_without_width_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(["X0 D G S B sky130_fd_pr__nfet_01v8 l=0.5 ad=0.1"])


def test_garbled_value_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(["X0 D G S B sky130_fd_pr__nfet_01v8 w=2u5 l=0.5"])


def test_netlist_without_mosfet_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing\n")
    assert merge_fingers.main(["merge_fingers.py", str(source), str(tmp_path / "out.spice")]) == 1
    assert merge_fingers.main(["merge_fingers.py", str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")]) == 1
