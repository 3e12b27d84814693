import pytest

from midrac import residue
from midrac.codes import UndefinedLevel
from midrac.waves import TableError

VDD = 1.8
T = 50e-9


def record(vin, decisions, gain=2.0, offset=0.0, h_mid=None, sign=1):
    """One conversion: P3 in cycle 1, P1I after; each phase 2 gives gain*v - D*0.8 + offset.
    The residue settles within the phase; P1E falls 0.4 ns before P1 ends."""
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
        add(c0 + 29.2e-9, p1e=0.0)                       # sampling instant ~29.1 ns
        add(c0 + 29.6e-9, p3=p3, h=cols["h"][-1], l=cols["l"][-1])
        add(c0 + 29.8e-9, p3=0.0)
        add(c0 + 30.0e-9, h=hb, l=(h_mid if (h_mid is not None and k == 0) else lb))
        add(c0 + 30.6e-9, p2=0.0)
        add(c0 + 30.8e-9, p2=VDD)
        res = gain * v - sign * d * 0.8 + offset
        add(c0 + 40e-9, outd=res)                         # settled well before the end
        add(c0 + 54.3e-9, p2=VDD)
        add(c0 + 54.5e-9, p2=0.0)
        v = res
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


def test_a_swapped_reference_sign_shows():
    # An MDAC that adds D Vref instead of subtracting it is 1.6 V off in cycle 1.
    rows = residue.residues(record(0.3, [1, 0], sign=-1))
    assert rows[0][5] == pytest.approx(1.6, abs=1e-9)


def test_worst_error_in_both_orders():
    a = residue.report(residue.residues(record(0.3, [1, 0], offset=0.004)), 2)
    b = residue.report(residue.residues(record(-0.3, [-1, 0], offset=-0.004)), 2)
    assert "max_err_mv = 4.000" in a and "max_err_mv = 4.000" in b


def test_decision_between_levels_fails():
    with pytest.raises(UndefinedLevel):
        residue.residues(record(0.3, [1, 0], h_mid=0.9))


def test_too_few_residues_and_missing_file_fail(tmp_path, monkeypatch):
    with pytest.raises(TableError):
        residue.report(residue.residues(record(0.3, [1])), 2)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert residue.main(["--expect", "1"]) == 1
    (tmp_path / "residue.dat").write_text("time outd\n0 1\nx 2\n")
    assert residue.main(["--expect", "1"]) == 1
