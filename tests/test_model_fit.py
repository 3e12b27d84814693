"""Model fit."""

import math

import pytest

from midrac import model_fit
from midrac.model_fit import (FitError, Model, fit_gains, fit_settling, residue_error, settle,
                              settle_time, slope, unsettle, model_settle_time, solve)

VREF = 0.8
SR = 0.3e9          # V/s
TAU = 1.4e-9        # s
TIME = 23e-9        # phase-2 time, s
INPUTS = [(-0.75, -1), (-0.55, -1), (-0.35, -1), (-0.14, 0), (0.0, 0), (0.14, 0),
          (0.35, 1), (0.55, 1), (0.75, 1)]


def rows_of(gs, gd, vo, inputs=INPUTS, sr=SR, tau=TAU, time=TIME):
    model = Model(gs, gd, vo, sr, tau, time)
    return [(vin, d, model.predict(vin, d)) for vin, d in inputs]


def wave(step, sr, tau, delay=0.0, points=500, length=23e-9):
    """A phase-2 waveform from zero that settle() gives, sampled every length/points."""
    times = [length * i / points for i in range(points + 1)]
    values = [0.0 if t <= delay else settle(0.0, step, t - delay, sr, tau) for t in times]
    return times, values


# Settling

def test_small_step_settles_exponentially():
    assert settle(0.0, 0.1, 1e-9, 1e9, 1e-9) == pytest.approx(0.1 * (1 - math.exp(-1)))


def test_large_step_slews_then_settles():
    # linear region 0.1 V: slewing for 9 ns at 0.1 V/ns
    assert settle(0.0, 1.0, 5e-9, 1e8, 1e-9) == pytest.approx(0.5)
    assert settle(0.0, 1.0, 10e-9, 1e8, 1e-9) == pytest.approx(1.0 - 0.1 * math.exp(-1))


def test_negative_step_and_start_mirror_the_positive():
    assert settle(0.2, -0.8, 5e-9, 1e8, 1e-9) == pytest.approx(0.2 - 0.5)
    assert settle(0.0, -0.1, 1e-9, 1e9, 1e-9) == pytest.approx(-0.1 * (1 - math.exp(-1)))


def test_unsettle_inverts_settle():
    for target in (-0.9, -0.05, 0.0, 0.3, 0.9):
        res = settle(0.0, target, 8e-9, SR, TAU)
        assert unsettle(res, 0.0, 8e-9, SR, TAU) == pytest.approx(target, abs=1e-9)


def test_model_settle_time_matches_settle():
    for step in (0.05, 0.3, 0.8, -0.8):
        t = model_settle_time(step, SR, TAU, 1e-3)
        assert abs(settle(0.0, step, t, SR, TAU) - step) == pytest.approx(1e-3, rel=1e-6)


# Gains

def test_known_gains_are_recovered():
    gs, gd, vo = fit_gains(rows_of(1.9963, 0.9988, 1.0e-3), SR, TAU, TIME)
    assert gs == pytest.approx(1.9963, abs=1e-6)
    assert gd == pytest.approx(0.9988, abs=1e-6)
    assert vo == pytest.approx(1.0e-3, abs=1e-8)


def test_a_larger_c2_gives_its_gains():
    # C2 one unit larger: 5/3 and 2/3
    gs, gd, vo = fit_gains(rows_of(5 / 3, 2 / 3, -2e-3), SR, TAU, TIME)
    assert (gs, gd, vo) == pytest.approx((5 / 3, 2 / 3, -2e-3), abs=1e-6)


def test_a_swapped_dac_sign_is_seen():
    # Vres = Gs Vin + Gd D Vref: the fit must give Gd negative, not the same as the right sign
    rows = [(vin, d, 2 * vin + d * VREF) for vin, d in INPUTS]
    gs, gd, vo = fit_gains(rows, SR, TAU, TIME)
    assert gd == pytest.approx(-1.0, abs=1e-3)
    assert gs == pytest.approx(2.0, abs=1e-3)


def test_a_slow_settling_is_taken_back_before_the_fit():
    # tau 4 ns over 10 ns leaves ~0.8 % of each step: the fit must see through it
    slow = rows_of(2.0, 1.0, 0.0, tau=4e-9, time=10e-9)
    assert fit_gains(slow, SR, 4e-9, 10e-9) == pytest.approx((2.0, 1.0, 0.0), abs=1e-6)
    gs, _, _ = fit_gains(slow, 1e12, 1e-15, 10e-9)
    assert gs < 1.99


def test_a_residue_that_settling_cannot_reach_is_refused():
    with pytest.raises(FitError):
        unsettle(0.5, 0.0, 1e-9, 1e3, 1e-9)


@pytest.mark.parametrize("rows", [
    [],
    [r for r in rows_of(2, 1, 0) if r[1] != 0],
    [r for r in rows_of(2, 1, 0)][:7],
    rows_of(2, 1, 0) + [(0.1, 2, 0.2)],
    rows_of(2, 1, 0) + [(0.1, 0, float("nan"))],
    rows_of(2, 1, 0) + [(0.1, 0)],
])
def test_unusable_rows_are_refused(rows):
    with pytest.raises(FitError):
        fit_gains(rows, SR, TAU, TIME)


def test_singular_equations_are_refused():
    with pytest.raises(FitError):
        solve([[1.0, 2.0], [2.0, 4.0]], [1.0, 2.0])


# Agreement

def test_residue_error_is_the_worst_either_order():
    model = Model(2.0, 1.0, 0.0, SR, TAU, TIME)
    rows = [(0.1, 0, 0.2 + 0.5e-3), (0.5, 1, 0.2 - 2e-3), (-0.5, -1, -0.2 + 1e-3)]
    assert residue_error(model, rows) == pytest.approx(2e-3, abs=1e-7)
    assert residue_error(model, rows[::-1]) == pytest.approx(2e-3, abs=1e-7)


def test_residue_error_catches_a_factor_of_two_in_the_dac():
    model = Model(2.0, 1.0, 0.0, SR, TAU, TIME)
    rows = [(vin, d, 2 * vin - 2 * d * VREF) for vin, d in INPUTS]
    assert residue_error(model, rows) == pytest.approx(VREF, abs=1e-6)


def test_residue_error_needs_rows():
    with pytest.raises(FitError):
        residue_error(Model(2.0, 1.0, 0.0, SR, TAU, TIME), [])


# Slew rate and time constant

def test_slope_of_a_ramp():
    times = [i * 1e-10 for i in range(100)]
    assert slope(times, [0.3e9 * t for t in times]) == pytest.approx(0.3e9)
    assert slope(times, [-0.3e9 * t for t in times]) == pytest.approx(0.3e9)


def test_settle_time_of_an_exponential():
    times, values = wave(0.1, 1e12, 1e-9)
    # 0.1 V to within 1 mV: ln(100) tau = 4.6 ns
    assert settle_time(times, values, 1e-3) == pytest.approx(math.log(100) * 1e-9, abs=0.1e-9)
    assert settle_time([0, 1e-9], [0.0, 0.0], 1e-3) is None


def test_known_settling_is_recovered():
    waves = [wave(s, SR, TAU) for s in (-0.75, -0.3, 0.3, 0.75)]
    sr, tau = fit_settling(waves)
    assert sr == pytest.approx(SR, rel=1e-3)
    assert tau == pytest.approx(TAU, rel=0.05)


def test_the_slowest_step_sets_tau_either_order():
    waves = [wave(0.5, SR, TAU), wave(0.5, SR, 2 * TAU)]
    for order in (waves, waves[::-1]):
        sr, tau = fit_settling(order)
        assert tau == pytest.approx(2 * TAU, rel=0.05)


def test_a_start_delay_makes_tau_longer():
    _, tau = fit_settling([wave(0.5, SR, TAU, delay=1.5e-9)])
    assert tau > 1.1 * TAU


@pytest.mark.parametrize("waves", [
    [],
    [([0.0, 1e-9], [0.0, 0.1])],
    [wave(0.05, SR, TAU)],
    [(wave(0.5, SR, TAU)[0], [0.0] * 501)],
    [(wave(0.5, SR, TAU)[0], wave(0.5, SR, TAU)[1][:-1] + [float("nan")])],
])
def test_unusable_waveforms_are_refused(waves):
    with pytest.raises(FitError):
        fit_settling(waves)


def test_read_before_matches_the_converter_reading():
    from midrac.convert import RESIDUE_BEFORE
    assert model_fit.READ_BEFORE == RESIDUE_BEFORE
