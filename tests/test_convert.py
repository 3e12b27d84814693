"""Converter bench measurement."""

import pytest

from midrac import convert
from midrac.codes import UndefinedLevel
from midrac.waves import TableError

VDD = 1.8
T = 50e-9          # clock period
CONV = 5 * T       # one conversion


def pulse(t0, t1, edge=0.2e-9):
    """Breakpoints of a 0 -> VDD -> 0 pulse as (time, value) pairs."""
    return [(t0, 0.0), (t0 + edge, VDD), (t1, VDD), (t1 + edge, 0.0)]


def record(vins, codes, t_rel=100e-9, dout_late=0.0):
    """A synthetic conversion record, one code a conversion."""
    points = {n: [(0.0, 0.0)] for n in convert.BITS + ["vind", "p3", "dvalid"]}
    points["rst_n"] = [(0.0, 0.0), (t_rel, 0.0), (t_rel + 0.2e-9, VDD)]
    t_end = 200e-9 + (len(vins) + 1) * CONV + 100e-9
    prev_v = 0.0
    for k, (v, c) in enumerate(zip(vins, codes)):
        c0 = 200e-9 + k * CONV                       # cycle 1 starts
        s = c0 + 30e-9                               # P3 falls here
        points["p3"] += pulse(c0 + 5e-9, s)
        # Step the input half-way through P3, so that a reader taking P3's rise gets the previous one
        points["vind"] += [(c0 + 15e-9, prev_v), (c0 + 15.2e-9, v)]
        prev_v = v
        r = c0 + CONV                                # DVALID with the next cycle 1
        points["dvalid"] += pulse(r, r + T)
        for i, b in enumerate(convert.BITS):
            bit = (c >> (5 - i)) & 1
            level = VDD if bit else 0.0
            points[b] += [(r + dout_late, points[b][-1][1]), (r + dout_late + 0.2e-9, level)]
    times = sorted({p[0] for pts in points.values() for p in pts} | {t_end})
    tab = {"time": times}
    for n, pts in points.items():
        xs = [p[0] for p in pts]
        ys = [p[1] for p in pts]
        col = []
        for t in times:
            j = max(i for i, x in enumerate(xs) if x <= t)
            if j + 1 < len(xs):
                x0, x1, y0, y1 = xs[j], xs[j + 1], ys[j], ys[j + 1]
                col.append(y0 + (y1 - y0) * (t - x0) / (x1 - x0) if x1 > x0 else y1)
            else:
                col.append(ys[j])
        tab[n] = col
    tab["vdd"] = [VDD] * len(times)
    return tab


def write(tab, path):
    names = list(tab)
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        for i in range(len(tab["time"])):
            f.write(" ".join(f"{tab[n][i]:.9e}" for n in names) + "\n")


def test_known_answer_codes_and_worst_error():
    vins = [-0.4, 0.1, 0.3]                 # ideal codes 15, 35, 43
    tab = record(vins, [15, 36, 41])        # errors 0, +1, -2
    convs = convert.conversions(tab)
    assert [c for _, _, c, _ in convs] == [15, 36, 41]
    assert [round(v, 6) for _, v, _, _ in convs] == vins   # the falling edge of P3
    lines = convert.report(convs, 3)
    assert "max_err_lsb = 2" in lines
    assert "err_01_lsb = 1" in lines and "err_02_lsb = -2" in lines


def test_worst_error_in_both_orders():
    a = convert.report(convert.conversions(record([0.0, 0.1], [34, 35])), 2)
    b = convert.report(convert.conversions(record([0.1, 0.0], [35, 34])), 2)
    assert "max_err_lsb = 3" in a and "max_err_lsb = 3" in b


def test_samples_before_reset_release_do_not_count():
    tab = record([0.0, 0.1], [31, 35], t_rel=300e-9)
    convs = convert.conversions(tab)
    assert [c for _, _, c, _ in convs] == [35]
    with pytest.raises(TableError):
        convert.report(convs, 2)           # fewer conversions than inputs fails


def test_dout_between_thresholds_fails():
    # DOUT still moving at the middle of DVALID: a level between the thresholds.
    tab = record([0.0], [31], dout_late=25e-9)
    with pytest.raises(UndefinedLevel):
        convert.conversions(tab)


def test_main_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    write(record([0.2, -0.2], [39, 23]), tmp_path / "convert.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert convert.main(["--inputs", "2"]) == 0
    out = capsys.readouterr().out
    assert "code_00 = 39" in out and "max_err_lsb = 0" in out


def test_main_fails_on_missing_and_garbled(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert convert.main(["--inputs", "1"]) == 1                 # no file
    (tmp_path / "convert.dat").write_text("time vind\n0 zero\n")
    assert convert.main(["--inputs", "1"]) == 1                 # garbled


def test_latency_window_follows_the_clock_period():
    tab = record([0.0, 0.1], [31, 35])                 # DVALID 4.4 periods of 50 ns after P3
    assert len(convert.conversions(tab, tclk=50e-9)) == 2
    assert len(convert.conversions(tab, tclk=33.3e-9)) == 2   # 6.6 periods: still inside
    assert convert.conversions(tab, tclk=20e-9) == []         # 11 periods: outside 3-8


def test_input_is_read_before_the_sampling_edge_kick():
    # The switches' edges kick the pins by 40 mV for 0.4 ns around P3's fall: that kick
    # is not the input the capacitors hold, and must not be read as it.
    tab = record([0.3], [43])
    s = 200e-9 + 30e-9                       # P3 starts to fall here (record())
    t = tab["time"]
    extra = [s - 1.5e-9, s - 0.3e-9, s - 0.1e-9, s + 0.3e-9, s + 0.5e-9]
    new_t = sorted(set(t) | set(extra))
    out = {"time": new_t}
    for n in tab:
        if n == "time":
            continue
        col = []
        for x in new_t:
            j = max(i for i, y in enumerate(t) if y <= x)
            if j + 1 < len(t) and t[j + 1] > t[j]:
                f = (x - t[j]) / (t[j + 1] - t[j])
                col.append(tab[n][j] + f * (tab[n][j + 1] - tab[n][j]))
            else:
                col.append(tab[n][j])
        out[n] = col
    out["vind"] = [v - 0.04 if s - 0.1e-9 <= x <= s + 0.3e-9 else v
                   for x, v in zip(new_t, out["vind"])]
    (_, vin, code, _), = convert.conversions(out)
    assert vin == pytest.approx(0.3, abs=1e-6)
    assert code == 43


def test_input_offset_known_answers():
    # Residue 2 mV above 2 Vin - D Vref is a 1 mV input-referred offset, in each region
    assert convert.input_offset(0.00625, 0.0145) == pytest.approx(1e-3)
    assert convert.input_offset(-0.39375, -0.7875 + 0.8 - 0.002) == pytest.approx(-1e-3)
    assert convert.input_offset(0.5, 1.0 - 0.8) == pytest.approx(0.0)
    assert convert.input_offset(0.1, None) is None


def test_input_offset_sign_follows_the_residue():
    low = convert.input_offset(0.00625, 0.0125 - 0.004)
    high = convert.input_offset(0.00625, 0.0125 + 0.004)
    assert low == pytest.approx(-2e-3) and high == pytest.approx(2e-3)


def test_residue_is_read_before_the_phase_2_edge_kick():
    # P2 falls after each sample; the output holds 100 mV until the edge, which kicks it to 130 mV
    tab = record([0.00625], [31])
    times = tab["time"]
    s = 200e-9 + 30e-9
    tf = s + 25e-9
    extra = [tf - 1e-9, tf, tf + 0.1e-9, tf + 0.2e-9, tf + 1e-9]
    times = sorted(set(times) | set(extra))
    def at(col, t):
        return convert.value_at(tab["time"], tab[col], t)
    new = {n: [at(n, t) for t in times] for n in tab if n != "time"}
    new["time"] = times
    new["p2"] = [VDD if s + 1e-9 <= t <= tf else (VDD * (1 - (t - tf) / 0.2e-9) if tf < t < tf + 0.2e-9 else 0.0)
                 for t in times]
    new["outd"] = [0.100 if t <= tf else 0.130 for t in times]
    (_, _, _, res), = convert.conversions(new)
    assert res == pytest.approx(0.100)
