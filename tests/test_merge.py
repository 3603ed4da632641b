import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "merge_parallel", Path(__file__).parents[1] / "layout" / "merge_parallel.py")
merge_parallel = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_parallel)

NETLIST = """* two fingers, one flipped, and a finger of another length
.subckt cell A B G VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.3 ps=3 w=0.42 l=0.15
X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=5
+ as=0.7 ps=7 w=0.42 l=0.15
X2 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.3
X3 A VSS sky130_fd_pr__cap_mim_m3_1 l=4 w=4
C0 A VSS 1.5f
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XF")]


def test_parallel_fingers_become_one_multiplied_device():
    merged = merge_parallel.merge(NETLIST)
    two, one = devices(merged)
    assert two[1:6] == ["A", "G", "B", "VSS", "sky130_fd_pr__nfet_01v8"]
    assert "mult=2" in two and "m=2" in two and "l=0.15" in two
    assert "l=0.3" in one and not any(word.startswith("m") for word in one[6:])


def test_junctions_keep_their_totals_across_a_flipped_finger():
    two = devices(merge_parallel.merge(NETLIST))[0]
    values = dict(word.split("=") for word in two[6:])
    # x1 runs b to a, so its source side adds to a
    assert 2 * float(values["ad"]) == pytest.approx(0.1 + 0.7)
    assert 2 * float(values["as"]) == pytest.approx(0.3 + 0.5)
    assert 2 * float(values["pd"]) == pytest.approx(1 + 7)


def test_other_lines_pass_unchanged():
    merged = merge_parallel.merge(NETLIST)
    assert "X3 A VSS sky130_fd_pr__cap_mim_m3_1 l=4 w=4" in merged
    assert "C0 A VSS 1.5f" in merged
    assert merged.index("XF1") < merged.index(".ends")


def test_a_multiplied_finger_is_refused():
    with pytest.raises(SystemExit):
        merge_parallel.merge(".subckt c A G\nX0 A G A A sky130_fd_pr__nfet_01v8 w=1 l=1 m=2\n.ends\n")
