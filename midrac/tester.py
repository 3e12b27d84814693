"""The production tester's procedure for the two first-cycle thresholds.

In test mode the tester applies a DC staircase to the input, over each threshold's window
(+-Vref/4 +-60 mV), and reads the first-cycle decisions H_1 and L_1 of one conversion per
step. A threshold is where its decision turns from 0 to 1 as the input rises. With a
uniform step the estimate is the lower end of the window, less half a step, plus one step
per 0 read: for a clean step this is the midpoint between the last 0 and the first 1,
and a few flipped readings move it by a step each, not to the window's end.
A window without a 0 at its low end and a 1 at its high end, a decision that falls as the
input rises (swapped input or output polarity), a reading that is not 0 or 1, an input that
is not a number, or an H_1 threshold not above the L_1 one (H and L swapped) is refused: the
procedure never reports a threshold it did not see.
"""

import math


class ThresholdError(ValueError):
    """Readings from which no threshold can be located."""


def locate(vins, bits):
    """Threshold (V) from a rising staircase `vins` (uniform step) and its decisions `bits`."""
    if len(vins) != len(bits) or len(vins) < 3:
        raise ThresholdError("need at least three steps, one decision each")
    if any(b not in (0, 1) for b in bits):
        raise ThresholdError(f"decisions must be 0 or 1: {bits}")
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in vins):
        raise ThresholdError(f"inputs must be finite numbers: {vins}")
    steps = [b - a for a, b in zip(vins, vins[1:])]
    step = steps[0]
    if step <= 0 or any(abs(s - step) > 1e-3 * step for s in steps):
        raise ThresholdError("the staircase must rise in equal steps")
    if bits[0] != 0 or bits[-1] != 1:
        if bits[0] == 1 and bits[-1] == 0:
            raise ThresholdError("the decision falls as the input rises: polarity swapped")
        raise ThresholdError("no transition inside the window")
    first_one = bits.index(1)
    last_zero = len(bits) - 1 - bits[::-1].index(0)
    if last_zero > first_one and sum(bits[first_one:last_zero + 1]) * 2 < last_zero - first_one + 1:
        raise ThresholdError("more 0s than 1s above the first 1: not a rising transition")
    zeros = bits.count(0)
    return vins[0] - step / 2 + zeros * step


def thresholds(steps_h, steps_l):
    """(+Vref/4 threshold from H_1, -Vref/4 threshold from L_1), each from (vins, bits)."""
    th_h, th_l = locate(*steps_h), locate(*steps_l)
    if th_h <= th_l:
        raise ThresholdError(f"H_1's threshold {th_h} V is not above L_1's {th_l} V: H and L swapped")
    return th_h, th_l
