"""Output codes and ideal codes."""

import math

VREF = 0.8          # differential reference, V
# Code = sum of (H_k + L_k) 2^(5-k) over k = 1..5, offset binary 0..62
MID = 31
TOP = 62
BITS = 6


class UndefinedLevel(ValueError):
    """A logic output between the thresholds: the decoder refuses it (review finding R3)."""


def ideal_code(vin, vref=VREF):
    """Ideal output code of a differential input `vin` (V)."""
    # Round halves away from zero, LSB = Vref/32
    x = vin / (vref / 32)
    r = math.floor(x + 0.5) if x >= 0 else -math.floor(-x + 0.5)
    return max(0, min(TOP, r + MID))


def logic_level(v, vdd, low=0.3, high=0.7):
    """0 below low*vdd, 1 above high*vdd; anything between raises UndefinedLevel."""
    if v <= low * vdd:
        return 0
    if v >= high * vdd:
        return 1
    raise UndefinedLevel(f"level {v:.3f} V lies between {low * vdd:.3f} and {high * vdd:.3f} V")


def decode_word(levels, vdd):
    """Integer from output voltages given most significant bit first."""
    code = 0
    for v in levels:
        code = 2 * code + logic_level(v, vdd)
    return code


def worst_error(codes, ideals):
    """(largest |code - ideal|, its index); the first index wins a tie. Empty lists raise."""
    if len(codes) != len(ideals) or not codes:
        raise ValueError("codes and ideals must be equal, non-empty lists")
    errs = [abs(c - i) for c, i in zip(codes, ideals)]
    worst = max(errs)
    return worst, errs.index(worst)
