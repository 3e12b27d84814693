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


RECORD = "\n".join([
    "x_sample 0 warm 0.1 0.2",
    "noise between the samples",
    "  x_sample 1 fit -0.3 4e-1",
    "x_end",
])


def test_read_samples_known_record():
    rows = stepping.read_samples(RECORD, 2, "x", ("warm", "fit"), 2)
    assert rows == [("warm", 0.1, 0.2), ("fit", -0.3, 0.4)]


@pytest.mark.parametrize("text, message", [
    (RECORD.replace("0.2", "nan"), "garbled"),
    (RECORD.replace("0.2", "0.2 0.3"), "garbled"),
    (RECORD.replace("fit", "other"), "garbled"),
    (RECORD.replace("x_sample 1", "x_sample 0"), "read twice"),
    (RECORD.replace("x_end", ""), "did not reach its end"),
    (RECORD.replace("x_sample 1", "x_sample 2"), "missing"),
])
def test_read_samples_refuses_a_bad_record(text, message):
    with pytest.raises(stepping.RecordError, match=message):
        stepping.read_samples(text, 2, "x", ("warm", "fit"), 2)


def test_read_samples_refuses_samples_beyond_the_schedule():
    with pytest.raises(stepping.RecordError, match="beyond"):
        stepping.read_samples(RECORD, 1, "x", ("warm", "fit"), 2)


def test_check_inputs():
    samples = [("warm", 0.1), ("bis_h", None)]
    good = [("warm", 0.1, 0.1002), ("bis_h", 0.23, 0.2298)]
    stepping.check_inputs(good, samples, 0.5e-3)
    for bad, message in [
        ([("fit", 0.1, 0.1), good[1]], "scheduled warm"),
        ([("warm", 0.12, 0.12), good[1]], "scheduled 0.1"),
        ([good[0], ("bis_h", 0.23, 0.2306)], "applied"),
    ]:
        with pytest.raises(stepping.RecordError, match=message):
            stepping.check_inputs(bad, samples, 0.5e-3)
