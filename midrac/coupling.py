"""Coupling table of an extracted netlist."""

import re
import sys
from collections import defaultdict

from .netlist import NetlistError, logical_lines

# Each drawn cell: its differential pairs (positive, negative), its phase lines and its references.
# A cell whose references drive mirrored halves (the core's DAC: VREFP on one half where VREFN is
# on the other) compares each with its mirror; a cell that uses both references on both halves
# alike (the comparators) compares each reference between the two halves, as a phase line.
# Net names are the extraction's flat names, compared without case.
CELLS = {
    "midrac_core": {
        "pairs": [("OUTP", "OUTN"), ("OAP", "OAN"), ("XP", "XN"), ("xmdac_tpp", "xmdac_tpn"),
                  ("xmdac_ypp", "xmdac_ypn"), ("BP", "BN")],
        "lines": ["P1", "P1B", "P1E", "P1EB", "P2", "P2B", "P3", "P3B", "P1I", "P1IB"],
        "references": [("VREFP", "VREFN")],
        "mirrored": True,
    },
    # Both comparators' sample, threshold, preamplifier and latch pairs
    "midrac_subadc": {
        "pairs": [("BP", "BN")] + [(f"{comp}_{p}", f"{comp}_{n}") for comp in ("xch", "xcl")
                                   for p, n in (("cip", "cin"), ("crp", "crn"), ("gp", "gn"),
                                                ("ap", "an"), ("op", "on"))],
        # the decisions and their complements switch at the strobe, while the bus still samples
        "lines": ["P1", "P1B", "P1C", "P1CB", "P2", "P2B", "xsel_p2s", "H", "HB", "L", "LB"],
        "references": [("VREFP", "VREFN")],
        "mirrored": False,
    },
}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)")


class CouplingError(ValueError):
    """A netlist that gives no coupling table."""


def farads(word):
    """A SPICE value in farads: plain, with an exponent or with a scale letter (1.5f, 2fF, 3e-15)."""
    match = VALUE.fullmatch(word)
    if not match:
        raise CouplingError(f"not a capacitance: {word!r}")
    number, suffix = float(match[1]), match[2].lower()
    if not suffix:
        return number
    # Take "meg" before "m" and ignore the unit after the scale, as SPICE does (a bare F is femto)
    key = "meg" if suffix.startswith("meg") else suffix[0]
    if key not in SCALE:
        raise CouplingError(f"unknown scale in {word!r}")
    return number * SCALE[key]


def read_cells(text):
    """{cell: (nets, {frozenset of two nets: farads})} of each subcircuit, names in lower case."""
    cells = {}
    name = None
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise CouplingError(f"a .subckt line without a name: {line!r}")
            name = words[1].lower()
            cells[name] = ({w.lower() for w in words[2:] if "=" not in w}, defaultdict(float))
            continue
        if head == ".ends":
            name = None
            continue
        if name is None or head.startswith("."):
            continue
        nets, caps = cells[name]

        # Record every net of the line; the model and parameters add harmless words
        nets.update(w.lower() for w in words[1:] if "=" not in w)
        if head.startswith("c"):
            if len(words) < 4:
                raise CouplingError(f"a capacitor without two nets and a value: {line!r}")
            value = farads(words[3].split("=")[-1])
            if value < 0:
                raise CouplingError(f"a negative capacitor: {line!r}")
            a, b = words[1].lower(), words[2].lower()
            if a != b:
                caps[frozenset((a, b))] += value
    return cells


def table(cell, nets, caps):
    """Rows and worst figures of one cell, in fF; raises when a listed net is missing."""
    spec = CELLS[cell]
    halves = [net for pair in spec["pairs"] for net in pair]
    references = [net for pair in spec["references"] for net in pair]
    missing = [net for net in halves + spec["lines"] + references if net.lower() not in nets]
    if missing:
        raise CouplingError(f"{cell}: nets missing from the netlist: {', '.join(missing)}")

    def coupling(a, b):
        return caps.get(frozenset((a.lower(), b.lower())), 0.0) * 1e15

    # Refuse a netlist with no coupling at all: a schematic gives zero everywhere
    if not any(coupling(line, half) for line in spec["lines"] + references for half in halves):
        raise CouplingError(f"{cell}: no capacitor between a phase line or reference and a "
                            "differential net; is this an extraction?")

    # Compare each line and reference on both halves of each pair
    halves_rows = []
    for line in spec["lines"] + references:
        for positive, negative in spec["pairs"]:
            a, b = coupling(line, positive), coupling(line, negative)
            halves_rows.append((line, positive, negative, a, b, a - b))

    # Compare each reference with its mirror on the other half
    mirror_rows = []
    for reference, mirror in spec["references"]:
        for positive, negative in spec["pairs"]:
            for near, far in ((positive, negative), (negative, positive)):
                a, b = coupling(reference, near), coupling(mirror, far)
                mirror_rows.append((reference, near, mirror, far, a, b, a - b))

    phase = [row for row in halves_rows if row[0] in spec["lines"]]
    worst_phase = max(phase, key=lambda row: abs(row[5]))
    if spec["mirrored"]:
        worst_mirror = max(mirror_rows, key=lambda row: abs(row[6]))
    else:
        # A reference against itself on the other half
        rows = [row for row in halves_rows if row[0] in references]
        line, positive, negative, a, b, diff = max(rows, key=lambda row: abs(row[5]))
        worst_mirror = (line, positive, line, negative, a, b, diff)
    return halves_rows, mirror_rows, worst_phase, worst_mirror


def report(path, text):
    """The printed lines of a netlist's coupling tables, figures last."""
    cells = read_cells(text)
    known = [cell for cell in cells if cell in CELLS]
    if not known:
        found = ", ".join(cells) or "none"
        raise CouplingError(f"no drawn cell with a coupling table (subcircuits: {found})")
    lines = []
    worst_phase = worst_mirror = None
    for cell in known:
        nets, caps = cells[cell]
        halves_rows, mirror_rows, phase, mirror = table(cell, nets, caps)
        lines.append(f"coupling: {path}: {cell}, {len(caps)} capacitors between nets")

        # Lines against the two halves of each pair
        lines.append(f"{cell}: phase lines and references to each half of each pair (fF)")
        lines.append(f"{'line':<8}{'pair':<24}{'positive':>10}{'negative':>10}{'difference':>12}")
        for line, positive, negative, a, b, diff in halves_rows:
            lines.append(f"{line:<8}{positive + '/' + negative:<24}{a:>10.3f}{b:>10.3f}{diff:>+12.3f}")

        # References against their mirrors, where they drive mirrored halves
        if CELLS[cell]["mirrored"]:
            lines.append(f"{cell}: references against their mirrors (fF)")
            lines.append(f"{'reference':<10}{'net':<12}{'coupling':>10}  {'mirror':<10}{'net':<12}"
                         f"{'coupling':>10}{'difference':>12}")
            for reference, near, mirror_name, far, a, b, diff in mirror_rows:
                lines.append(f"{reference:<10}{near:<12}{a:>10.3f}  {mirror_name:<10}{far:<12}"
                             f"{b:>10.3f}{diff:>+12.3f}")

        # Worst of the cell
        line, positive, negative, _, _, diff = phase
        reference, near, mirror_name, far, _, _, mdiff = mirror
        lines.append(f"{cell}: worst phase line {line} on {positive}/{negative} ({abs(diff):.3f} fF), "
                     f"worst reference {reference} to {near} against {mirror_name} to {far} "
                     f"({abs(mdiff):.3f} fF)")
        worst_phase = max(abs(diff), worst_phase or 0.0)
        worst_mirror = max(abs(mdiff), worst_mirror or 0.0)

    lines.append(f"phase_coupling_diff_ff = {worst_phase:.3f}")
    lines.append(f"reference_coupling_diff_ff = {worst_mirror:.3f}")
    return lines


def main(argv=None):
    """python3 -m midrac.coupling NETLIST"""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m midrac.coupling NETLIST", file=sys.stderr)
        return 2
    print(f"coupling: reading {argv[0]}", flush=True)
    try:
        with open(argv[0]) as f:
            text = f.read()
        lines = report(argv[0], text)
    except (OSError, NetlistError, CouplingError) as exc:
        print(f"coupling: {exc}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
