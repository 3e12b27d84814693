"""Tester procedure for the first-cycle thresholds."""

import math
import re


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
    # Count the 0s rather than look for the last one: for a clean step this gives the midpoint
    # between the last 0 and the first 1, and a few flipped readings move it by a step each, not
    # to the window's end
    zeros = bits.count(0)
    return vins[0] - step / 2 + zeros * step


def ordered(th_h, th_l):
    """(th_h, th_l) when H_1's threshold lies above L_1's; else H and L are swapped."""
    if th_h <= th_l:
        raise ThresholdError(f"H_1's threshold {th_h} V is not above L_1's {th_l} V: H and L swapped")
    return th_h, th_l


def thresholds(steps_h, steps_l):
    """(+Vref/4 threshold from H_1, -Vref/4 threshold from L_1), each from (vins, bits)."""
    return ordered(locate(*steps_h), locate(*steps_l))


# A record is text, one staircase step a line, and ends with the number of steps:
#     h 0 0.140000 000001 1       window (h: +Vref/4 on DOUT1, l: -Vref/4 on DOUT0), step,
#     h 1 0.145000 000001 1       input (V), DOUT5..DOUT0 and DVALID, each 0, 1 or X
#     ...
#     end 50
# X marks a pin level between the logic thresholds. The steps of a window are numbered from 0 in
# the order they were applied, and the staircase may run either way.

# Windows of the record: (DOUT bit of the decision, its index in the DOUT field, the other
# decision's index and the level that it must hold across the window)
WINDOWS = {"h": ("DOUT1", 4, 5, "1"), "l": ("DOUT0", 5, 4, "0")}
LINE = re.compile(r"^([hl])\s+(\d+)\s+(\S+)\s+([01X]{6})\s+([01X])$")
END = re.compile(r"^end\s+(\d+)$")
PINS = ["DOUT5", "DOUT4", "DOUT3", "DOUT2", "DOUT1", "DOUT0", "DVALID"]


def format_record(steps):
    """Record text from [(window, input V, DOUT5..DOUT0 as six characters, DVALID character)]."""
    counts = {}
    lines = ["# Midrac tester record: window step input_v dout5..dout0 dvalid"]
    for window, vin, dout, dvalid in steps:
        k = counts.get(window, 0)
        counts[window] = k + 1
        lines.append(f"{window} {k} {vin:.6f} {dout} {dvalid}")
    lines.append(f"end {len(steps)}")
    return "\n".join(lines) + "\n"


def read_record(text):
    """{window: [(input V, DOUT characters, DVALID character)]} in the order applied."""
    windows = {}
    count = None
    total = 0
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        if count is not None:
            raise ThresholdError(f"record line {n}: '{line}' after the end line")
        m = END.match(line)
        if m:
            count = int(m.group(1))
            continue
        m = LINE.match(line)
        if not m:
            raise ThresholdError(f"record line {n}: garbled step '{line}'")
        window, step, dout, dvalid = m.group(1), int(m.group(2)), m.group(4), m.group(5)
        try:
            vin = float(m.group(3))
        except ValueError as e:
            raise ThresholdError(f"record line {n}: input '{m.group(3)}' is not a number") from e
        if not math.isfinite(vin):
            raise ThresholdError(f"record line {n}: input '{m.group(3)}' is not a number")
        steps = windows.setdefault(window, [])
        if step != len(steps):
            what = "repeated" if step < len(steps) else f"missing (step {step} follows it)"
            raise ThresholdError(f"record line {n}: window {window}, step {len(steps)} {what}")
        steps.append((vin, dout, dvalid))
        total += 1
    if count is None:
        raise ThresholdError(f"truncated record: no end line after {total} steps")
    if count != total:
        raise ThresholdError(f"the record holds {total} steps, its end line says {count}")
    for window in WINDOWS:
        if window not in windows:
            raise ThresholdError(f"the record has no step in window {window}")
    for window, steps in windows.items():
        for k, (_, dout, dvalid) in enumerate(steps):
            where = f"window {window}, step {k}"
            if "X" in dout + dvalid:
                pins = [name for name, c in zip(PINS, dout + dvalid) if c == "X"]
                raise ThresholdError(f"{where}: {', '.join(pins)} between the logic thresholds")
            if dvalid != "1":
                raise ThresholdError(f"{where}: DVALID low")
            if dout[:4] != "0000":
                raise ThresholdError(f"{where}: DOUT = {dout}, not the test-mode output 0000HL")
    return windows


def window_threshold(window, steps):
    """Threshold (V) of one window from its steps [(input, DOUT characters, DVALID)]."""
    name, bit, other, level = WINDOWS[window]
    vins = [s[0] for s in steps]
    bits = [int(s[1][bit]) for s in steps]
    others = [s[1][other] for s in steps]

    # check that the window lies on its threshold's side of zero
    side = 1 if window == "h" else -1
    if any(side * v <= 0 for v in vins):
        raise ThresholdError(f"window {window} ({name}) holds inputs on the other side of zero: "
                             f"the windows mislabelled")

    # take the steps in rising order of input, whichever way the staircase ran
    if len(vins) > 1 and vins[0] > vins[-1]:
        vins, bits, others = vins[::-1], bits[::-1], others[::-1]

    # name the fault when the other decision is not at its level throughout
    if bits[0] == 1 and bits[-1] == 0:
        raise ThresholdError(f"window {window} ({name}): the decision falls as the input rises: "
                             f"polarity swapped")
    if set(others) != {level}:
        if others[0] == "1" and others[-1] == "0":
            cause = "the other decision falls as the input rises: input polarity swapped"
        elif others[0] == "0" and others[-1] == "1":
            cause = "the other decision rises inside this window: H1 and L1 exchanged"
        else:
            cause = (f"the other decision is not {level} throughout, as it must be this far "
                     f"from its threshold")
        if len(set(bits)) == 1:
            cause = "no transition inside the window, and " + cause
        raise ThresholdError(f"window {window} ({name}): {cause}")

    try:
        return locate(vins, bits)
    except ThresholdError as e:
        raise ThresholdError(f"window {window} ({name}): {e}") from e


def record_thresholds(text):
    """(+Vref/4 threshold from H1, -Vref/4 threshold from L1) from a tester record."""
    windows = read_record(text)
    return ordered(window_threshold("h", windows["h"]), window_threshold("l", windows["l"]))
