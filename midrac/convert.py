"""Codes of a whole-converter run."""

import argparse
import os
import sys

from .codes import decode_word, ideal_code, worst_error, UndefinedLevel
from .edges import crossings, value_at, last_before
from .waves import read_table, TableError

# Columns of convert.dat: vind, p3, rst_n, dvalid, d5..d0 and vdd, and optionally outd and p2,
# which give each conversion's cycle-1 residue
BITS = ["d5", "d4", "d3", "d2", "d1", "d0"]
# DVALID rises on the clock edge that ends cycle 5's phase 2, about 4.4 cycles after the
# fall of P3; a conversion's DVALID is looked for 3 to 8 clock periods after its sample.
MIN_LATENCY_CYCLES = 3
MAX_LATENCY_CYCLES = 8
TCLK = 50e-9
# Read the input 1 ns before P3's fall: the sampling edges (P1E, then P3, ~0.2-0.5 ns apart)
# kick the pins through the 50 ohm source by tens of mV for a fraction of a nanosecond
READ_BEFORE = 1e-9
# Read the cycle-1 residue 0.5 ns before P2's falling crossing: the falling edge couples into the
# output nets (10 fF from P2 to OUTN in the drawn core) and moves the differential output by
# ~10 mV within the edge itself, well before the next phase samples it
RESIDUE_BEFORE = 0.5e-9
VREF = 0.8                      # differential reference, V
THRESHOLD = VREF / 4            # first-cycle comparator thresholds, +-V


def conversions(tab, after=0.0, tclk=TCLK):
    """[(sampling time, input V, code, cycle-1 residue V or None)] in time order;
    tclk is the clock period, s."""
    min_latency = MIN_LATENCY_CYCLES * tclk
    max_latency = MAX_LATENCY_CYCLES * tclk
    t = tab["time"]
    vdd = sum(tab["vdd"]) / len(tab["vdd"])
    half = vdd / 2
    rel = crossings(t, tab["rst_n"], half, rising=True)
    if not rel:
        raise TableError("RST_N is never released in the record")
    start = max(rel[0], after)
    samples = crossings(t, tab["p3"], half, rising=False)
    rises = crossings(t, tab["dvalid"], half, rising=True)
    falls = crossings(t, tab["dvalid"], half, rising=False)
    p2_falls = crossings(t, tab["p2"], half, rising=False) if "p2" in tab else []
    out = []
    for r in rises:
        f = next((x for x in falls if x > r), None)
        if f is None:
            continue                    # pulse cut off by the end of the record
        # Count a sample after RST_N's release and `after` whose DVALID pulse ends in the record
        s = last_before(samples, r - min_latency)
        if s is None or s < start or r - s > max_latency:
            continue
        # Read the code in the middle of its DVALID pulse
        mid = 0.5 * (r + f)
        v_mid = value_at(t, tab["vdd"], mid)
        code = decode_word([value_at(t, tab[b], mid) for b in BITS], v_mid)
        vin = value_at(t, tab["vind"], s - READ_BEFORE)
        res = None
        if p2_falls:
            e = next((x for x in p2_falls if x > s), None)
            if e is not None and e < r:
                res = value_at(t, tab["outd"], e - RESIDUE_BEFORE)
        out.append((s, vin, code, res))
    return out


def input_offset(vin, residue):
    """Input-referred offset, V, of a cycle-1 residue against 2 Vin - D Vref (gain of 2),
    with D the ideal first decision; a residue of None gives None."""
    if residue is None:
        return None
    d = 1 if vin > THRESHOLD else (-1 if vin < -THRESHOLD else 0)
    return (residue - (2 * vin - d * VREF)) / 2


def report(convs, expect):
    """Lines 'name = value' for each conversion and the worst error; raises if too few."""
    if len(convs) < expect:
        raise TableError(f"{len(convs)} whole conversions in the record, {expect} expected")
    convs = convs[:expect]
    codes = [c for _, _, c, _ in convs]
    ideals = [ideal_code(v) for _, v, _, _ in convs]
    worst, _ = worst_error(codes, ideals)
    lines = []
    for k, ((s, v, c, res), i) in enumerate(zip(convs, ideals)):
        lines.append(f"vin_{k:02d}_mv = {1e3 * v:.3f}")
        lines.append(f"code_{k:02d} = {c}")
        lines.append(f"err_{k:02d}_lsb = {c - i}")
        if res is not None:
            lines.append(f"res1_{k:02d}_mv = {1e3 * res:.3f}")
            lines.append(f"offset_{k:02d}_mv = {1e3 * input_offset(v, res):.3f}")
    lines.append(f"conversions = {len(convs)}")
    lines.append(f"max_err_lsb = {worst}")
    return lines


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--inputs", type=int, required=True, help="whole conversions expected")
    ap.add_argument("--after", type=float, default=0.0, help="count samples after this time, s")
    ap.add_argument("--tclk", type=float, default=TCLK, help="clock period, s")
    ap.add_argument("--table", default="convert.dat")
    args = ap.parse_args(argv)
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.table)
    names = ["vind", "p3", "rst_n", "dvalid", *BITS, "vdd"]
    try:
        header = open(path).readline().split()
        extra = [n for n in ("outd", "p2") if n in header]
        tab = read_table(path, names + extra)
        lines = report(conversions(tab, args.after, args.tclk), args.inputs)
    except (OSError, TableError, UndefinedLevel, ValueError) as exc:
        print(f"convert: {exc}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
