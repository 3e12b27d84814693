"""Tester bench through DOUT."""

import argparse
import os
import re
import subprocess
import sys

from .codes import UndefinedLevel, logic_level
from . import innernets, stepping
from .stepping import HALF, TCLK, TDEL, TREAD, VREF, bisection_start, read_time, step, windows
from .tester import ThresholdError, format_record, record_thresholds

STEP = 0.005               # the tester's staircase step, V
BISECT = 8                 # decisions per threshold for the transistor value
WARM = 4                   # samples before the first test pair of the staircase
VIN_TOL = 0.5e-3           # applied input against the scheduled level, V
# Keep ngspice's default trtol of 7, which it drops to 1 once the circuit holds XSPICE devices:
# the run costs 186 core-s instead of 312, and the bisection's threshold moves by 0.47 mV, one
# step of its resolution (tester, tt, extracted core)
XTRTOL = 7

TEMPLATE = os.path.join("benches", "tester.sp")
BOUNDARY = os.path.join("analog", "midrac_logic_if.spice")
# ngspice's start-up settings, as signoff gives its own deck benches (it gives command benches none)
SPICEINIT = ["set ngbehavior=hsa", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
KINDS = ("warm", "stair_h", "stair_l", "bis_h", "bis_l")
PINS = ["d5", "d4", "d3", "d2", "d1", "d0", "dvalid"]
# Nets inside the drawn core that the deck presets
INNER_NETS = ["xdut.xana.xcore.xp", "xdut.xana.xcore.xn", "xdut.xana.xcore.cmc"]


class BenchError(RuntimeError):
    """A simulation that failed or cannot be read."""


def staircase(center, half=HALF, step=STEP):
    """Rising uniform staircase over center +- half, both ends included (V)."""
    n = int(round(2 * half / step)) + 1
    return [center - half + k * step for k in range(n)]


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
    n = len(samples)
    tstop = read_time(n - 1, tclk, tdel, tread) + 1e-9
    lines = [".control", "set num_threads=1", f"set xtrtol={XTRTOL}"]
    lines += [f"stop when time = {read_time(k, tclk, tdel, tread):.6e}" for k in range(n)]
    lines += bisection_start(samples[0][1])
    # step at most 0.2 ns, as in the converter decks (same codes, residues within 0.09 mV)
    lines += [
        f"tran 0.1n {tstop:.6e} 0 0.2n",
    ]
    last = "[length(v(vinp)) - 1]"
    pins = [f"let p_{p} = v({p}){last}" for p in PINS]
    echo = " ".join(f"$&p_{p}" for p in PINS)
    for k, (kind, _) in enumerate(samples):
        lines += [
            f"* sample {k}: {kind}",
            f"let hv = v(xdut.h){last}",
            f"let lv = v(xdut.l){last}",
            f"let vdi = v(vinp){last} - v(vinn){last}",
            *pins,
            f"echo tester_sample {k} {kind} $&vin $&vdi $&hv $&lv {echo}",
        ]
        lines += step(samples, k)
        if k + 1 < n:
            lines.append("resume")
    lines += ["echo tester_end", ".endc", ".end", ""]
    return lines


def deck(template, header, netlist, root, samples, boundary, tclk=TCLK, tdel=TDEL, tread=TREAD):
    """ngspice deck (text) from the template for the corner and the logic boundary's copy."""
    if re.search(r"^\s*\.(control|end)\b", template, re.M | re.I):
        raise BenchError("the template must end before the control block")
    text = (template.replace("$ROOT", root).replace("$TCLK", f"{tclk:.6e}")
            .replace("$TDEL", f"{tdel:.6e}").replace("$VIN0", f"{samples[0][1]:.6f}"))
    if "$" in re.sub(r"^\*.*$", "", text, flags=re.M):
        raise BenchError("the template holds a placeholder that the script does not fill")
    include = f".include {os.path.join(root, BOUNDARY)}"
    if include not in text.splitlines():
        raise BenchError(f"the template does not include {BOUNDARY}")
    text = text.replace(include, f".include {boundary}")
    title, _, body = text.partition("\n")
    head = [title, "* written by midrac/tester_bench.py from benches/tester.sp",
            f".include {header}", f".include {netlist}"]
    try:
        check = innernets.check_lines(root, INNER_NETS)
    except OSError as exc:
        raise BenchError(f"cannot read the inner-net check: {exc}") from exc
    return "\n".join(head + [body.rstrip("\n")] + check + control(samples, tclk, tdel, tread))


def boundary_copy(root, folder):
    """Path of a copy of the logic boundary in the run folder, its Icarus image linked beside it."""
    text = read_text(os.path.join(root, BOUNDARY))
    found = re.findall(r'sim_args\s*=\s*\[\s*"\$ROOT/([^"]+)"', text)
    if len(found) != 1:
        raise BenchError(f"{BOUNDARY} must name one Icarus image under $ROOT in sim_args")
    image = os.path.join(root, found[0])
    if not os.path.isfile(image):
        raise BenchError(f"no Icarus image {image} (make logic)")
    name = os.path.basename(image)
    link = os.path.join(folder, name)
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(image, link)

    # Name the image by a short relative path: ngspice lowers the case of a path in sim_args,
    # and it runs in the folder
    text = text.replace(f'"$ROOT/{found[0]}"', f'"./{name}"')
    if "$" in re.sub(r"^\*.*$", "", text, flags=re.M):
        raise BenchError(f"{BOUNDARY} holds a placeholder that the script does not fill")
    path = os.path.join(folder, os.path.basename(BOUNDARY))
    with open(path, "w") as f:
        f.write(text)
    return path


def parse(text, n):
    """[(kind, vin V, applied V, h V, l V, (DOUT5..DOUT0, DVALID) V)] for samples 0..n-1 from
    ngspice's output."""
    try:
        rows = stepping.read_samples(text, n, "tester", KINDS, 4 + len(PINS))
    except stepping.RecordError as exc:
        raise BenchError(str(exc)) from exc
    return [row[:5] + (row[5:],) for row in rows]


def check_inputs(records, samples, tol=VIN_TOL):
    """Each read's applied input must be the level asked for, and the staircase's the scheduled
    one; raises BenchError."""
    try:
        stepping.check_inputs(records, samples, tol)
    except stepping.RecordError as exc:
        raise BenchError(str(exc)) from exc


def pin(v, vdd):
    """The tester's reading of a pin: '0', '1', or 'X' between the logic thresholds."""
    try:
        return str(logic_level(v, vdd))
    except UndefinedLevel:
        return "X"


def tester_steps(records, vdd):
    """[(window, input V, DOUT characters, DVALID character)] of the staircase."""
    steps = []
    for k, (kind, vin, *_) in enumerate(records):
        if not kind.startswith("stair_"):
            continue
        if k + 1 >= len(records):
            raise BenchError("no read after the staircase's last step")
        # Take the pins from the next read: a sample's pair reaches DOUT on the rising edge that
        # ends its phase 2
        levels = "".join(pin(v, vdd) for v in records[k + 1][5])
        steps.append((kind[-1], vin, levels[:6], levels[6]))
    return steps


def logic(v, vdd):
    """0 or 1 for a full-swing level (below 20 % or above 80 % of vdd); 2 otherwise."""
    if v < 0.2 * vdd:
        return 0
    if v > 0.8 * vdd:
        return 1
    return 2


def reads(records, kind, vdd):
    """(vins, bits) of the samples of `kind` at the sub-ADC; bits from H for *_h, from L for *_l."""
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


def figures(records, vdd, record=None):
    """{name: value} of the bench: the tester procedure on the record (text; built from the
    records when not given), against the bisection at the sub-ADC. Raises ThresholdError."""
    if record is None:
        record = format_record(tester_steps(records, vdd))
    w = windows()
    th_h, th_l = record_thresholds(record)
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
    folder = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    if not os.path.isdir(folder):
        raise BenchError(f"no run folder {folder}")
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(env[key]):
            raise BenchError(f"{key}: no file {env[key]}")

    # write the deck
    template = read_text(os.path.join(root, TEMPLATE))
    samples = schedule(n_bisect=n_bisect, step=step)
    boundary = boundary_copy(root, folder)
    path = os.path.join(folder, "tester.sp")
    with open(path, "w") as f:
        f.write(deck(template, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], root, samples,
                     boundary))
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("\n".join(SPICEINIT) + "\n")
    simulated = read_time(len(samples) - 1) + 1e-9
    print(f"tester bench: {len(samples)} samples, {1e6 * simulated:.3f} us at {vdd} V", flush=True)

    # Simulate, with ngspice's messages in a file of their own: written into the same file as
    # the echoed samples, one landed inside a sample line at ff_cold
    log = os.path.join(folder, "tester.log")
    err = os.path.join(folder, "tester.err")
    with open(log, "w") as f, open(err, "w") as g:
        p = subprocess.run([ngspice, "-b", path], cwd=folder, stdout=f, stderr=g)
    text = read_text(log)
    if p.returncode != 0:
        raise BenchError(f"ngspice exited with {p.returncode}; see {log} and {err}")
    records = parse(text, len(samples))
    check_inputs(records, samples)

    # keep the tester's record, and locate the thresholds from it as written
    record_path = os.path.join(folder, "tester.rec")
    with open(record_path, "w") as f:
        f.write(format_record(tester_steps(records, vdd)))
    print(f"tester bench: record in {record_path}", flush=True)
    figs = figures(records, vdd, read_text(record_path))
    figs["sim_time_us"] = 1e6 * simulated
    return figs


NAMES = ["th_h_mv", "tr_h_mv", "err_h_mv", "th_l_mv", "tr_l_mv", "err_l_mv", "max_err_mv",
         "sim_time_us"]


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
