"""Model bench."""

import os
import shutil

import pytest

from midrac import model_bench as mb
from midrac.codes import ideal_code
from midrac.sndr import sndr_db
from midrac.tester import ThresholdError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDD = 1.8
TCLK = 50e-9
TDEL = 5e-9


# Schedule

def test_schedule_holds_fit_held_out_and_bisection():
    samples = mb.schedule()
    kinds = [k for k, _ in samples]
    assert kinds[:mb.WARM] == ["warm"] * mb.WARM
    assert kinds.count("fit") == len(mb.FIT) and kinds.count("held") == len(mb.HELD)
    assert kinds.count("bis_h") == kinds.count("bis_l") == mb.BISECT
    assert all(v is None for k, v in samples if k.startswith("bis"))


def test_fit_and_held_out_inputs_differ_and_cover_every_decision():
    assert not set(mb.FIT) & set(mb.HELD)
    for inputs in (mb.FIT, mb.HELD):
        decisions = {(v > 0.2) + (v > -0.2) - 1 for v in inputs}
        assert decisions == {-1, 0, 1}
        assert all(abs(abs(v) - 0.2) >= 0.06 - 1e-9 for v in inputs)


def test_run_stays_short():
    # about 1.7 us of simulated time
    assert mb.read_time(len(mb.schedule()) - 1) < 2e-6


# Deck

def test_deck_fills_every_placeholder():
    template = open(os.path.join(ROOT, mb.TEMPLATE)).read()
    text = mb.deck(template, "/h.spice", "/n.spice", ROOT, mb.schedule(), "t.dat")
    lines = text.splitlines()
    assert lines[0].startswith("* model_residue")
    assert lines[2:4] == [".include /h.spice", ".include /n.spice"]
    assert "$ROOT" not in text and "$TCLK" not in text and "$TSTOP" not in text
    assert text.count("stop when time") == len(mb.schedule())
    assert "wrdata t.dat outd vind clk p1e p2 h l vdd" in text


def test_deck_refuses_a_template_with_its_own_control_block():
    with pytest.raises(mb.BenchError):
        mb.deck("* t\n.control\n.endc\n", "h", "n", ROOT, mb.schedule(), "t.dat")


def test_deck_refuses_an_unknown_placeholder():
    with pytest.raises(mb.BenchError):
        mb.deck("* t\nV1 a 0 $OTHER\n", "h", "n", ROOT, mb.schedule(), "t.dat")


# ngspice output

def output(samples, h_at=0.2, l_at=-0.2):
    lines = []
    for k, (kind, v) in enumerate(samples):
        v = {"bis_h": 0.2 + 0.01 * (-1) ** k, "bis_l": -0.2 + 0.01 * (-1) ** k}.get(kind, v)
        h = VDD if v > h_at else 0.0
        l = VDD if v > l_at else 0.0
        lines.append(f"model_sample {k} {kind} {v} {v} {h} {l}")
    return "\n".join(lines + ["model_end"])


def test_parse_reads_every_sample():
    samples = mb.schedule()
    records = mb.parse(output(samples), len(samples))
    assert [r[0] for r in records] == [k for k, _ in samples]
    mb.check_inputs(records, samples)


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("model_end", ""),
    lambda t: t.replace("model_sample 5 ", "model_sample 5 fit x "),
    lambda t: t.replace("model_sample 7 ", "model_sample 77 "),
    lambda t: t + "\nmodel_sample 3 warm 0 0 0 0",
    lambda t: "\n".join(ln for ln in t.splitlines() if not ln.startswith("model_sample 9 ")),
    lambda t: t.replace("model_sample 4 fit -0.75 -0.75", "model_sample 4 fit -0.75 nan"),
])
def test_parse_refuses_garbled_output(edit):
    samples = mb.schedule()
    with pytest.raises(mb.BenchError):
        mb.parse(edit(output(samples)), len(samples))


def test_check_inputs_refuses_an_input_not_applied():
    samples = mb.schedule()
    records = mb.parse(output(samples), len(samples))
    records[5] = records[5][:2] + (records[5][2] + 2e-3,) + records[5][3:]
    with pytest.raises(mb.BenchError):
        mb.check_inputs(records, samples)


def bisection(threshold, kind, steps=6):
    low, high = mb.windows()[kind[-1]]
    out = []
    for _ in range(steps):
        mid = 0.5 * (low + high)
        bit = mid > threshold
        out.append((kind, mid, mid, VDD * bit, VDD * bit))
        if bit:
            high = mid
        else:
            low = mid
    return out


def test_thresholds_from_the_bisection_either_sign():
    records = bisection(0.2137, "bis_h") + bisection(-0.1862, "bis_l")
    th_h, th_l = mb.thresholds(records, VDD)
    assert th_h == pytest.approx(0.2137, abs=1e-3)
    assert th_l == pytest.approx(-0.1862, abs=1e-3)


def test_thresholds_refuse_a_bisection_that_never_turns():
    records = bisection(0.5, "bis_h") + bisection(-0.1862, "bis_l")
    with pytest.raises(ThresholdError):
        mb.thresholds(records, VDD)


# Residues and timing from the waveforms

def table(samples, residues, decisions, drop_p2_fall=None):
    """A waveform table on a 0.05 ns grid: CLK, P1E, P2, H, L, the input and the output."""
    n = len(samples)
    t_end = TDEL + (n + 1) * TCLK
    steps = int(t_end / 0.05e-9)
    tab = {name: [] for name in ["time"] + mb.COLUMNS}
    for i in range(steps):
        t = i * 0.05e-9
        k = int((t - TDEL) // TCLK)
        phase = (t - TDEL) - k * TCLK
        clk = VDD if 0 <= phase < TCLK / 2 and t >= TDEL else 0.0
        p1e = VDD if 5.5e-9 <= phase < TCLK / 2 + 4.6e-9 else 0.0
        in_p2 = phase >= TCLK / 2 + 5.9e-9 or phase < 4.6e-9
        if drop_p2_fall is not None and k == drop_p2_fall + 1:
            in_p2 = True
        p2 = VDD if in_p2 and t > TDEL + TCLK / 2 else 0.0
        j = k if phase >= TCLK / 2 else k - 1     # the sample whose phase 2 runs
        out = 0.0
        if 0 <= j < n and in_p2:
            since = phase - (TCLK / 2 + 5.9e-9) if phase >= TCLK / 2 else phase + TCLK / 2 - 5.9e-9
            out = residues[j] * min(1.0, since / 4e-9)
        m = k if phase < TCLK / 2 + 15e-9 else k + 1
        vin = samples[min(max(m, 0), n - 1)][1] or 0.0
        d = decisions[j] if 0 <= j < n else 0
        tab["time"].append(t)
        for name, v in (("outd", out), ("vind", vin), ("clk", clk), ("p1e", p1e), ("p2", p2),
                        ("h", VDD * (d == 1)), ("l", VDD * (d >= 0)), ("vdd", VDD)):
            tab[name].append(v)
    return tab


SAMPLES = [("warm", 0.5), ("fit", -0.55), ("held", 0.08), ("fit", 0.55)]
RESIDUES = [0.2, -0.3, 0.16, 0.3]
DECISIONS = [1, -1, 0, 1]


def test_phases_read_input_decision_residue_and_timing():
    rows, timing = mb.phases(table(SAMPLES, RESIDUES, DECISIONS), SAMPLES)
    assert [(r[0], r[2]) for r in rows] == [(k, d) for (k, _), d in zip(SAMPLES, DECISIONS)]
    for (kind, vin), res, row in zip(SAMPLES, RESIDUES, rows):
        assert row[1] == pytest.approx(vin)
        assert row[3] == pytest.approx(res)
        times, values = row[4]
        assert times[0] == pytest.approx(0.0, abs=0.06e-9)
        assert values[-1] == pytest.approx(res)
    assert timing["sample"] == pytest.approx(4.6e-9, abs=0.06e-9)
    assert timing["p2_rise"] == pytest.approx(5.9e-9, abs=0.06e-9)
    assert timing["p2_fall"] == pytest.approx(4.6e-9, abs=0.06e-9)


def test_phases_refuse_a_missing_edge():
    with pytest.raises(mb.BenchError):
        mb.phases(table(SAMPLES, RESIDUES, DECISIONS, drop_p2_fall=2), SAMPLES)


# Noise and codes

def test_noise_from_the_deck_output():
    text = "cunit_ff = 2.0e+02\nin_noise_mv = 2.973039e-01\n"
    assert mb.noise_from(text) == pytest.approx(0.2973039e-3)


@pytest.mark.parametrize("text", ["", "in_noise_mv = nan\n", "in_noise_mv = x\n",
                                  "in_noise_mv = 0.3\nin_noise_mv = 0.3\n", "in_noise_mv = -0.3\n"])
def test_noise_refuses_a_missing_or_garbled_figure(text):
    with pytest.raises(mb.BenchError):
        mb.noise_from(text)


def test_codes_in_order():
    text = "tone: 4 codes\ntone_code 1 40\ntone_code 0 3\ntone_code 3 62\ntone_code 2 0\n"
    assert mb.codes_from(text, 4) == [3, 40, 0, 62]


@pytest.mark.parametrize("text", [
    "tone_code 0 3\ntone_code 1 4\ntone_code 2 5\n",
    "tone_code 0 3\ntone_code 1 4\ntone_code 2 5\ntone_code 2 5\ntone_code 3 1\n",
    "tone_code 0 3\ntone_code 1 4\ntone_code 2 63\ntone_code 3 1\n",
    "tone_code 0 3\ntone_code 1 x\ntone_code 2 5\ntone_code 3 1\n",
])
def test_codes_refuse_a_missing_or_garbled_record(text):
    with pytest.raises(mb.BenchError):
        mb.codes_from(text, 4)


# The model and the logic in Icarus

IDEAL = {"GS": 2.0, "GD": 1.0, "VO": 0.0, "TH_H": 0.2, "TH_L": -0.2, "SR": 0.3, "TAU": 1.4,
         "T_SAMPLE": 4.6, "T_P2_RISE": 5.9, "T_P2_FALL": 4.6, "NOISE": 0.0, "SEED": 1,
         "AMPLITUDE": mb.AMPLITUDE, "BIN": 109, "POINTS": 256}

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="no iverilog")


@needs_icarus
def test_ideal_model_gives_the_ideal_sndr(tmp_path):
    codes = mb.tone_run(ROOT, str(tmp_path), IDEAL)
    ideal = [ideal_code(mb.AMPLITUDE * __import__("math").sin(2 * 3.141592653589793 * 109 * i / 256))
             for i in range(256)]
    assert sndr_db(codes, 109) == pytest.approx(sndr_db(ideal, 109), abs=0.3)


@needs_icarus
def test_a_wrong_gain_costs_sndr(tmp_path):
    # the fault's gains, 5/3 and 2/3, lose codes
    codes = mb.tone_run(ROOT, str(tmp_path), dict(IDEAL, GS=5 / 3, GD=2 / 3))
    assert sndr_db(codes, 109) < 30
    # half the signal gain, and twice the DAC's
    codes = mb.tone_run(ROOT, str(tmp_path), dict(IDEAL, GS=1.0))
    assert sndr_db(codes, 109) < 20
    codes = mb.tone_run(ROOT, str(tmp_path), dict(IDEAL, GD=2.0))
    assert sndr_db(codes, 109) < 30
