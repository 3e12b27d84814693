"""Coupling of phase lines and references to differential pairs."""

import sys
from collections import defaultdict

from midrac.netlist import NetlistError, logical_lines

# The drawn sub-ADC: its phase lines and references (flat names), and the halves of each pair
SUBADC_LINES = ["P1", "P1B", "P1C", "P1CB", "P2", "P2B", "xsel_p2s", "VREFP", "VREFN"]
SUBADC_PAIRS = [("BP", "BN")] + [
    (f"{inst}_{p}", f"{inst}_{n}")
    for inst in ("xch", "xcl")
    for p, n in (("cip", "cin"), ("crp", "crn"), ("gp", "gn"), ("ap", "an"), ("op", "on"))
]


def couplings(text):
    """{(net, net): farads} of the C lines between two nets, each pair once in sorted order."""
    found = defaultdict(float)
    for line in logical_lines(text):
        words = line.split()
        if not words or not words[0].upper().startswith("C"):
            continue
        if len(words) < 4:
            raise NetlistError(f"a capacitor without two nets and a value: {line!r}")
        try:
            farads = float(words[3])
        except ValueError:
            raise NetlistError(f"a capacitor value that is not a number: {line!r}") from None
        a, b = sorted(words[1:3])
        if a != b:
            found[a, b] += farads
    return dict(found)


def between(caps, a, b):
    """Coupling between two nets in farads, 0 where the netlist has none."""
    return caps.get(tuple(sorted((a, b))), 0.0)


def table(caps, lines, pairs):
    """[(line, p, n, C to p, C to n)] in farads, lines by pairs."""
    return [(line, p, n, between(caps, line, p), between(caps, line, n)) for line in lines for p, n in pairs]


def worst(rows):
    """The row whose line couples most unequally to a pair's halves."""
    return max(rows, key=lambda row: abs(row[3] - row[4]))


def main(argv=None):
    """python3 -m midrac.coupling EXTRACTED.spice: the sub-ADC's table and its worst difference."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m midrac.coupling EXTRACTED.spice", file=sys.stderr)
        return 2
    try:
        caps = couplings(open(argv[0]).read())
    except (OSError, NetlistError) as exc:
        print(f"coupling: {exc}", file=sys.stderr)
        return 1
    missing = sorted({net for pair in SUBADC_PAIRS for net in pair} - {net for key in caps for net in key})
    if missing:
        print(f"coupling: {argv[0]} has no net {', '.join(missing)}", file=sys.stderr)
        return 1

    # Print each line's coupling to both halves of each pair, in fF
    rows = table(caps, SUBADC_LINES, SUBADC_PAIRS)
    print(f"{'line':10s} {'pair':22s} {'C to P (fF)':>12s} {'C to N (fF)':>12s} {'diff (fF)':>10s}")
    for line, p, n, cp, cn in rows:
        print(f"{line:10s} {p + '/' + n:22s} {cp * 1e15:12.3f} {cn * 1e15:12.3f} {(cp - cn) * 1e15:10.3f}")
    line, p, n, cp, cn = worst(rows)
    print(f"worst: {line} to {p}/{n}")
    print(f"worst_diff_ff = {abs(cp - cn) * 1e15:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
