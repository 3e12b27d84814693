"""MDAC residues at the end of phase 2."""

import argparse
import os
import sys

from .codes import VREF, logic_level, UndefinedLevel
from .edges import crossings, value_at, last_before
from .waves import read_table, TableError

NAMES = ["outd", "vind", "p1e", "p2", "p3", "h", "l", "vdd"]
# Read 0.5 ns before an edge's mid-supply crossing: the edge starts ~0.2 ns earlier and couples
# ~0.5 mV into the outputs and the pins, a step of the next phase
EDGE_GUARD = 0.5e-9


def residues(tab, after=0.0, vref=VREF):
    """[(end of phase 2, cycle, vin, D, residue, error)] for each phase 2 after `after`;
    cycle is 1 after a P3 and counts up to the next P3."""
    t = tab["time"]
    vdd = sum(tab["vdd"]) / len(tab["vdd"])
    half = vdd / 2
    p2_rise = crossings(t, tab["p2"], half, rising=True)
    p2_fall = crossings(t, tab["p2"], half, rising=False)
    p1e_fall = crossings(t, tab["p1e"], half, rising=False)
    out = []
    cycle = None
    for r in p2_rise:
        f = next((x for x in p2_fall if x > r), None)
        s = last_before(p1e_fall, r)
        if f is None or s is None:
            continue
        first = logic_level(value_at(t, tab["p3"], s - 0.1e-9), vdd) == 1
        cycle = 1 if first else (cycle + 1 if cycle is not None else None)
        if cycle is None or r < after:
            continue
        # Take the pin input after a P3, else the held residue
        vin = value_at(t, tab["vind"] if first else tab["outd"], s - EDGE_GUARD)
        mid = 0.5 * (r + f)
        d = logic_level(value_at(t, tab["h"], mid), vdd) + logic_level(value_at(t, tab["l"], mid), vdd) - 1
        res = value_at(t, tab["outd"], f - EDGE_GUARD)
        out.append((f, cycle, vin, d, res, res - (2 * vin - d * vref)))
    return out


def report(rows, expect):
    """Lines 'name = value' for each residue and the worst error; raises if too few."""
    if len(rows) < expect:
        raise TableError(f"{len(rows)} residues in the record, {expect} expected")
    lines = []
    conv = -1
    for (_, cyc, vin, d, res, err) in rows:
        conv += cyc == 1
        tag = f"{max(conv, 0):02d}_{cyc}"
        lines.append(f"res_{tag}_mv = {1e3 * res:.3f}")
        lines.append(f"d_{tag} = {d}")
        lines.append(f"err_{tag}_mv = {1e3 * err:.3f}")
    worst = max(abs(r[5]) for r in rows)
    # Hold the sampled residue to the same ideal: the step after phase 2 counts too
    held = held_errors(rows)
    lines.append(f"residues = {len(rows)}")
    if held:
        lines.append(f"max_held_err_mv = {1e3 * max(abs(h) for h in held):.3f}")
    lines.append(f"max_err_mv = {1e3 * worst:.3f}")
    return lines


def held_errors(rows, vref=VREF):
    """For each residue that the next cycle samples (cycle k followed by k + 1): the held value
    (that cycle's input) minus the ideal 2 Vin - D Vref of the residue's own cycle."""
    out = []
    for a, b in zip(rows, rows[1:]):
        if b[1] == a[1] + 1:
            out.append(b[2] - (2 * a[2] - a[3] * vref))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--expect", type=int, required=True, help="residues expected at least")
    ap.add_argument("--after", type=float, default=0.0, help="count phases after this time, s")
    ap.add_argument("--table", default="residue.dat")
    args = ap.parse_args(argv)
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.table)
    try:
        lines = report(residues(read_table(path, NAMES), args.after), args.expect)
    except (OSError, TableError, UndefinedLevel, ValueError) as exc:
        print(f"residue: {exc}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
