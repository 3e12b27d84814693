"""Residue measurement."""

import pytest

from midrac import residue
from midrac.codes import UndefinedLevel
from midrac.waves import TableError

VDD = 1.8
T = 50e-9


def record(vin, decisions, gain=2.0, offset=0.0, h_mid=None, sign=1, hold=0.0, kick=0.0):
    """One synthetic conversion: P3 in cycle 1, P1I after."""
    # Each phase 2 gives gain*v - D*0.8 + offset, with one offset or one per cycle. The residue
    # moves by `hold` after phase 2 ends, and `kick` is the sampling edge's own step on the pins
    # and outputs. P1E falls 0.4 ns before P1 ends.
    offsets = offset if isinstance(offset, (list, tuple)) else [offset] * len(decisions)
    cols = {n: [] for n in ["time"] + residue.NAMES}
    v = vin
    t = 0.0

    def add(tt, **kw):
        cols["time"].append(tt)
        for n in residue.NAMES:
            cols[n].append(kw.get(n, cols[n][-1] if cols[n] else 0.0))

    add(0.0, vdd=VDD, vind=vin, outd=0.0)
    for k, d in enumerate(decisions):
        c0 = k * T
        p3 = VDD if k == 0 else 0.0
        hb = VDD if d == 1 else 0.0
        lb = VDD if d >= 0 else 0.0
        add(c0 + 5e-9, p1e=0.0, p3=0.0)
        add(c0 + 5.2e-9, p1e=VDD, p3=p3)
        add(c0 + 29.0e-9, p1e=VDD)
        add(c0 + 29.2e-9, p1e=0.0, vind=vin + kick, outd=v + kick)   # sampling instant ~29.1 ns
        add(c0 + 29.6e-9, p3=p3, h=cols["h"][-1], l=cols["l"][-1])
        add(c0 + 29.8e-9, p3=0.0, vind=vin, outd=v)
        add(c0 + 30.0e-9, h=hb, l=(h_mid if (h_mid is not None and k == 0) else lb))
        add(c0 + 30.6e-9, p2=0.0)
        add(c0 + 30.8e-9, p2=VDD)
        res = gain * v - sign * d * 0.8 + offsets[k]
        add(c0 + 40e-9, outd=res)                         # settled well before the end
        add(c0 + 54.3e-9, p2=VDD)
        add(c0 + 54.5e-9, p2=0.0)
        add(c0 + 54.8e-9, outd=res + hold)                # the held value, sampled next
        v = res + hold
    add(len(decisions) * T + 10e-9)
    return cols


def test_known_answer_is_zero_error_for_an_ideal_mdac():
    rows = residue.residues(record(0.3, [1, 0, 0, -1, 1]))
    assert [r[1] for r in rows] == [1, 2, 3, 4, 5]
    assert [r[3] for r in rows] == [1, 0, 0, -1, 1]
    assert rows[0][4] == pytest.approx(2 * 0.3 - 0.8)
    assert max(abs(r[5]) for r in rows) < 1e-9


def test_a_gain_error_shows_and_a_factor_two_would():
    rows = residue.residues(record(0.3, [1, 0, 0, -1, 1], gain=2.002))
    errs = [abs(r[5]) for r in rows]
    assert errs[0] == pytest.approx(0.002 * 0.3, rel=1e-6)   # cycle 1 from the pin input
    assert max(errs) < 0.005
    rows = residue.residues(record(0.3, [1, 0, 0, -1, 1], gain=4.0))
    assert max(abs(r[5]) for r in rows) > 0.5


def test_the_sampling_edge_step_is_not_read_as_the_input():
    # a 20 mV step that starts with the P1E edge: the input is the value before it
    rows = residue.residues(record(0.3, [1, 0, 0], kick=0.02))
    assert max(abs(r[5]) for r in rows) < 1e-9
    assert rows[0][2] == pytest.approx(0.3, abs=1e-12)


def test_a_swapped_reference_sign_shows():
    # An MDAC that adds D Vref instead of subtracting it is 1.6 V off in cycle 1.
    rows = residue.residues(record(0.3, [1, 0], sign=-1))
    assert rows[0][5] == pytest.approx(1.6, abs=1e-9)


def test_worst_error_in_both_orders():
    # unequal errors, the larger first and then last, and a larger negative one
    a = residue.report(residue.residues(record(0.3, [1, 0], offset=[0.004, 0.001])), 2)
    b = residue.report(residue.residues(record(0.3, [1, 0], offset=[0.001, 0.004])), 2)
    c = residue.report(residue.residues(record(-0.3, [-1, 0], offset=[0.001, -0.004])), 2)
    assert "max_err_mv = 4.000" in a and "max_err_mv = 4.000" in b and "max_err_mv = 4.000" in c
    assert "err_00_1_mv = 4.000" in a and "err_00_2_mv = 1.000" in a
    assert "err_00_1_mv = 1.000" in b and "err_00_2_mv = 4.000" in b


def test_held_step_shows_apart_from_the_phase_2_error():
    # the held value moves 3 mV after phase 2: the next cycle's input, not its error
    rows = residue.residues(record(0.3, [1, 0, 0], hold=0.003))
    assert max(abs(r[5]) for r in rows) < 1e-9
    assert residue.held_errors(rows) == pytest.approx([0.003, 0.003], abs=1e-9)
    lines = residue.report(rows, 3)
    assert "max_held_err_mv = 3.000" in lines and "max_err_mv = 0.000" in lines
    # and in the other sign, and unequal: the worst wins in either order
    rows = residue.residues(record(0.3, [1, 0, 0], hold=-0.002, offset=[0.0, 0.005, 0.0]))
    assert "max_err_mv = 5.000" in residue.report(rows, 3)


def test_decision_between_levels_fails():
    with pytest.raises(UndefinedLevel):
        residue.residues(record(0.3, [1, 0], h_mid=0.9))


def test_too_few_residues_and_missing_file_fail(tmp_path, monkeypatch):
    with pytest.raises(TableError):
        residue.report(residue.residues(record(0.3, [1])), 2)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert residue.main(["--expect", "1"]) == 1                     # no file


def write_table(path, cols):
    names = ["time"] + residue.NAMES
    rows = [" ".join(f"{cols[n][i]:.12e}" for n in names) for i in range(len(cols["time"]))]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    return rows


def test_whole_file_reads_and_garbled_line_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    cols = record(0.3, [1, 0, 0, -1, 1], offset=[0.0, 0.002, 0.0, 0.0, 0.0])
    rows = write_table(tmp_path / "residue.dat", cols)
    assert residue.main(["--expect", "5"]) == 0
    out = capsys.readouterr().out
    assert "max_err_mv = 2.000" in out and "residues = 5" in out
    assert residue.main(["--expect", "6"]) == 1                     # too few
    bad = rows[:]
    bad[len(bad) // 2] = bad[len(bad) // 2].replace("e", "x", 1)    # one field not a number
    (tmp_path / "residue.dat").write_text(" ".join(["time"] + residue.NAMES) + "\n" + "\n".join(bad) + "\n")
    assert residue.main(["--expect", "5"]) == 1
    short = rows[:]
    short[3] = " ".join(short[3].split()[:-1])                      # a field missing
    (tmp_path / "residue.dat").write_text(" ".join(["time"] + residue.NAMES) + "\n" + "\n".join(short) + "\n")
    assert residue.main(["--expect", "5"]) == 1
