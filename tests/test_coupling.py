"""Coupling table of phase lines to differential pairs."""

import pytest

from midrac import coupling
from midrac.netlist import NetlistError

NETLIST = """* extracted
.subckt blk BP BN P1 VDD VSS
X0 BP P1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 BP P1 2e-16
Cw1 P1 BN 1.5e-16
Cw2 BP VSS 3e-15
Cw3 BN P1
+ 1e-16
Cw4 VSS VSS 1e-15
.ends blk
"""


def test_couplings_add_up_in_either_node_order():
    caps = coupling.couplings(NETLIST)
    assert coupling.between(caps, "P1", "BN") == pytest.approx(2.5e-16)
    assert coupling.between(caps, "BN", "P1") == pytest.approx(2.5e-16)
    assert coupling.between(caps, "BP", "P1") == pytest.approx(2e-16)


def test_a_net_to_itself_and_absent_pairs_count_nothing():
    caps = coupling.couplings(NETLIST)
    assert ("VSS", "VSS") not in caps
    assert coupling.between(caps, "P1", "VDD") == 0.0


def test_table_and_worst_difference():
    caps = coupling.couplings(NETLIST)
    rows = coupling.table(caps, ["P1", "VSS"], [("BP", "BN")])
    assert [row[:3] for row in rows] == [("P1", "BP", "BN"), ("VSS", "BP", "BN")]
    line, p, n, cp, cn = coupling.worst(rows)
    assert (line, cp, cn) == ("VSS", pytest.approx(3e-15), 0.0)


@pytest.mark.parametrize("bad", ["C0 A B\n", "C0 A B lots\n"])
def test_garbled_capacitors_fail(bad):
    with pytest.raises(NetlistError):
        coupling.couplings(bad)


def test_main_stops_where_a_pair_net_is_missing(tmp_path, capsys):
    path = tmp_path / "blk.spice"
    path.write_text(NETLIST)
    assert coupling.main([str(path)]) == 1
    assert "has no net" in capsys.readouterr().err


def test_main_prints_the_worst_difference(tmp_path, capsys):
    nets = {net for pair in coupling.SUBADC_PAIRS for net in pair}
    text = "".join(f"C{i} {net} VSS 1e-15\n" for i, net in enumerate(sorted(nets)))
    text += "Cx P1C xch_gp 3e-16\nCy P1C xch_gn 1e-16\n"
    path = tmp_path / "subadc.spice"
    path.write_text(text)
    assert coupling.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "worst: P1C to xch_gp/xch_gn" in out
    assert "worst_diff_ff = 0.2000" in out


def test_main_without_a_file_fails(tmp_path):
    assert coupling.main([str(tmp_path / "none.spice")]) == 1
    assert coupling.main([]) == 2
