"""Tester bench through DOUT."""

import os
import stat

import pytest

from midrac import innernets

from midrac import tester_bench as tb
from midrac.tester import ThresholdError, record_thresholds

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDD = 1.8


def converter_text(th_h, th_l, schedule=None, vdd=VDD, applied_offset=0.0, h_of=None, l_of=None,
                   levels=None, pins=None, dout_of=None):
    """ngspice's output for a converter with thresholds th_h, th_l (or decisions h_of(v), l_of(v)):
    the staircase as scheduled and the bisection run as the deck's control block runs it. Each
    read carries the sub-ADC's decisions of its own sample and, on DOUT, the previous sample's.
    levels: {sample: (h V, l V)} read at the sub-ADC instead of the converter's (DOUT follows);
    pins: {sample: (DOUT5..DOUT0, DVALID) V} read on the pins instead;
    dout_of: decisions (h, l) that reach DOUT in place of the sub-ADC's."""
    schedule = schedule or tb.schedule()
    h_of = h_of or (lambda v: v > th_h)
    l_of = l_of or (lambda v: v > th_l)
    levels = levels or {}
    pins = pins or {}
    w = tb.windows()
    lo_h, hi_h = w["h"]
    lo_l, hi_l = w["l"]
    lines = ["Note: noise that ngspice prints", "Doing analysis at TEMP = 27.000000"]
    pair = None
    for k, (kind, v) in enumerate(schedule):
        if kind == "bis_h":
            v = (lo_h + hi_h) / 2
        elif kind == "bis_l":
            v = (lo_l + hi_l) / 2
        h = vdd if h_of(v) else 3e-7
        l = vdd if l_of(v) else 3e-7
        h, l = levels.get(k, (h, l))
        out = (3e-9,) * 7 if pair is None else (3e-9,) * 4 + pair + (vdd,)
        out = pins.get(k, out)
        pair = (h, l) if dout_of is None else tuple(vdd if d else 3e-7 for d in dout_of(v))
        if kind == "bis_h":
            lo_h, hi_h = (lo_h, v) if h > vdd / 2 else (v, hi_h)
        elif kind == "bis_l":
            lo_l, hi_l = (lo_l, v) if l > vdd / 2 else (v, hi_l)
        text = " ".join(f"{x:.6g}" for x in (h, l) + out)
        lines.append(f"tester_sample {k} {kind} {v:.10g} {v + applied_offset:.10g} {text}")
    lines.append("tester_end")
    return "\n".join(lines) + "\n"


def figures_of(text, vdd=VDD):
    s = tb.schedule()
    records = tb.parse(text, len(s))
    tb.check_inputs(records, s)
    return tb.figures(records, vdd)


# ---- schedule and timing ------------------------------------------------------------------

def test_staircase_covers_the_window_in_equal_rising_steps():
    v = tb.staircase(0.2)
    assert len(v) == 25
    assert v[0] == pytest.approx(0.14) and v[-1] == pytest.approx(0.26)
    assert all(b - a == pytest.approx(0.005) for a, b in zip(v, v[1:]))
    assert tb.windows() == {"h": pytest.approx((0.14, 0.26)), "l": pytest.approx((-0.26, -0.14))}


def test_schedule_order_and_length():
    s = tb.schedule(warm=4, n_bisect=8, step=0.005)
    kinds = [k for k, _ in s]
    assert kinds[:4] == ["warm"] * 4
    assert kinds[4:29] == ["stair_h"] * 25 and kinds[29:54] == ["stair_l"] * 25
    assert kinds[54:] == ["bis_h", "bis_l"] * 8
    assert [v for _, v in s[4:29]] == pytest.approx(tb.staircase(0.2))
    assert [v for _, v in s[29:54]] == pytest.approx(tb.staircase(-0.2))
    # about 3.5 us of simulated time against the plan's 10 us a corner
    assert tb.read_time(len(s) - 1) == pytest.approx(3.495e-6)


def test_reads_fall_in_phase_2_after_the_strobe():
    for k in (0, 1, 69):
        t = tb.read_time(k)
        clk_fall = tb.TDEL + k * tb.TCLK + tb.TCLK / 2
        assert clk_fall + 10e-9 <= t <= clk_fall + tb.TCLK / 2 - 5e-9


# ---- deck ---------------------------------------------------------------------------------

def template():
    with open(os.path.join(ROOT, tb.TEMPLATE)) as f:
        return f.read()


def test_deck_includes_the_corner_and_fills_the_template(tmp_path):
    s = tb.schedule()
    root = project(tmp_path)
    d = tb.deck(template(), "/run/header.spice", "/run/cells.spice", root, s,
                "/run/midrac_logic_if.spice")
    lines = d.splitlines()
    assert lines[0].startswith("* tester")
    assert ".include /run/header.spice" in lines[:5] and ".include /run/cells.spice" in lines[:5]
    assert f".include {root}/analog/midrac.spice" in lines
    assert f".include {root}/analog/midrac_subadc.spice" not in lines   # a drawn cell, from signoff
    assert ".include /run/midrac_logic_if.spice" in lines
    assert f".include {root}/analog/midrac_logic_if.spice" not in lines
    assert "set inner_nets = ( xdut.xana.xcore.xp xdut.xana.xcore.xn xdut.xana.xcore.cmc )" in lines
    assert any(line.startswith(f"shell PYTHONPATH={root} python3 -m midrac.innernets") for line in lines)
    assert lines.index("  quit 1") < lines.index("set xtrtol=7")        # the check runs first
    assert "set xtrtol=7" in lines
    assert any(line.startswith("XDUT ") and line.endswith(" midrac") for line in lines)
    assert "VTST tst_src 0 {vdd}" in lines                               # test mode from t = 0
    assert f"VD vd_raw 0 dc {s[0][1]:.6f}" in lines
    assert ".param tclk=5.000000e-08 tdel=5.000000e-09" in lines
    assert "set num_threads=1" in lines
    assert not any(line.startswith(".param vdd") for line in lines)   # the corner sets vdd
    assert sum(line.startswith("stop when time = ") for line in lines) == len(s)
    assert sum(line == "resume" for line in lines) == len(s) - 1
    alters = [line for line in lines if line.startswith("let vin = ")]
    assert alters[4:54] == [f"let vin = {v:.6f}" for _, v in s[4:54]]   # sample k: alters[k]
    assert lines[-2:] == [".endc", ".end"]


def test_deck_refuses_a_template_with_its_own_control_block_or_an_unknown_placeholder():
    s = tb.schedule()
    with pytest.raises(tb.BenchError):
        tb.deck(template() + ".control\n.endc\n", "h", "n", "/p", s, "b")
    with pytest.raises(tb.BenchError):
        tb.deck(template() + "R1 a b $RLOAD\n", "h", "n", "/p", s, "b")
    with pytest.raises(tb.BenchError, match="does not include"):
        tb.deck(template().replace("midrac_logic_if", "midrac_logic_xx"), "h", "n", "/p", s, "b")


# ---- reading ngspice's output -------------------------------------------------------------

def test_known_thresholds_end_to_end():
    f = figures_of(converter_text(0.2031, -0.1962))
    # staircase: last 0 at 200, first 1 at 205 -> 202.5; last 0 at -200, first 1 at -195 -> -197.5
    assert f["th_h_mv"] == pytest.approx(202.5, abs=1e-6)
    assert f["th_l_mv"] == pytest.approx(-197.5, abs=1e-6)
    # bisection: within 120 mV / 2**8 / 2 of the converter's value
    assert f["tr_h_mv"] == pytest.approx(203.1, abs=0.24)
    assert f["tr_l_mv"] == pytest.approx(-196.2, abs=0.24)
    assert f["err_h_mv"] == pytest.approx(f["th_h_mv"] - f["tr_h_mv"])
    assert f["err_l_mv"] == pytest.approx(f["th_l_mv"] - f["tr_l_mv"])
    assert f["max_err_mv"] == pytest.approx(max(abs(f["err_h_mv"]), abs(f["err_l_mv"])))
    assert f["max_err_mv"] <= 2.5


def test_the_worse_threshold_sets_max_err_in_both_orders():
    # H's error the larger: threshold 2.0 mV below the staircase's estimate, L's 0.5 mV
    f = figures_of(converter_text(0.2005, -0.1970))
    assert abs(f["err_h_mv"]) > abs(f["err_l_mv"])
    assert f["max_err_mv"] == pytest.approx(abs(f["err_h_mv"]))
    assert f["max_err_mv"] == pytest.approx(2.0, abs=0.25)
    # L's the larger
    f = figures_of(converter_text(0.2020, -0.1995))
    assert abs(f["err_l_mv"]) > abs(f["err_h_mv"])
    assert f["max_err_mv"] == pytest.approx(abs(f["err_l_mv"]))
    assert f["max_err_mv"] == pytest.approx(2.0, abs=0.25)


def test_swapped_input_polarity_fails():
    # the input wired the other way round: the comparators see -vin
    with pytest.raises(ThresholdError):
        figures_of(converter_text(0, 0, h_of=lambda v: -v > 0.2, l_of=lambda v: -v > -0.2))


def test_swapped_output_polarity_fails():
    # H and L read inverted (QB for Q)
    with pytest.raises(ThresholdError, match="polarity"):
        figures_of(converter_text(0, 0, h_of=lambda v: v < 0.2, l_of=lambda v: v < -0.2))


def test_swapped_outputs_fail():
    # H and L read from each other's comparator: neither window holds a transition
    with pytest.raises(ThresholdError, match="no transition"):
        figures_of(converter_text(0, 0, h_of=lambda v: v > -0.2, l_of=lambda v: v > 0.2))


def test_a_level_between_the_rails_fails():
    s = tb.schedule()
    k_stair = next(k for k, (kind, _) in enumerate(s) if kind == "stair_h")
    k_bis = next(k for k, (kind, _) in enumerate(s) if kind == "bis_l")
    for k in (k_stair, k_bis):
        with pytest.raises(ThresholdError):
            figures_of(converter_text(0.2, -0.2, levels={k: (0.9, 0.9)}))


def test_the_staircase_reads_dout_one_sample_late():
    s = tb.schedule()
    records = tb.parse(converter_text(0.2031, -0.1962), len(s))
    steps = tb.tester_steps(records, VDD)
    assert len(steps) == 50
    assert [w for w, *_ in steps] == ["h"] * 25 + ["l"] * 25
    k = next(k for k, (kind, _) in enumerate(s) if kind == "stair_h")
    assert steps[0][1] == pytest.approx(records[k][1])
    # the step at 0.205 V reads H1 = 1 only from the next sample's DOUT
    assert steps[13] == ("h", pytest.approx(0.205), "000011", "1")
    assert records[k + 13][5][4] < VDD / 2 < records[k + 14][5][4]


def test_a_dout_level_between_the_thresholds_fails():
    s = tb.schedule()
    k = next(k for k, (kind, _) in enumerate(s) if kind == "stair_l") + 3
    for pin, name in ((4, "DOUT1"), (5, "DOUT0"), (6, "DVALID")):
        levels = [3e-9] * 4 + [3e-9, VDD, VDD]
        levels[pin] = 0.5 * VDD
        with pytest.raises(ThresholdError, match=f"{name} between the logic thresholds"):
            figures_of(converter_text(0.2, -0.2, pins={k: tuple(levels)}))


def test_dvalid_low_or_a_code_on_dout_fails():
    s = tb.schedule()
    k = next(k for k, (kind, _) in enumerate(s) if kind == "stair_h") + 2
    with pytest.raises(ThresholdError, match="DVALID low"):
        figures_of(converter_text(0.2, -0.2, pins={k: (3e-9,) * 5 + (VDD, 3e-9)}))
    with pytest.raises(ThresholdError, match="not the test-mode output"):
        figures_of(converter_text(0.2, -0.2, pins={k: (3e-9, VDD) + (3e-9,) * 3 + (VDD, VDD)}))


def test_the_staircase_and_the_bisection_are_independent():
    # DOUT's decisions 10 mV above the sub-ADC's: only the tester's estimate follows them
    f = figures_of(converter_text(0.2031, -0.1962, dout_of=lambda v: (v > 0.2131, v > -0.1862)))
    assert f["th_h_mv"] == pytest.approx(212.5) and f["th_l_mv"] == pytest.approx(-187.5)
    assert f["tr_h_mv"] == pytest.approx(203.1, abs=0.24)
    assert f["tr_l_mv"] == pytest.approx(-196.2, abs=0.24)
    assert f["max_err_mv"] == pytest.approx(9.4, abs=0.3)


def test_boundary_copy_links_the_image(tmp_path):
    root = project(tmp_path)
    folder = tmp_path / "run"
    folder.mkdir()
    path = tb.boundary_copy(root, str(folder))
    text = open(path).read()
    assert 'sim_args=["./midrac_logic_cosim.vvp"]' in text
    assert "$ROOT" not in text
    assert os.path.realpath(folder / "midrac_logic_cosim.vvp") == \
        os.path.join(root, "build", "logic", "midrac_logic_cosim.vvp")
    tb.boundary_copy(root, str(folder))                                  # again, over the link
    with open(os.path.join(root, tb.BOUNDARY), "a") as f:
        f.write('.model other d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/b.vvp"]\n')
    with pytest.raises(tb.BenchError, match="one Icarus image"):
        tb.boundary_copy(root, str(folder))


def test_a_garbled_line_fails():
    good = converter_text(0.2, -0.2)
    for bad in ("tester_sample 7 stair_h 0.175 0.175 1.8e-07 nonsense",
                "tester_sample 7 stair_h 0.175 0.175",
                "tester_sample 7 stairs 0.175 0.175 1.8 1.8",
                "tester_sample 7 stair_h 0.175 0.175 nan 1.8"):
        lines = good.splitlines()
        k = next(i for i, line in enumerate(lines) if line.startswith("tester_sample 7 "))
        lines[k] = bad
        with pytest.raises(tb.BenchError):
            figures_of("\n".join(lines))


def test_a_missing_repeated_or_extra_sample_or_no_end_fails():
    good = converter_text(0.2, -0.2)
    lines = good.splitlines()
    k = next(i for i, line in enumerate(lines) if line.startswith("tester_sample 30 "))
    with pytest.raises(tb.BenchError, match="missing"):
        figures_of("\n".join(lines[:k] + lines[k + 1:]))
    with pytest.raises(tb.BenchError, match="twice"):
        figures_of("\n".join(lines[:k] + [lines[k]] + lines[k:]))
    with pytest.raises(tb.BenchError, match="beyond"):
        figures_of(good + "tester_sample 999 bis_l -0.2 -0.2 0 0 0 0 0 0 0 0 0\n")
    with pytest.raises(tb.BenchError, match="end"):
        figures_of(good.replace("tester_end", ""))
    with pytest.raises(tb.BenchError):
        figures_of("")


def test_an_input_that_did_not_reach_the_converter_fails():
    with pytest.raises(tb.BenchError, match="applied"):
        figures_of(converter_text(0.2, -0.2, applied_offset=0.002))


def test_bracket_known_and_refused():
    assert tb.bracket([0.2, 0.23, 0.215], [0, 1, 1], 0.14, 0.26) == pytest.approx(0.2075)
    with pytest.raises(ThresholdError):                  # never read a 1: no threshold inside
        tb.bracket([0.2, 0.23, 0.245], [0, 0, 0], 0.14, 0.26)
    with pytest.raises(ThresholdError):                  # a 1 below a 0
        tb.bracket([0.2, 0.23], [1, 0], 0.14, 0.26)
    with pytest.raises(ThresholdError):
        tb.bracket([0.2, 0.23], [0, 2], 0.14, 0.26)


def test_logic_levels():
    assert tb.logic(0.1, 1.62) == 0 and tb.logic(1.6, 1.62) == 1
    assert tb.logic(0.81, 1.62) == 2 and tb.logic(0.4, 1.62) == 2


# ---- the command --------------------------------------------------------------------------

def fake_ngspice(tmp_path, body):
    path = tmp_path / "fake_ngspice"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return str(path)


def project(tmp_path):
    """A root with the template, the logic boundary and a stand-in for the Icarus image."""
    root = tmp_path / "proj"
    for rel in (tb.TEMPLATE, tb.BOUNDARY, innernets.CHECK):
        (root / rel).parent.mkdir(parents=True, exist_ok=True)
        (root / rel).write_text(open(os.path.join(ROOT, rel)).read())
    (root / "build" / "logic").mkdir(parents=True)
    (root / "build" / "logic" / "midrac_logic_cosim.vvp").write_text("image\n")
    return str(root)


def signoff_env(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    (run / "header.spice").write_text("* corner\n.param vdd=1.8\n")
    (run / "cells.spice").write_text("* cells\n")
    return {"SIGNOFF_DIR": str(run), "SIGNOFF_HEADER": str(run / "header.spice"),
            "SIGNOFF_NETLIST": str(run / "cells.spice"), "SIGNOFF_VDD": "1.8"}


def test_run_writes_the_deck_and_reads_ngspice(tmp_path):
    env = signoff_env(tmp_path)
    canned = tmp_path / "out.txt"
    canned.write_text(converter_text(0.2031, -0.1962))
    f = tb.run(env, root=project(tmp_path), ngspice=fake_ngspice(tmp_path, f"cat {canned}"))
    assert f["th_h_mv"] == pytest.approx(202.5, abs=1e-6)
    assert f["sim_time_us"] == pytest.approx(3.496)
    folder = env["SIGNOFF_DIR"]
    assert os.path.isfile(os.path.join(folder, "tester.sp"))
    assert "set ngbehavior=hsa" in open(os.path.join(folder, ".spiceinit")).read()
    assert os.path.islink(os.path.join(folder, "midrac_logic_cosim.vvp"))
    record = open(os.path.join(folder, "tester.rec")).read()
    assert record.splitlines()[-1] == "end 50"
    assert record_thresholds(record) == pytest.approx((0.2025, -0.1975))


def test_run_fails_on_a_missing_file_or_a_failed_simulation(tmp_path):
    env = signoff_env(tmp_path)
    root = project(tmp_path)
    ok = fake_ngspice(tmp_path, "echo tester_end")
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        bad = dict(env, **{key: env[key] + ".missing"})
        with pytest.raises(tb.BenchError, match="no file"):
            tb.run(bad, root=root, ngspice=ok)
    with pytest.raises(tb.BenchError, match="not set"):
        tb.run({k: v for k, v in env.items() if k != "SIGNOFF_DIR"}, root=root, ngspice=ok)
    with pytest.raises(tb.BenchError, match="cannot read"):           # no template
        tb.run(env, root=str(tmp_path), ngspice=ok)
    with pytest.raises(tb.BenchError, match="exited"):
        tb.run(env, root=root, ngspice=fake_ngspice(tmp_path, "echo tester_end; exit 1"))
    with pytest.raises(tb.BenchError, match="missing"):
        tb.run(env, root=root, ngspice=ok)
    os.remove(os.path.join(root, "build", "logic", "midrac_logic_cosim.vvp"))
    with pytest.raises(tb.BenchError, match="make logic"):                 # no Icarus image
        tb.run(env, root=root, ngspice=ok)


def test_main_prints_no_figure_when_it_fails(tmp_path, monkeypatch, capsys):
    env = signoff_env(tmp_path)
    os.remove(env["SIGNOFF_HEADER"])
    for k, v in env.items():
        monkeypatch.setenv(k, v)
    monkeypatch.chdir(ROOT)
    assert tb.main([]) == 1
    out = capsys.readouterr()
    assert out.out == ""
    assert "no file" in out.err
