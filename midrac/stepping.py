"""Input stepping in one ngspice session"""

import math
import re

VREF = 0.8                 # differential reference, V
HALF = 0.060               # half-width of each threshold's window beyond +-Vref/4, V
TCLK = 50e-9               # 20 MHz clock
TDEL = 5e-9                # first rising CLK edge
TREAD = 15e-9              # read and input change, after CLK's fall


def read_time(k, tclk=TCLK, tdel=TDEL, tread=TREAD):
    """Time (s) of the read after sample k's phase 1 (k = 0 is the first phase 1)."""
    return tdel + k * tclk + tclk / 2 + tread


def windows(half=HALF):
    """{'h': (low, high), 'l': (low, high)}: each threshold's window, V."""
    return {"h": (VREF / 4 - half, VREF / 4 + half), "l": (-VREF / 4 - half, -VREF / 4 + half)}


def bisection_start(first_input, half=HALF):
    """Control lines: both bisection brackets and the first input."""
    w = windows(half)
    return [
        f"let loh = {w['h'][0]:.6f}", f"let hih = {w['h'][1]:.6f}", "let midh = (loh + hih) / 2",
        f"let lol = {w['l'][0]:.6f}", f"let hil = {w['l'][1]:.6f}", "let midl = (lol + hil) / 2",
        f"let vin = {first_input:.6f}",
    ]


def step(samples, k):
    """Control lines after sample k's read: narrow its bisection bracket, then set the next input."""
    kind = samples[k][0]
    lines = []
    if kind == "bis_h":
        lines += ["if hv gt vmid", "  let hih = midh", "else", "  let loh = midh", "end",
                  "let midh = (loh + hih) / 2"]
    elif kind == "bis_l":
        lines += ["if lv gt vmid", "  let hil = midl", "else", "  let lol = midl", "end",
                  "let midl = (lol + hil) / 2"]
    if k + 1 < len(samples):
        next_kind, next_input = samples[k + 1]
        if next_kind == "bis_h":
            lines.append("let vin = midh")
        elif next_kind == "bis_l":
            lines.append("let vin = midl")
        else:
            lines.append(f"let vin = {next_input:.6f}")
        lines.append("alter vd dc = $&vin")
    return lines


class RecordError(RuntimeError):
    """A sample record that is garbled, incomplete or off its schedule."""


def read_samples(text, n, tag, kinds, width):
    """[(kind, v1, ..., v_width)] for samples 0..n-1 from the lines
    '<tag>_sample k kind v1 .. v_width' of ngspice's output, which must reach '<tag>_end'."""
    start = re.compile(rf"^{tag}_sample\b")
    fields = re.compile(rf"^{tag}_sample\s+(\d+)\s+(\w+)" + r"\s+(\S+)" * width + r"\s*$")
    got = {}
    for line in text.splitlines():
        line = line.strip()
        if not start.match(line):
            continue
        m = fields.match(line)
        if not m or m.group(2) not in kinds:
            raise RecordError(f"garbled sample line: {line}")
        try:
            values = tuple(float(m.group(i)) for i in range(3, 3 + width))
        except ValueError as exc:
            raise RecordError(f"garbled sample line: {line}") from exc
        if not all(math.isfinite(v) for v in values):
            raise RecordError(f"garbled sample line: {line}")
        k = int(m.group(1))
        if k in got:
            raise RecordError(f"sample {k} read twice")
        got[k] = (m.group(2),) + values
    if f"{tag}_end" not in text:
        raise RecordError("the control block did not reach its end")
    missing = [k for k in range(n) if k not in got]
    if missing:
        raise RecordError(f"samples missing from the output: {missing[:5]}")
    extra = sorted(k for k in got if k >= n)
    if extra:
        raise RecordError(f"samples beyond the schedule: {extra[:5]}")
    return [got[k] for k in range(n)]


def check_inputs(records, samples, tol):
    """Each read's kind and input must be the scheduled ones, and the input applied within tol V
    of it; records hold (kind, input asked for, input applied, ...)."""
    for k, ((kind, want), (rkind, vin, applied, *_)) in enumerate(zip(samples, records)):
        if rkind != kind:
            raise RecordError(f"sample {k} is {rkind}, scheduled {kind}")
        if want is not None and abs(vin - want) > 1e-6:
            raise RecordError(f"sample {k} asked for {vin} V, scheduled {want} V")
        if abs(applied - vin) > tol:
            raise RecordError(f"sample {k}: input {applied} V applied, {vin} V asked for")
