"""Waveform edges and samples."""

import bisect


def crossings(t, v, level, rising):
    """Times, linearly interpolated, where v crosses `level` upward (rising=True) or downward."""
    out = []
    for i in range(1, len(t)):
        a, b = v[i - 1], v[i]
        if rising and a < level <= b or not rising and a > level >= b:
            out.append(t[i - 1] + (level - a) * (t[i] - t[i - 1]) / (b - a))
    return out


def value_at(t, v, when):
    """v at time `when`, linearly interpolated; a time outside the record raises ValueError."""
    if not t[0] <= when <= t[-1]:
        raise ValueError(f"time {when:g} outside the record {t[0]:g}..{t[-1]:g}")
    i = bisect.bisect_left(t, when)
    if t[i] == when:
        return v[i]
    t0, t1, v0, v1 = t[i - 1], t[i], v[i - 1], v[i]
    return v0 + (v1 - v0) * (when - t0) / (t1 - t0)


def last_before(times, when):
    """The latest of `times` strictly before `when`, or None."""
    i = bisect.bisect_left(times, when)
    return times[i - 1] if i > 0 else None
