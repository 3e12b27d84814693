"""Test-mode bench: the tester procedure's first-cycle thresholds against the transistors.

Circuit: benches/tester.sp (schematic, signoff's corner models and leaf cells), the first-cycle
sampling path of the top cell on transistors without the cosimulated logic. FIRST is held high,
so every phase 1 is a cycle-1 sample (P3): the input goes onto the MDAC and both comparators,
which decide at P1C's fall. The test-mode output is not built yet: the decisions H_1 and L_1 are
read at the sub-ADC's outputs H and L, each loaded by a kit buf_2 as the logic boundary loads
them. The outside world feeds it through the plan's source impedances.

One transient at the corner, one decision per clock period:
  1. WARM samples that are not used (the first phases 1 after the operating point);
  2. the tester's staircase for H_1: +Vref/4 +-60 mV in uniform STEP, rising;
  3. the tester's staircase for L_1: -Vref/4 +-60 mV, rising;
  4. the transistor values: a bisection of each threshold over the same window, the two
     interleaved, BISECT decisions each, run by ngspice's control block between clock
     periods (stop at each read, alter the input source, resume).
The input changes TREAD = 15 ns after CLK falls (phase 2: P3 and the comparators' input switches
have opened and the decisions are held) and has the rest of phase 2 and all of phase 1 to
settle before the next sample. At each read the deck also reports the differential input that
the converter saw, which must equal the level the schedule asked for.

The transistor value of a threshold is the midpoint of the tightest bracket that the
bisection's own decisions give (the highest input read as 0 and the lowest read as 1, within
the window): 120 mV / 2**BISECT = 0.47 mV wide, so it is the converter's threshold within
0.24 mV. It uses none of the staircase's decisions. The tester's value is
midrac.tester.thresholds() on the staircase's decisions. The bench prints both, the errors and
max_err_mv; it prints no figure and exits non-zero when a file is missing, ngspice fails, a read
is missing, garbled or not a logic level, the applied input is not the scheduled one, or either
procedure cannot locate a threshold.

Run from the project's root as a signoff command bench:  python3 -m midrac.tester_bench
(needs SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD, as signoff sets them).
"""

import argparse
import math
import os
import re
import subprocess
import sys

from .tester import thresholds, ThresholdError

VREF = 0.8                 # differential reference, V
HALF = 0.060               # half-width of each threshold's window beyond +-Vref/4, V
STEP = 0.005               # the tester's staircase step, V
BISECT = 8                 # decisions per threshold for the transistor value
WARM = 4                   # samples not used at the start
TCLK = 50e-9               # 20 MHz clock
TDEL = 5e-9                # first rising CLK edge
TREAD = 15e-9              # read and input change, after CLK's fall
VIN_TOL = 0.5e-3           # applied input against the scheduled level, V

TEMPLATE = os.path.join("benches", "tester.sp")
# ngspice's start-up settings, as signoff gives its own deck benches (it gives command benches none)
SPICEINIT = ["set ngbehavior=hsa", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
SAMPLE = re.compile(r"^tester_sample\b")
FIELDS = re.compile(r"^tester_sample\s+(\d+)\s+(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
KINDS = ("warm", "stair_h", "stair_l", "bis_h", "bis_l")


class BenchError(RuntimeError):
    """A simulation that failed or cannot be read."""


def staircase(center, half=HALF, step=STEP):
    """Rising uniform staircase over center +- half, both ends included (V)."""
    n = int(round(2 * half / step)) + 1
    return [center - half + k * step for k in range(n)]


def windows():
    """{'h': (low, high), 'l': (low, high)}: each threshold's window, V."""
    return {"h": (VREF / 4 - HALF, VREF / 4 + HALF), "l": (-VREF / 4 - HALF, -VREF / 4 + HALF)}


def read_time(k, tclk=TCLK, tdel=TDEL, tread=TREAD):
    """Time (s) at which sample k's decisions are read (k = 0 is the first phase 1)."""
    return tdel + k * tclk + tclk / 2 + tread


def schedule(warm=WARM, n_bisect=BISECT, step=STEP):
    """[(kind, input V or None)] per sample in time order; None: set by the bisection."""
    stair_h = staircase(VREF / 4, step=step)
    stair_l = staircase(-VREF / 4, step=step)
    out = [("warm", stair_h[0])] * warm
    out += [("stair_h", v) for v in stair_h]
    out += [("stair_l", v) for v in stair_l]
    for _ in range(n_bisect):
        out += [("bis_h", None), ("bis_l", None)]
    return out


def control(samples, tclk=TCLK, tdel=TDEL, tread=TREAD):
    """The deck's control block (lines) for the sample schedule `samples`."""
    w = windows()
    n = len(samples)
    tstop = read_time(n - 1, tclk, tdel, tread) + 1e-9
    lo_h, hi_h = w["h"]
    lo_l, hi_l = w["l"]
    lines = [".control", "set num_threads=1"]
    lines += [f"stop when time = {read_time(k, tclk, tdel, tread):.6e}" for k in range(n)]
    lines += [
        f"let loh = {lo_h:.6f}", f"let hih = {hi_h:.6f}", "let midh = (loh + hih) / 2",
        f"let lol = {lo_l:.6f}", f"let hil = {hi_l:.6f}", "let midl = (lol + hil) / 2",
        f"let vin = {samples[0][1]:.6f}",
        f"tran 0.1n {tstop:.6e}",
    ]
    for k, (kind, _) in enumerate(samples):
        lines += [
            f"* sample {k}: {kind}",
            "let hv = v(h)[length(v(h)) - 1]",
            "let lv = v(l)[length(v(l)) - 1]",
            "let vdi = v(vinp)[length(v(vinp)) - 1] - v(vinn)[length(v(vinn)) - 1]",
            f"echo tester_sample {k} {kind} $&vin $&vdi $&hv $&lv",
        ]
        if kind == "bis_h":
            lines += ["if hv gt vmid", "  let hih = midh", "else", "  let loh = midh", "end",
                      "let midh = (loh + hih) / 2"]
        elif kind == "bis_l":
            lines += ["if lv gt vmid", "  let hil = midl", "else", "  let lol = midl", "end",
                      "let midl = (lol + hil) / 2"]
        if k + 1 < n:
            nkind, nv = samples[k + 1]
            if nkind == "bis_h":
                lines.append("let vin = midh")
            elif nkind == "bis_l":
                lines.append("let vin = midl")
            else:
                lines.append(f"let vin = {nv:.6f}")
            lines += ["alter vd dc = $&vin", "resume"]
    lines += ["echo tester_end", ".endc", ".end", ""]
    return lines


def deck(template, header, netlist, root, samples, tclk=TCLK, tdel=TDEL, tread=TREAD):
    """ngspice deck (text): the template (benches/tester.sp) with the corner's header and
    netlist after its title line, $ROOT, $TCLK, $TDEL and $VIN0 filled in, and the control block."""
    if re.search(r"^\s*\.(control|end)\b", template, re.M | re.I):
        raise BenchError("the template must end before the control block")
    text = (template.replace("$ROOT", root).replace("$TCLK", f"{tclk:.6e}")
            .replace("$TDEL", f"{tdel:.6e}").replace("$VIN0", f"{samples[0][1]:.6f}"))
    if "$" in re.sub(r"^\*.*$", "", text, flags=re.M):
        raise BenchError("the template holds a placeholder that the script does not fill")
    title, _, body = text.partition("\n")
    head = [title, "* written by midrac/tester_bench.py from benches/tester.sp",
            f".include {header}", f".include {netlist}"]
    return "\n".join(head + [body.rstrip("\n")] + control(samples, tclk, tdel, tread))


def parse(text, n):
    """[(kind, vin V, applied V, h V, l V)] for samples 0..n-1 from ngspice's output.
    Raises BenchError on a garbled or repeated sample line, a missing sample or a missing end."""
    got = {}
    for line in text.splitlines():
        line = line.strip()
        if not SAMPLE.match(line):
            continue
        m = FIELDS.match(line)
        if not m or m.group(2) not in KINDS:
            raise BenchError(f"garbled sample line: {line}")
        try:
            vals = tuple(float(m.group(i)) for i in (3, 4, 5, 6))
        except ValueError as e:
            raise BenchError(f"garbled sample line: {line}") from e
        if not all(math.isfinite(v) for v in vals):
            raise BenchError(f"garbled sample line: {line}")
        k = int(m.group(1))
        if k in got:
            raise BenchError(f"sample {k} read twice")
        got[k] = (m.group(2),) + vals
    if "tester_end" not in text:
        raise BenchError("the control block did not reach its end")
    missing = [k for k in range(n) if k not in got]
    if missing:
        raise BenchError(f"samples missing from the output: {missing[:5]}")
    extra = sorted(k for k in got if k >= n)
    if extra:
        raise BenchError(f"samples beyond the schedule: {extra[:5]}")
    return [got[k] for k in range(n)]


def check_inputs(records, samples, tol=VIN_TOL):
    """Each read's applied input must be the level asked for, and the staircase's the scheduled
    one; raises BenchError."""
    for k, ((kind, want), (rkind, vin, applied, _, _)) in enumerate(zip(samples, records)):
        if rkind != kind:
            raise BenchError(f"sample {k} is {rkind}, scheduled {kind}")
        if want is not None and abs(vin - want) > 1e-6:
            raise BenchError(f"sample {k} asked for {vin} V, scheduled {want} V")
        if abs(applied - vin) > tol:
            raise BenchError(f"sample {k}: input {applied} V applied, {vin} V asked for")


def logic(v, vdd):
    """0 or 1 for a full-swing level (below 20 % or above 80 % of vdd); 2 otherwise."""
    if v < 0.2 * vdd:
        return 0
    if v > 0.8 * vdd:
        return 1
    return 2


def reads(records, kind, vdd):
    """(vins, bits) of the samples of `kind`; bits from H for *_h, from L for *_l."""
    col = 3 if kind.endswith("_h") else 4
    sel = [r for r in records if r[0] == kind]
    return [r[1] for r in sel], [logic(r[col], vdd) for r in sel]


def bracket(vins, bits, low, high):
    """Midpoint (V) of the tightest bracket [highest input read 0, lowest read 1] within the
    window (low, high); raises ThresholdError when the reads do not bracket one threshold."""
    if any(b not in (0, 1) for b in bits):
        raise ThresholdError(f"bisection reads must be 0 or 1: {bits}")
    zeros = [v for v, b in zip(vins, bits) if b == 0]
    ones = [v for v, b in zip(vins, bits) if b == 1]
    lo = max(zeros + [low])
    hi = min(ones + [high])
    if lo >= hi:
        raise ThresholdError(f"a 1 read at or below a 0: {lo} >= {hi}")
    if lo == low or hi == high:
        raise ThresholdError("the bisection never left the window's edge: no threshold inside")
    return 0.5 * (lo + hi)


def figures(records, vdd):
    """{name: value} of the bench from the parsed records; raises ThresholdError."""
    w = windows()
    th_h, th_l = thresholds(reads(records, "stair_h", vdd), reads(records, "stair_l", vdd))
    ref_h = bracket(*reads(records, "bis_h", vdd), *w["h"])
    ref_l = bracket(*reads(records, "bis_l", vdd), *w["l"])
    err_h = th_h - ref_h
    err_l = th_l - ref_l
    return {
        "th_h_mv": 1e3 * th_h, "th_l_mv": 1e3 * th_l,
        "tr_h_mv": 1e3 * ref_h, "tr_l_mv": 1e3 * ref_l,
        "err_h_mv": 1e3 * err_h, "err_l_mv": 1e3 * err_l,
        "max_err_mv": 1e3 * max(abs(err_h), abs(err_l)),
    }


def read_text(path):
    """A file's text; BenchError when it is missing."""
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        raise BenchError(f"cannot read {path}: {e}") from e


def run(env=os.environ, root=None, step=STEP, n_bisect=BISECT, ngspice="ngspice"):
    """Write the deck into SIGNOFF_DIR, simulate, return the figures; raises on failure."""
    root = os.path.abspath(root or os.getcwd())
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not env.get(key):
            raise BenchError(f"{key} is not set (run under signoff)")
    sdir = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    if not os.path.isdir(sdir):
        raise BenchError(f"no run folder {sdir}")
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(env[key]):
            raise BenchError(f"{key}: no file {env[key]}")
    template = read_text(os.path.join(root, TEMPLATE))
    samples = schedule(n_bisect=n_bisect, step=step)
    path = os.path.join(sdir, "tester.sp")
    with open(path, "w") as f:
        f.write(deck(template, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], root, samples))
    with open(os.path.join(sdir, ".spiceinit"), "w") as f:
        f.write("\n".join(SPICEINIT) + "\n")
    # ngspice's messages (stderr, unbuffered) go to their own file: written into the same file as
    # the echoed samples (stdout, buffered), one landed inside a sample line at ff_cold
    log = os.path.join(sdir, "tester.log")
    err = os.path.join(sdir, "tester.err")
    with open(log, "w") as f, open(err, "w") as g:
        p = subprocess.run([ngspice, "-b", path], cwd=sdir, stdout=f, stderr=g)
    text = read_text(log)
    if p.returncode != 0:
        raise BenchError(f"ngspice exited with {p.returncode}; see {log} and {err}")
    records = parse(text, len(samples))
    check_inputs(records, samples)
    return figures(records, vdd)


NAMES = ["th_h_mv", "tr_h_mv", "err_h_mv", "th_l_mv", "tr_l_mv", "err_l_mv", "max_err_mv"]


def main(argv=None):
    ap = argparse.ArgumentParser(description="Midrac tester bench (signoff command bench)")
    ap.add_argument("--step-mv", type=float, default=1e3 * STEP, help="staircase step, mV")
    ap.add_argument("--bisect", type=int, default=BISECT, help="decisions per threshold")
    args = ap.parse_args(argv)
    try:
        figs = run(step=1e-3 * args.step_mv, n_bisect=args.bisect)
    except (BenchError, ThresholdError, OSError, ValueError) as e:
        print(f"tester bench failed: {e}", file=sys.stderr)
        return 1
    for name in NAMES:
        print(f"{name} = {figs[name]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
