"""SNDR of a tone."""

import math

import pytest

from midrac.codes import ideal_code
from midrac.sndr import sndr_db, spectrum, SndrError

N = 1024
BIN = 435


def tone(amplitude, k, n=N, phase=0.3):
    return [amplitude * math.sin(2 * math.pi * k * i / n + phase) for i in range(n)]


# Spectrum

def test_spectrum_of_a_cosine_lands_in_its_bin():
    x = [math.cos(2 * math.pi * 3 * i / 16) for i in range(16)]
    power = [abs(c) for c in spectrum(x)]
    assert power[3] == pytest.approx(8.0)
    assert power[13] == pytest.approx(8.0)
    assert sum(power) - power[3] - power[13] == pytest.approx(0.0, abs=1e-9)


# Known answers

def test_two_tones_give_their_power_ratio():
    # a spur 100 times smaller: 40 dB exactly
    codes = [a + b for a, b in zip(tone(10.0, BIN), tone(0.1, 77))]
    assert sndr_db(codes, BIN) == pytest.approx(40.0, abs=1e-6)


def test_a_spur_twice_as_large_costs_6_db():
    codes = [a + b for a, b in zip(tone(10.0, BIN), tone(0.2, 77))]
    assert sndr_db(codes, BIN) == pytest.approx(40.0 - 20 * math.log10(2), abs=1e-6)


def test_the_wrong_bin_reads_the_spur():
    codes = [a + b for a, b in zip(tone(10.0, BIN), tone(0.1, 77))]
    assert sndr_db(codes, 77) == pytest.approx(-40.0, abs=1e-6)


def test_ideal_6_bit_quantiser_at_minus_1_dbfs():
    # 63 levels of 25 mV; the record's own figure is 36.58 dB, 0.3 dB under the
    # 10 log10(A^2/2 / (LSB^2/12)) = 36.88 dB of uniform quantisation error
    amplitude = 0.8 * 10 ** (-1 / 20)
    codes = [ideal_code(v) for v in tone(amplitude, BIN)]
    assert sndr_db(codes, BIN) == pytest.approx(36.58, abs=0.02)


def test_an_lsb_twice_as_large_costs_about_6_db():
    amplitude = 0.8 * 10 ** (-1 / 20)
    full = sndr_db([ideal_code(v) for v in tone(amplitude, BIN)], BIN)
    coarse = sndr_db([ideal_code(v, vref=1.6) for v in tone(amplitude, BIN)], BIN)
    assert 5.0 < full - coarse < 7.0


# Missing or garbled records

@pytest.mark.parametrize("codes, k", [
    ([], BIN),
    ([1, 2, 3], 1),
    (list(range(1000)), 435),
    (tone(1.0, 7, 64)[:-1] + [float("nan")], 7),
    (tone(1.0, 8, 64), 8),
    (tone(1.0, 7, 64), 0),
    (tone(1.0, 7, 64), 32),
    ([5] * 64, 7),
    (tone(1.0, 7, 64), 7),
])
def test_unusable_records_are_refused(codes, k):
    with pytest.raises(SndrError):
        sndr_db(codes, k)
