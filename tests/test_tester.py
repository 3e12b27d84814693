"""Tester procedure."""

import math
import os

import pytest

from conftest import CASES
from midrac.tester import format_record, locate, record_thresholds, thresholds, ThresholdError


def stair(center, half=0.060, step=0.005):
    n = int(round(2 * half / step)) + 1
    return [center - half + k * step for k in range(n)]


def decide(vins, th):
    return [1 if v > th else 0 for v in vins]


def test_known_thresholds():
    vh = stair(0.2)
    vl = stair(-0.2)
    th_h, th_l = thresholds((vh, decide(vh, 0.2133)), (vl, decide(vl, -0.1871)))
    # last 0 at 0.210 and first 1 at 0.215; last 0 at -0.190 and first 1 at -0.185
    assert th_h == pytest.approx(0.2125, abs=1e-9)
    assert th_l == pytest.approx(-0.1875, abs=1e-9)
    # A factor of 2, a swapped sign or an order swap would be off by far more than half a step.
    assert abs(th_h - 0.2133) <= 0.0025 and abs(th_l + 0.1871) <= 0.0025


def test_known_thresholds_at_other_steps_and_window_edges():
    for step in (0.001, 0.002, 0.010):
        for th in (0.1425, 0.2, 0.2571):          # near the low edge, centred, near the high edge
            v = stair(0.2, step=step)
            assert abs(locate(v, decide(v, th)) - th) <= step / 2 + 1e-12


def test_the_estimate_sits_midway_between_last_0_and_first_1():
    v = [0.0, 0.01, 0.02, 0.03, 0.04]
    assert locate(v, [0, 0, 1, 1, 1]) == pytest.approx(0.015)
    assert locate(v, [0, 0, 0, 1, 1]) == pytest.approx(0.025)
    assert locate(v, [0, 1, 1, 1, 1]) == pytest.approx(0.005)
    assert locate(v, [0, 0, 0, 0, 1]) == pytest.approx(0.035)


def test_one_flipped_reading_moves_it_one_step_at_most():
    v = stair(0.2)
    bits = decide(v, 0.2013)
    clean = locate(v, bits)
    for k in (11, 20):                # a noisy 1 just below the step, a noisy 0 among the 1s
        noisy = list(bits)
        noisy[k] = 1 - noisy[k]
        assert abs(locate(v, noisy) - clean) == pytest.approx(0.005)


def test_a_lone_1_far_below_the_transition_is_refused():
    v = stair(0.2)
    bits = decide(v, 0.2013)
    bits[2] = 1
    with pytest.raises(ThresholdError):
        locate(v, bits)


def test_swapped_input_polarity_is_refused():
    v = stair(0.2)
    with pytest.raises(ThresholdError, match="polarity"):
        locate(v, [1 - b for b in decide(v, 0.2)])


def test_swapped_outputs_are_refused():
    vh = stair(0.2)
    vl = stair(-0.2)
    good_h = (vh, decide(vh, 0.2))
    good_l = (vl, decide(vl, -0.2))
    assert thresholds(good_h, good_l)[0] > 0
    with pytest.raises(ThresholdError, match="swapped"):
        thresholds(good_l, good_h)


def test_a_falling_transition_inside_is_refused():
    v = stair(0.2)
    bits = [0] * 5 + [1] * 5 + [0] * 10 + [1] * 5       # rises, falls back, rises late
    with pytest.raises(ThresholdError):
        locate(v, bits)


def test_no_transition_is_refused():
    v = stair(0.2)
    with pytest.raises(ThresholdError):
        locate(v, [0] * len(v))
    with pytest.raises(ThresholdError):
        locate(v, [1] * len(v))


def test_garbled_input_is_refused():
    v = stair(0.2)
    with pytest.raises(ThresholdError):                  # a level that is not a logic level
        locate(v, [0, 2] + [1] * (len(v) - 2))
    with pytest.raises(ThresholdError):
        locate(v, ["0"] * 5 + ["1"] * (len(v) - 5))
    with pytest.raises(ThresholdError):                  # one decision short
        locate(v[:-1], decide(v, 0.2))
    with pytest.raises(ThresholdError):                  # falling staircase
        locate(list(reversed(v)), decide(v, 0.2))
    with pytest.raises(ThresholdError):                  # uneven steps
        locate(v[:5] + [x + 0.001 for x in v[5:]], decide(v, 0.2))
    with pytest.raises(ThresholdError):                  # an input that is not a number
        locate(v[:3] + [math.nan] + v[4:], decide(v, 0.2))
    with pytest.raises(ThresholdError):
        locate([], [])


# ---- the tester's record of DOUT readings --------------------------------------------------

def record_steps(th_h, th_l, step=0.005, down=False):
    """Steps of a converter with thresholds th_h, th_l read through DOUT = {0000, H1, L1}."""
    steps = []
    for window, center in (("h", 0.2), ("l", -0.2)):
        vins = stair(center, step=step)
        if down:
            vins = vins[::-1]
        for v in vins:
            steps.append((window, v, f"0000{int(v > th_h)}{int(v > th_l)}", "1"))
    return steps


def record(th_h, th_l, **kw):
    return format_record(record_steps(th_h, th_l, **kw))


def edit(text, prefix, new):
    """The record with its line that starts with `prefix` replaced by `new` (None: dropped)."""
    lines = text.splitlines()
    k = next(i for i, line in enumerate(lines) if line.startswith(prefix))
    lines[k:k + 1] = [] if new is None else [new]
    return "\n".join(lines) + "\n"


def test_record_known_thresholds():
    th_h, th_l = record_thresholds(record(0.2133, -0.1871))
    assert th_h == pytest.approx(0.2125, abs=1e-9)
    assert th_l == pytest.approx(-0.1875, abs=1e-9)
    th_h, th_l = record_thresholds(record(0.1871, -0.2133))
    assert th_h == pytest.approx(0.1875, abs=1e-9)
    assert th_l == pytest.approx(-0.2125, abs=1e-9)


def test_record_format_numbers_each_window_and_counts_the_steps():
    text = record(0.2, -0.2)
    lines = text.splitlines()
    assert lines[1] == "h 0 0.140000 000001 1"
    assert lines[25] == "h 24 0.260000 000011 1"
    assert lines[26] == "l 0 -0.260000 000000 1"
    assert lines[-1] == "end 50"


def test_record_staircase_run_downwards_gives_the_same_thresholds():
    up = record_thresholds(record(0.2033, -0.1912))
    down = record_thresholds(record(0.2033, -0.1912, down=True))
    assert down == pytest.approx(up, abs=1e-12)
    assert down[0] == pytest.approx(0.2025) and down[1] == pytest.approx(-0.1925)


def test_record_h_and_l_exchanged_fails():
    steps = [(w, v, d[:4] + d[5] + d[4], dv) for w, v, d, dv in record_steps(0.2, -0.2)]
    with pytest.raises(ThresholdError, match="exchanged"):
        record_thresholds(format_record(steps))


def test_record_inverted_decisions_fail():
    steps = [(w, v, d[:4] + str(1 - int(d[4])) + str(1 - int(d[5])), dv)
             for w, v, d, dv in record_steps(0.2, -0.2)]
    with pytest.raises(ThresholdError, match="polarity"):
        record_thresholds(format_record(steps))


def test_record_input_polarity_swapped_fails():
    # the converter sees -vin: in window h, H1 stays 0 and L1 falls
    steps = [(w, v, f"0000{int(-v > 0.2)}{int(-v > -0.2)}", dv)
             for w, v, _, dv in record_steps(0.2, -0.2)]
    with pytest.raises(ThresholdError, match="input polarity swapped"):
        record_thresholds(format_record(steps))


def test_record_windows_swapped_fail():
    # each window labelled with the other threshold's name
    steps = [({"h": "l", "l": "h"}[w], v, d, dv) for w, v, d, dv in record_steps(0.2, -0.2)]
    with pytest.raises(ThresholdError, match="mislabelled"):
        record_thresholds(format_record(steps))


def test_record_missing_step_fails():
    with pytest.raises(ThresholdError, match="step 7 missing"):
        record_thresholds(edit(record(0.2, -0.2), "h 7 ", None))
    with pytest.raises(ThresholdError, match="repeated"):
        record_thresholds(edit(record(0.2, -0.2), "h 7 ",
                               "h 6 0.175000 000001 1\nh 7 0.175000 000001 1"))


def test_record_undefined_level_fails():
    with pytest.raises(ThresholdError, match="DOUT1 between the logic thresholds"):
        record_thresholds(edit(record(0.2, -0.2), "h 12 ", "h 12 0.200000 0000X1 1"))
    with pytest.raises(ThresholdError, match="DVALID between the logic thresholds"):
        record_thresholds(edit(record(0.2, -0.2), "l 3 ", "l 3 -0.245000 000000 X"))


def test_record_truncated_fails():
    text = record(0.2, -0.2)
    lines = text.splitlines()
    with pytest.raises(ThresholdError, match="truncated"):
        record_thresholds("\n".join(lines[:-1]) + "\n")
    with pytest.raises(ThresholdError, match="truncated"):
        record_thresholds("\n".join(lines[:30]) + "\n")
    with pytest.raises(ThresholdError, match="garbled"):                 # cut inside a line
        record_thresholds("\n".join(lines[:30]) + "\nl 4 -0.24")
    with pytest.raises(ThresholdError, match="end line says"):
        record_thresholds(text.replace("end 50", "end 51"))
    with pytest.raises(ThresholdError, match="truncated"):
        record_thresholds("")


def test_record_garbled_lines_fail():
    text = record(0.2, -0.2)
    for bad, why in (("h 5 0.165000 000001", "garbled"),
                     ("h 5 0.165000 0000011 1", "garbled"),
                     ("h 5 0.165000 00000a 1", "garbled"),
                     ("q 5 0.165000 000001 1", "garbled"),
                     ("h 5 zero 000001 1", "not a number"),
                     ("h 5 nan 000001 1", "not a number")):
        with pytest.raises(ThresholdError, match=why):
            record_thresholds(edit(text, "h 5 ", bad))
    with pytest.raises(ThresholdError, match="after the end line"):
        record_thresholds(text + "h 25 0.265000 000011 1\n")


def test_record_outside_test_mode_fails():
    with pytest.raises(ThresholdError, match="DVALID low"):
        record_thresholds(edit(record(0.2, -0.2), "h 3 ", "h 3 0.155000 000001 0"))
    with pytest.raises(ThresholdError, match="not the test-mode output"):
        record_thresholds(edit(record(0.2, -0.2), "h 3 ", "h 3 0.155000 011111 1"))


def test_record_without_a_window_fails():
    lines = record(0.2, -0.2).splitlines()
    text = "".join(line + "\n" for line in lines if not line.startswith("l "))
    with pytest.raises(ThresholdError, match="no step in window l"):
        record_thresholds(text.replace("end 50", "end 25"))


def test_record_a_lone_flip_moves_the_estimate_one_step():
    text = record(0.2013, -0.2)
    clean = record_thresholds(text)[0]
    noisy = record_thresholds(edit(text, "h 20 ", "h 20 0.240000 000001 1"))[0]
    assert noisy - clean == pytest.approx(0.005)


def test_record_of_a_run_on_transistors():
    with open(os.path.join(CASES, "tester_tt.rec")) as f:
        th_h, th_l = record_thresholds(f.read())
    # the last 0 and first 1 of each window; the bisection's values are in the record's comment
    assert th_h == pytest.approx(0.1975, abs=1e-9)
    assert th_l == pytest.approx(-0.2025, abs=1e-9)
    assert abs(th_h - 0.19976) <= 0.010 and abs(th_l + 0.20023) <= 0.010
