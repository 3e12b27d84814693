"""SNDR of a coherent tone from a record of codes."""

import cmath
import math


class SndrError(ValueError):
    """A record from which no SNDR can be taken."""


def spectrum(x):
    """Discrete Fourier transform of `x` (radix-2 FFT; the length must be a power of two)."""
    n = len(x)
    if n == 1:
        return [complex(x[0])]
    even = spectrum(x[0::2])
    odd = spectrum(x[1::2])
    out = [0j] * n
    for k in range(n // 2):
        w = cmath.exp(-2j * math.pi * k / n) * odd[k]
        out[k] = even[k] + w
        out[k + n // 2] = even[k] - w
    return out


def sndr_db(codes, tone_bin):
    """SNDR (dB) of a coherent tone at bin `tone_bin` of a record of len(codes) codes: the
    tone's power against that of every other bin but DC, without a window."""
    n = len(codes)
    if n < 8 or n & (n - 1):
        raise SndrError(f"{n} codes: the record must hold a power of two, at least 8")
    if not all(isinstance(c, (int, float)) and math.isfinite(c) for c in codes):
        raise SndrError("every code must be a finite number")
    if not 0 < tone_bin < n // 2:
        raise SndrError(f"tone bin {tone_bin} outside 1..{n // 2 - 1}")
    if math.gcd(tone_bin, n) != 1:
        raise SndrError(f"tone bin {tone_bin} is not coprime with {n}: the record is not coherent")

    # Take the power of each bin, the mean removed
    mean = sum(codes) / n
    power = [abs(c) ** 2 for c in spectrum([c - mean for c in codes])]

    # Sum the tone's bin and its mirror; the rest is noise and distortion
    signal = power[tone_bin] + power[n - tone_bin]
    rest = sum(power[1:]) - signal
    if signal <= 0:
        raise SndrError("no tone in the record")
    if rest <= 0:
        raise SndrError("no noise in the record: the codes are not quantised")
    return 10 * math.log10(signal / rest)
