"""Input stepping"""

import pytest

from midrac import stepping


def test_read_time():
    assert stepping.read_time(0) == pytest.approx(45e-9)
    assert stepping.read_time(2, tclk=100e-9, tdel=0, tread=10e-9) == pytest.approx(260e-9)


def test_windows_order_and_sign():
    w = stepping.windows(0.05)
    assert w["h"] == pytest.approx((0.15, 0.25))
    assert w["l"] == pytest.approx((-0.25, -0.15))


def test_bisection_start():
    lines = stepping.bisection_start(-0.3)
    assert "let loh = 0.140000" in lines and "let hil = -0.140000" in lines
    assert lines[-1] == "let vin = -0.300000"


def test_step_fixed_then_bisection():
    samples = [("stair_h", 0.1), ("bis_h", None), ("bis_l", None)]
    first = stepping.step(samples, 0)
    assert first == ["let vin = midh", "alter vd dc = $&vin"]
    second = stepping.step(samples, 1)
    assert second[:2] == ["if hv gt vmid", "  let hih = midh"]
    assert second[-2:] == ["let vin = midl", "alter vd dc = $&vin"]
    last = stepping.step(samples, 2)
    assert last[0] == "if lv gt vmid" and "alter vd dc = $&vin" not in last


def test_step_fixed_input():
    assert stepping.step([("warm", 0.0), ("fit", -0.55)], 0) == ["let vin = -0.550000", "alter vd dc = $&vin"]
