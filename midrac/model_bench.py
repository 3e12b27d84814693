"""Model bench: the real-number model fitted at the corner, and its tone test."""

import argparse
import glob
import math
import os
import re
import subprocess
import sys

from . import model_fit
from .codes import logic_level, UndefinedLevel
from .edges import crossings, value_at
from .sndr import sndr_db, SndrError
from . import innernets, stepping
from .stepping import TCLK, TDEL, TREAD, bisection_start, read_time, step, windows
from .tester import ThresholdError
from .tester_bench import bracket, SPICEINIT
from .waves import read_table, TableError

WARM = 4                   # samples not used at the start
BISECT = 6                 # decisions per threshold
VIN_TOL = 0.5e-3           # applied input against the scheduled level, V

# Residue inputs, V: fit and held-out levels of each decision D, each 60 mV or more from
# the thresholds at +-Vref/4
FIT = [-0.75, -0.55, -0.35, -0.14, 0.0, 0.14, 0.35, 0.55, 0.75]
HELD = [-0.78, -0.45, -0.26, -0.07, 0.08, 0.26, 0.45, 0.78]

# Tone: coherent, 4 MS/s, -1 dBFS of the 1.6 V peak-to-peak differential full scale
FS = 4e6
POINTS = 1024
BIN = 435                  # odd, so coprime with POINTS; 1.699 MHz
AMPLITUDE = 0.8 * 10 ** (-1 / 20)
NOISE_SEED = 20250

TEMPLATE = os.path.join("benches", "model_residue.sp")
NOISE_DECK = os.path.join("benches", "opamp_noise.sp")
# Nets inside the drawn core that the deck presets
INNER_NETS = ["xana.xcore.xp", "xana.xcore.xn", "xana.xcore.cmc"]
TONE_TB = os.path.join("tb", "midrac_model_tone_tb.sv")
MODEL = os.path.join("model", "midrac_model.sv")
# the logic as in rtl/, without the cosimulation wrapper
RTL_SKIP = ("midrac_logic_cosim.sv",)
COLUMNS = ["outd", "vind", "clk", "p1e", "p2", "h", "l", "vdd"]
KINDS = ("warm", "fit", "held", "bis_h", "bis_l")
NOISE_LINE = re.compile(r"^\s*in_noise_mv\s*=\s*(\S+)\s*$", re.M)
CODE_LINE = re.compile(r"^tone_code\s+(\d+)\s+(\d+)\s*$")


class BenchError(RuntimeError):
    """A simulation that failed or cannot be read."""


def schedule(warm=WARM, n_bisect=BISECT):
    """[(kind, input V or None)] per sample in time order; None: set by the bisection."""
    out = [("warm", (0.5, -0.5, 0.0)[k % 3]) for k in range(warm)]
    fit = [("fit", v) for v in FIT]
    held = [("held", v) for v in HELD]

    # Interleave fit and held-out inputs
    for k in range(max(len(fit), len(held))):
        out += fit[k:k + 1] + held[k:k + 1]

    for _ in range(n_bisect):
        out += [("bis_h", None), ("bis_l", None)]
    return out


def control(samples, table, tclk=TCLK, tdel=TDEL, tread=TREAD):
    """The deck's control block (lines): one stop a sample, the bisection, then the table."""
    n = len(samples)
    lines = [".control", "set num_threads=1"]
    lines += [f"stop when time = {read_time(k, tclk, tdel, tread):.6e}" for k in range(n)]
    lines += bisection_start(samples[0][1])
    # step at most 0.2 ns, as in the converter decks (same codes, residues within 0.09 mV)
    lines += [
        "tran 0.1n $&tstop 0 0.2n",
    ]
    for k, (kind, _) in enumerate(samples):
        lines += [
            f"* sample {k}: {kind}",
            "let hv = v(h)[length(v(h)) - 1]",
            "let lv = v(l)[length(v(l)) - 1]",
            "let vdi = v(vinp)[length(v(vinp)) - 1] - v(vinn)[length(v(vinn)) - 1]",
            f"echo model_sample {k} {kind} $&vin $&vdi $&hv $&lv",
        ]
        lines += step(samples, k)
        lines.append("resume")

    # Write the waveforms that the fit reads
    lines += [
        "let outd = v(outp) - v(outn)", "let vind = v(vinp) - v(vinn)", "let clk = v(clk)",
        "let p1e = v(xana.p1e)", "let p2 = v(xana.p2)", "let h = v(h)", "let l = v(l)",
        "let vdd = v(vdd)", "set wr_singlescale", "set wr_vecnames",
        f"wrdata {table} " + " ".join(COLUMNS),
        "echo model_end", ".endc", ".end", "",
    ]
    return lines


def deck(template, header, netlist, root, samples, table, tclk=TCLK, tdel=TDEL, tread=TREAD):
    """ngspice deck (text): the template with the corner's header and netlist after its title
    line, its placeholders filled in, and the control block."""
    if re.search(r"^\s*\.(control|end)\b", template, re.M | re.I):
        raise BenchError("the template must end before the control block")
    tstop = read_time(len(samples) - 1, tclk, tdel, tread) + 1e-9
    text = (template.replace("$ROOT", root).replace("$TCLK", f"{tclk:.6e}")
            .replace("$TDEL", f"{tdel:.6e}").replace("$VIN0", f"{samples[0][1]:.6f}")
            .replace("$TSTOP", f"{tstop:.6e}"))
    if "$" in re.sub(r"^\*.*$", "", text.replace("$&", ""), flags=re.M):
        raise BenchError("the template holds a placeholder that the script does not fill")
    title, _, body = text.partition("\n")
    head = [title, f"* written by midrac/model_bench.py from {TEMPLATE}",
            f".include {header}", f".include {netlist}"]
    try:
        check = innernets.check_lines(root, INNER_NETS)
    except OSError as exc:
        raise BenchError(f"cannot read the inner-net check: {exc}") from exc
    return "\n".join(head + [body.rstrip("\n")] + check + control(samples, table, tclk, tdel, tread))


def parse(text, n):
    """[(kind, vin V, applied V, h V, l V)] for samples 0..n-1 from ngspice's output."""
    try:
        return stepping.read_samples(text, n, "model", KINDS, 4)
    except stepping.RecordError as exc:
        raise BenchError(str(exc)) from exc


def check_inputs(records, samples, tol=VIN_TOL):
    """Each read's applied input must be the level asked for; raises BenchError."""
    try:
        stepping.check_inputs(records, samples, tol)
    except stepping.RecordError as exc:
        raise BenchError(str(exc)) from exc


def thresholds(records, vdd):
    """(th_h, th_l), V: each the midpoint of its bisection's tightest bracket."""
    w = windows()
    out = []
    for kind, column, key in (("bis_h", 3, "h"), ("bis_l", 4, "l")):
        sel = [r for r in records if r[0] == kind]
        vins = [r[1] for r in sel]
        bits = [logic_level(r[column], vdd) for r in sel]
        out.append(bracket(vins, bits, *w[key]))
    return tuple(out)


def phases(tab, samples, tclk=TCLK, tdel=TDEL):
    """[(kind, vin, D, residue, (times, values) of phase 2)] per sample, and the clock
    generator's timing {name: s} relative to the CLK pin's edges, from the table."""
    t = tab["time"]
    vdd = sum(tab["vdd"]) / len(tab["vdd"])
    half = vdd / 2
    clk_fall = crossings(t, tab["clk"], half, rising=False)
    clk_rise = crossings(t, tab["clk"], half, rising=True)
    p1e_fall = crossings(t, tab["p1e"], half, rising=False)
    p2_rise = crossings(t, tab["p2"], half, rising=True)
    p2_fall = crossings(t, tab["p2"], half, rising=False)
    out = []
    timing = {"sample": [], "p2_rise": [], "p2_fall": []}
    for k, (kind, _) in enumerate(samples):
        # Find the edges around the CLK fall that ends sample k's phase 1
        nominal = tdel + (k + 0.5) * tclk
        if kind in ("bis_h", "bis_l"):
            continue
        fall = next((x for x in clk_fall if abs(x - nominal) < 0.2 * tclk), None)
        if fall is None:
            raise BenchError(f"sample {k}: no CLK fall in the record")
        rise = next((x for x in clk_rise if 0 < x - fall < tclk), None)
        s = next((x for x in p1e_fall if 0 < x - fall < 0.4 * tclk), None)
        r = next((x for x in p2_rise if 0 < x - fall < 0.4 * tclk), None)
        f = next((x for x in p2_fall if rise is not None and 0 < x - rise < 0.4 * tclk), None)
        if None in (rise, s, r, f):
            raise BenchError(f"sample {k}: a clock edge is missing from the record")
        timing["sample"].append(s - fall)
        timing["p2_rise"].append(r - fall)
        timing["p2_fall"].append(f - rise)

        # Read the input before the sampling edge, D mid phase 2, the residue before P2 falls
        vin = value_at(t, tab["vind"], s - model_fit.READ_BEFORE)
        mid = 0.5 * (r + f)
        d = (logic_level(value_at(t, tab["h"], mid), vdd)
             + logic_level(value_at(t, tab["l"], mid), vdd) - 1)
        end = f - model_fit.READ_BEFORE
        res = value_at(t, tab["outd"], end)
        i0 = next(i for i, x in enumerate(t) if x >= r)
        i1 = next(i for i, x in enumerate(t) if x > end)
        wave = ([x - r for x in t[i0:i1]], tab["outd"][i0:i1])
        out.append((kind, vin, d, res, wave))
    if not out:
        raise BenchError("no residue in the schedule")
    means = {name: sum(v) / len(v) for name, v in timing.items()}
    return out, means


def read_text(path):
    """A file's text; BenchError when it is missing."""
    try:
        with open(path) as f:
            return f.read()
    except OSError as exc:
        raise BenchError(f"cannot read {path}: {exc}") from exc


def run_ngspice(path, folder, name, ngspice="ngspice"):
    """Run one deck in `folder`; its output text; BenchError when ngspice fails."""
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("\n".join(SPICEINIT) + "\n")

    # Keep ngspice's messages (stderr) apart from the echoed lines (stdout), as the tester does
    log = os.path.join(folder, name + ".log")
    err = os.path.join(folder, name + ".err")
    with open(log, "w") as f, open(err, "w") as g:
        p = subprocess.run([ngspice, "-b", path], cwd=folder, stdout=f, stderr=g)
    text = read_text(log)
    if p.returncode != 0:
        raise BenchError(f"ngspice exited with {p.returncode}; see {log} and {err}")
    return text


def transistor_run(env, root, folder):
    """The transient at the corner: (phase records, thresholds, timing)."""
    template = read_text(os.path.join(root, TEMPLATE))
    samples = schedule()
    path = os.path.join(folder, "model_residue.sp")
    table = "model_residue.dat"
    with open(path, "w") as f:
        f.write(deck(template, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], root, samples, table))
    print(f"model bench: transient of {len(samples)} samples", flush=True)
    text = run_ngspice(path, folder, "model_residue")
    records = parse(text, len(samples))
    check_inputs(records, samples)
    vdd = float(env["SIGNOFF_VDD"])
    th = thresholds(records, vdd)
    tab = read_table(os.path.join(folder, table), COLUMNS)
    rows, timing = phases(tab, samples)
    return rows, th, timing


def noise_run(env, root, folder):
    """Input-referred noise (V rms), an estimate from .noise at the corner."""
    try:
        text = innernets.inline(read_text(os.path.join(root, NOISE_DECK)), root)
    except (OSError, innernets.ListingError) as exc:
        raise BenchError(str(exc)) from exc
    title, _, body = text.partition("\n")
    head = [title, f"* written by midrac/model_bench.py from {NOISE_DECK}",
            f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    path = os.path.join(folder, "model_noise.sp")
    with open(path, "w") as f:
        f.write("\n".join(head + [body]))
    print("model bench: .noise at the corner", flush=True)
    return noise_from(run_ngspice(path, folder, "model_noise"))


def noise_from(text):
    """Input-referred noise (V rms) from the noise deck's output: its one in_noise_mv line."""
    found = NOISE_LINE.findall(text)
    if len(found) != 1:
        raise BenchError(f"the noise deck printed in_noise_mv {len(found)} times")
    try:
        value = float(found[0])
    except ValueError as exc:
        raise BenchError(f"garbled in_noise_mv: {found[0]}") from exc
    if not math.isfinite(value) or value <= 0:
        raise BenchError(f"in_noise_mv is {value}")
    return 1e-3 * value


def tone_parameters(params, timing, noise):
    """{tb parameter: value} for the tone bench."""
    return {
        "GS": params["gs"], "GD": params["gd"], "VO": params["vo"],
        "TH_H": params["th_h"], "TH_L": params["th_l"],
        "SR": params["sr"] * 1e-9, "TAU": params["tau"] * 1e9,
        "T_SAMPLE": timing["sample"] * 1e9, "T_P2_RISE": timing["p2_rise"] * 1e9,
        "T_P2_FALL": timing["p2_fall"] * 1e9,
        "NOISE": noise, "SEED": NOISE_SEED,
        "AMPLITUDE": AMPLITUDE, "BIN": BIN, "POINTS": POINTS,
    }


def tone_run(root, folder, values, iverilog="iverilog", vvp="vvp"):
    """Codes of the tone bench: the model with the logic in Icarus."""
    top = "midrac_model_tone_tb"
    rtl = sorted(p for p in glob.glob(os.path.join(root, "rtl", "*.sv")) if os.path.basename(p) not in RTL_SKIP)
    sources = [os.path.join(root, MODEL), *rtl, os.path.join(root, TONE_TB)]
    binary = os.path.join(folder, "model_tone.vvp")
    defines = []
    for name, value in values.items():
        text = f"{value:d}" if isinstance(value, int) else f"{value:.12g}"
        defines.append(f"-P{top}.{name}={text}")
    print("model bench: tone through the model and the logic (Icarus)", flush=True)
    p = subprocess.run([iverilog, "-g2012", "-Wall", "-s", top, "-o", binary, *defines, *sources],
                       capture_output=True, text=True)
    if p.returncode != 0:
        raise BenchError(f"iverilog failed: {p.stderr.strip()}")
    log = os.path.join(folder, "model_tone.log")
    p = subprocess.run([vvp, "-n", binary], cwd=folder, capture_output=True, text=True)
    with open(log, "w") as f:
        f.write(p.stdout + p.stderr)
    if p.returncode != 0:
        raise BenchError(f"the tone bench failed; see {log}")
    return codes_from(p.stdout, values["POINTS"])


def codes_from(text, points):
    """Codes 0..points-1 from the tone bench's tone_code lines, each once, 0..62."""
    codes = {}
    for line in text.splitlines():
        if not line.startswith("tone_code"):
            continue
        m = CODE_LINE.match(line.strip())
        if not m:
            raise BenchError(f"garbled code line: {line}")
        k, code = int(m.group(1)), int(m.group(2))
        if k in codes or code > 62:
            raise BenchError(f"code line repeated or out of range: {line}")
        codes[k] = code
    if sorted(codes) != list(range(points)):
        raise BenchError(f"the tone bench gave {len(codes)} codes, {points} expected")
    return [codes[k] for k in range(points)]


def run(env=os.environ, root=None):
    """Every step at the corner; the figures {name: value}. Raises on any failure."""
    root = os.path.abspath(root or os.getcwd())
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not env.get(key):
            raise BenchError(f"{key} is not set (run under signoff)")
    folder = env["SIGNOFF_DIR"]
    if not os.path.isdir(folder):
        raise BenchError(f"no run folder {folder}")
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(env[key]):
            raise BenchError(f"{key}: no file {env[key]}")

    # Simulate the transistors: residues, settling, thresholds
    rows, (th_h, th_l), timing = transistor_run(env, root, folder)
    noise = noise_run(env, root, folder)

    # Fit on the fit inputs, agreement on the held-out ones
    settle_time = timing["p2_fall"] + TCLK / 2 - timing["p2_rise"] - model_fit.READ_BEFORE
    sr, tau = model_fit.fit_settling([r[4] for r in rows if r[0] != "warm"])
    fit_rows = [(r[1], r[2], r[3]) for r in rows if r[0] == "fit"]
    held_rows = [(r[1], r[2], r[3]) for r in rows if r[0] == "held"]
    gs, gd, vo = model_fit.fit_gains(fit_rows, sr, tau, settle_time)
    model = model_fit.Model(gs, gd, vo, sr, tau, settle_time)
    err = model_fit.residue_error(model, held_rows)
    print(f"model bench: fit done, held-out error {1e3 * err:.3f} mV", flush=True)

    params = {"gs": gs, "gd": gd, "vo": vo, "sr": sr, "tau": tau, "th_h": th_h, "th_l": th_l}
    codes = tone_run(root, folder, tone_parameters(params, timing, noise))
    sndr = sndr_db(codes, BIN)
    return {
        "sndr_db": sndr, "residue_err_mv": 1e3 * err,
        "gs": gs, "gd": gd, "vo_mv": 1e3 * vo, "sr_v_per_us": 1e-6 * sr, "tau_ns": 1e9 * tau,
        "th_h_mv": 1e3 * th_h, "th_l_mv": 1e3 * th_l, "noise_mv": 1e3 * noise,
        "settle_ns": 1e9 * settle_time, "fin_mhz": 1e-6 * BIN / POINTS * FS,
    }


NAMES = ["sndr_db", "residue_err_mv", "gs", "gd", "vo_mv", "sr_v_per_us", "tau_ns", "settle_ns",
         "th_h_mv", "th_l_mv", "noise_mv", "fin_mhz"]


def main(argv=None):
    argparse.ArgumentParser(description="Midrac model bench (signoff command bench)").parse_args(argv)
    try:
        figures = run()
    except (BenchError, ThresholdError, TableError, UndefinedLevel, SndrError,
            model_fit.FitError, OSError, ValueError) as exc:
        print(f"model bench failed: {exc}", file=sys.stderr)
        return 1
    print("noise_mv: an estimate from .noise (phase 2 held, plus kT/C), added to each sample")
    for name in NAMES:
        print(f"{name} = {figures[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
