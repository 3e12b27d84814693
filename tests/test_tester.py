import math

import pytest

from midrac.tester import locate, thresholds, ThresholdError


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
