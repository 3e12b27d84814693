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
    assert th_h == pytest.approx(0.2133, abs=0.0025)     # within half a step
    assert th_l == pytest.approx(-0.1871, abs=0.0025)
    # A factor of 2 in the step or a one-step slip would be off by >= 5 mV.
    assert abs(th_h - 0.2133) < 0.005 and abs(th_l + 0.1871) < 0.005


def test_the_estimate_sits_midway_between_last_0_and_first_1():
    v = [0.0, 0.01, 0.02, 0.03, 0.04]
    assert locate(v, [0, 0, 1, 1, 1]) == pytest.approx(0.015)
    assert locate(v, [0, 0, 0, 1, 1]) == pytest.approx(0.025)


def test_one_flipped_reading_moves_it_one_step_at_most():
    v = stair(0.2)
    bits = decide(v, 0.2013)
    clean = locate(v, bits)
    bits[20] = 0                       # a single noisy 0 among the 1s
    assert abs(locate(v, bits) - clean) <= 0.005 + 1e-9


def test_swapped_polarity_is_refused():
    v = stair(0.2)
    with pytest.raises(ThresholdError, match="polarity"):
        locate(v, [1 - b for b in decide(v, 0.2)])


def test_no_transition_is_refused():
    v = stair(0.2)
    with pytest.raises(ThresholdError):
        locate(v, [0] * len(v))
    with pytest.raises(ThresholdError):
        locate(v, [1] * len(v))


def test_garbled_input_is_refused():
    v = stair(0.2)
    with pytest.raises(ThresholdError):
        locate(v, [0, 2] + [1] * (len(v) - 2))
    with pytest.raises(ThresholdError):
        locate(v[:-1], decide(v, 0.2))
    with pytest.raises(ThresholdError):
        locate(list(reversed(v)), decide(v, 0.2))
