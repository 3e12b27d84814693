"""Extracted netlist merging."""

import pytest

from midrac import netlist

CORE = """* extracted
.subckt core A B VDD VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=5 l=0.5
X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=2 ps=6 w=5 l=0.5
X2 A H B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.5
X3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.5
X4 A VSS sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X5 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
C0 A B 1e-15
.ends core
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_parallel_fingers_merge_in_either_orientation():
    out = devices(netlist.merge(CORE))
    gate_g = [d for d in out if d[2] == "G"]
    assert len(gate_g) == 1
    params = dict(w.split("=") for w in gate_g[0][6:])
    assert params["mult"] == "2" and params["m"] == "2"
    # junctions are the fingers' mean
    assert float(params["ad"]) == pytest.approx(2.0) and float(params["ps"]) == pytest.approx(6.0)


def test_other_gates_and_capacitors_stay_and_dummies_go():
    text = netlist.merge(CORE)
    out = devices(text)
    assert [d for d in out if d[2] == "H"]
    assert not [d for d in out if d[1:5] == ["VDD", "VDD", "VDD", "VDD"]]
    caps = [d for d in out if "cap_mim" in d[-3]]
    assert len(caps) == 1 and caps[0][1:3] == ["A", "VSS"]
    assert "C0 A B 1e-15" in text


def test_fingers_are_counted_before_and_after():
    # three channel fingers (the dummy aside) before and after the merge
    assert netlist.counts(netlist.merge(CORE)) == (3, 1)


def test_continuation_lines_are_joined():
    text = ".subckt c A\nX0 A G A VSS sky130_fd_pr__nfet_01v8\n+ w=1 l=0.15\n.ends c\n"
    assert netlist.logical_lines(text)[1].endswith("w=1 l=0.15")


@pytest.mark.parametrize("bad", [
    ".subckt c A\nX0 A sky130_fd_pr__nfet_01v8\n.ends c\n",
    "X0 A G B VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n",
    ".subckt c A\nX0 A G B VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=2\n.ends c\n",
    ".subckt c A\nX0 A G B VSS sky130_fd_pr__nfet_01v8 w=1 junk\n.ends c\n",
])
def test_garbled_netlists_fail(bad):
    with pytest.raises(netlist.NetlistError):
        netlist.merge(bad)


def test_main_fails_on_a_missing_file(tmp_path, capsys):
    assert netlist.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert "netlist:" in capsys.readouterr().err
