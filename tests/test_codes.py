"""Code and logic-level reading."""

import pytest

from midrac.codes import ideal_code, logic_level, decode_word, worst_error, UndefinedLevel


def test_ideal_code_known_answers():
    # LSB = 0.8 V / 32 = 25 mV; mid-scale 31.
    assert ideal_code(0.0) == 31
    assert ideal_code(0.025) == 32          # one LSB: a factor-2 LSB would give 31 or 33
    assert ideal_code(0.050) == 33
    assert ideal_code(-0.100) == 27         # a swapped sign gives 35
    assert ideal_code(0.3125 + 1e-6) == 44  # just past a transition at 12.5 LSB
    assert ideal_code(0.3125 - 1e-6) == 43
    assert ideal_code(0.8) == 62 and ideal_code(1.0) == 62
    assert ideal_code(-0.8) == 0 and ideal_code(-1.0) == 0


def test_ideal_code_halves_away_from_zero():
    assert ideal_code(0.0125) == 32
    assert ideal_code(-0.0125) == 30


def test_logic_level_and_the_undefined_band():
    assert logic_level(0.1, 1.8) == 0
    assert logic_level(1.7, 1.8) == 1
    with pytest.raises(UndefinedLevel):
        logic_level(0.9, 1.8)              # mid-level: review finding R3


def test_decode_word_msb_first():
    hi, lo = 1.8, 0.0
    assert decode_word([hi, lo, lo, lo, lo, lo], 1.8) == 32
    assert decode_word([lo, lo, lo, lo, lo, hi], 1.8) == 1
    with pytest.raises(UndefinedLevel):
        decode_word([hi, 0.8, lo, lo, lo, lo], 1.8)


def test_worst_error_picks_the_largest_in_either_order():
    assert worst_error([31, 35, 30], [31, 32, 30]) == (3, 1)
    assert worst_error([35, 31, 30], [32, 31, 30]) == (3, 0)
    assert worst_error([30, 31], [32, 31]) == (2, 0)    # negative errors count by size
    assert worst_error([31, 30], [31, 32]) == (2, 1)
    with pytest.raises(ValueError):
        worst_error([], [])
