"""Test-mode bench: the tester procedure's first-cycle thresholds against the transistors.

Circuit (schematic, signoff's corner models): the first-cycle sampling path of Midrac on
transistors, as in analog/midrac.spice without the cosimulated logic: bias, core (MDAC,
op-amp, CMFB), sub-ADC, clock generator, reference decoupling and the top level's wire
loads. FIRST comes from a kit sky130_fd_sc_hd__inv_2 whose input a stimulus source holds
low, so FIRST is high and every phase 1 is a cycle-1 sample (P3): the input goes onto the
MDAC and both comparators, which decide at P1C's fall. The test-mode output is not built
yet: the decisions H_1 and L_1 are read at the sub-ADC's outputs H and L, each loaded by a
kit buf_2 as the logic boundary loads them. Everything the outside world feeds goes
through the plan's source impedances (benches/common/top_force.spice): supply 1 ohm,
references 50 ohm, IREF 10 uA from 10 Mohm // 2 pF, clock and input 50 ohm with ~1 ns
edges, input common mode 0.8 V.

One transient at the corner holds, one decision per clock period:
  1. WARM samples that are not used (the first phase 1 after the operating point);
  2. the tester's staircase for H_1: +Vref/4 +-60 mV in uniform STEP, rising;
  3. the tester's staircase for L_1: -Vref/4 +-60 mV, rising;
  4. the transistor values: a bisection of each threshold over the same window, the two
     interleaved, BISECT decisions each, run by ngspice's control block between clock
     periods (stop at each read, alter the input source, resume).
The input changes 10 ns after CLK falls (phase 2, the comparators hold their decisions) and
has the rest of phase 2 and all of phase 1 to settle before the next sample.

The transistor value of a threshold is the midpoint of the tightest bracket that the
bisection's own decisions give (the highest input read as 0 and the lowest read as 1,
within the window): 120 mV / 2**BISECT = 0.47 mV wide, so it is the converter's threshold
within 0.24 mV. It uses none of the staircase's decisions. The tester's value is
midrac.tester.thresholds() on the staircase's decisions. The bench prints both, the errors
and max_err_mv; it exits non-zero when ngspice fails, a read is missing or not a logic
level, or either procedure cannot locate a threshold.

Run from the project's root as a signoff command bench:  python3 -m midrac.tester_bench
"""

import argparse
import os
import re
import subprocess
import sys

from .tester import thresholds, ThresholdError

VREF = 0.8                 # differential reference, V
HALF = 0.060               # half-width of each threshold's window beyond +-Vref/4, V
STEP = 0.005               # the tester's staircase step, V
BISECT = 8                 # decisions per threshold for the transistor value
WARM = 2                   # samples not used at the start
TCLK = 50e-9               # 20 MHz clock
TDEL = 5e-9                # first rising CLK edge
TREAD = 10e-9              # read and input change, after CLK's fall

LEVELS = ["midrac_core", "midrac_subadc", "midrac_clkgen_drv", "midrac_clkgen"]
SAMPLE = re.compile(r"^tester_sample\s+(\d+)\s+(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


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
    w = windows()
    stair_h = staircase(VREF / 4, step=step)
    stair_l = staircase(-VREF / 4, step=step)
    out = [("warm", stair_h[0])] * warm
    out += [("stair_h", v) for v in stair_h]
    out += [("stair_l", v) for v in stair_l]
    for _ in range(n_bisect):
        out += [("bis_h", None), ("bis_l", None)]
    assert w["h"][0] == stair_h[0] or abs(w["h"][0] - stair_h[0]) < 1e-12
    return out


def deck(header, netlist, root, samples, tclk=TCLK, tdel=TDEL, tread=TREAD):
    """ngspice deck (text) for the sample schedule `samples` (from schedule())."""
    w = windows()
    inc = "\n".join(f".include {os.path.join(root, 'analog', c + '.spice')}" for c in LEVELS)
    n = len(samples)
    tstop = read_time(n - 1, tclk, tdel, tread) + 1e-9
    v0 = samples[0][1]
    lines = [
        "* tester: first-cycle thresholds of Midrac from the tester's staircase and a bisection",
        "* written by midrac/tester_bench.py",
        f".include {header}",
        f".include {netlist}",
        inc,
        ".option method=gear klu tmax=0.5n",
        f".param tclk={tclk} tdel={tdel}",
        ".csparam vmid={vdd/2}",
        "",
        "*** Force, with the plan's source impedances (benches/common/top_force.spice)",
        "VSUP vsup 0 {vdd}",
        "RSUP vsup vdd 1",
        "VRP vrefp_src 0 1.2",
        "RRP vrefp_src vrefp 50",
        "VRN vrefn_src 0 0.4",
        "RRN vrefn_src vrefn 50",
        "IIREF 0 iref 10u",
        "RIREF iref 0 10meg",
        "CIREF iref 0 2p",
        "VCLK clk_src 0 pulse(0 {vdd} {tdel} 1n 1n {tclk/2-1n} {tclk})",
        "RCLK clk_src clk 50",
        "* Input: a DC level the control block alters between samples; 0.4 ns RC: ~1 ns edges",
        f"VD vd_raw 0 dc {v0:.6f}",
        "RVD vd_raw vd_src 1k",
        "CVD vd_src 0 0.4p",
        "VCM cm_src 0 0.8",
        "EVP vinp_src cm_src vd_src 0 0.5",
        "EVN vinn_src cm_src vd_src 0 -0.5",
        "RVP vinp_src vinp 50",
        "RVN vinn_src vinn 50",
        "* FIRST from a kit cell (A VGND VNB VPB VPWR Y), its input held low: every phase 1 is P3",
        "VFN fn_src 0 0",
        "XFST fn_src 0 0 vdd vdd first sky130_fd_sc_hd__inv_2",
        "",
        "*** The first-cycle path: analog/midrac.spice without the logic",
        "XBIAS iref vbp vbpc vbnc vcmb vcmi ibh ibl vdd 0 midrac_bias",
        "XCORE vinp vinn outp outn bp bn vrefp vrefn vcmi vbp vbpc vbnc vcmb",
        "+ p1 p1b p1e p1eb p2 p2b p3 p3b p1i p1ib sh shb snh snhb sl slb snl snlb vdd 0 midrac_core",
        "XSUB bp bn vrefp vrefn ibh ibl p1 p1b p1c p1cb p2 p2b h l sh shb snh snhb sl slb snl snlb",
        "+ vdd 0 midrac_subadc",
        "XCLK clk first clko p1 p1b p1e p1eb p1c p1cb p2 p2b p3 p3b p1i p1ib vdd 0 midrac_clkgen",
        "XDCP vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6",
        "XDCN vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6",
        "* the logic boundary's loads: kit buf_2 inputs on CLKO, H and L",
        "XBCLK clko 0 0 vdd vdd bclk sky130_fd_sc_hd__buf_2",
        "XBH h 0 0 vdd vdd bh sky130_fd_sc_hd__buf_2",
        "XBL l 0 0 vdd vdd bl sky130_fd_sc_hd__buf_2",
        "* wire loads of analog/midrac.spice",
        "CW_P1 p1 0 15f", "CW_P1B p1b 0 15f", "CW_P2 p2 0 15f", "CW_P2B p2b 0 15f",
        "CW_P1E p1e 0 8f", "CW_P1EB p1eb 0 8f", "CW_P1C p1c 0 8f", "CW_P1CB p1cb 0 8f",
        "CW_P3 p3 0 10f", "CW_P3B p3b 0 10f", "CW_P1I p1i 0 8f", "CW_P1IB p1ib 0 8f",
        "CW_BP bp 0 10f", "CW_BN bn 0 10f", "CW_H h 0 5f", "CW_L l 0 5f",
        "CW_FST first 0 5f", "CW_CKO clko 0 5f",
        "",
        ".save v(h) v(l) v(vd_src)",
        "",
        ".control",
        "set num_threads=1",
    ]
    for k in range(n):
        lines.append(f"stop when time = {read_time(k, tclk, tdel, tread):.4e}")
    lo_h, hi_h = w["h"]
    lo_l, hi_l = w["l"]
    lines += [
        f"let loh = {lo_h:.6f}", f"let hih = {hi_h:.6f}", "let midh = (loh + hih) / 2",
        f"let lol = {lo_l:.6f}", f"let hil = {hi_l:.6f}", "let midl = (lol + hil) / 2",
        f"let vin = {v0:.6f}",
        f"tran 0.1n {tstop:.4e}",
    ]
    for k, (kind, _) in enumerate(samples):
        lines += [
            f"* sample {k}: {kind}",
            "let hv = v(h)[length(v(h)) - 1]",
            "let lv = v(l)[length(v(l)) - 1]",
            f"echo tester_sample {k} {kind} $&vin $&hv $&lv",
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
    return "\n".join(lines)


def parse(text, n):
    """[(kind, vin V, h V, l V)] for samples 0..n-1 from ngspice's output; raises BenchError."""
    got = {}
    for line in text.splitlines():
        m = SAMPLE.match(line.strip())
        if m:
            try:
                got[int(m.group(1))] = (m.group(2),) + tuple(float(m.group(i)) for i in (3, 4, 5))
            except ValueError as e:
                raise BenchError(f"unreadable sample line: {line.strip()}") from e
    if "tester_end" not in text:
        raise BenchError("the control block did not reach its end")
    missing = [k for k in range(n) if k not in got]
    if missing:
        raise BenchError(f"samples missing from the output: {missing[:5]}")
    return [got[k] for k in range(n)]


def logic(v, vdd):
    """0 or 1 for a full-swing level (below 20 % or above 80 % of vdd); 2 otherwise."""
    if v < 0.2 * vdd:
        return 0
    if v > 0.8 * vdd:
        return 1
    return 2


def reads(records, kind, vdd):
    """(vins, bits) of the samples of `kind`; bits from H for *_h, from L for *_l."""
    col = 2 if kind.endswith("_h") else 3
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


def run(env=os.environ, root=None, step=STEP, n_bisect=BISECT):
    """Write the deck into SIGNOFF_DIR, simulate, return the figures; raises on failure."""
    root = root or os.getcwd()
    sdir = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    samples = schedule(n_bisect=n_bisect, step=step)
    path = os.path.join(sdir, "tester.sp")
    with open(path, "w") as f:
        f.write(deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], root, samples))
    log = os.path.join(sdir, "tester.log")
    with open(log, "w") as f:
        p = subprocess.run(["ngspice", "-b", path], cwd=sdir, stdout=f, stderr=subprocess.STDOUT)
    with open(log) as f:
        text = f.read()
    if p.returncode != 0:
        raise BenchError(f"ngspice exited with {p.returncode}; see {log}")
    return figures(parse(text, len(samples)), vdd)


def main(argv=None):
    ap = argparse.ArgumentParser(description="Midrac tester bench (signoff command bench)")
    ap.add_argument("--step-mv", type=float, default=1e3 * STEP, help="staircase step, mV")
    ap.add_argument("--bisect", type=int, default=BISECT, help="decisions per threshold")
    args = ap.parse_args(argv)
    try:
        figs = run(step=1e-3 * args.step_mv, n_bisect=args.bisect)
    except (BenchError, ThresholdError, KeyError, OSError) as e:
        print(f"tester bench failed: {e}", file=sys.stderr)
        print("max_err_mv = 1000")
        return 1
    for name in ["th_h_mv", "tr_h_mv", "err_h_mv", "th_l_mv", "tr_l_mv", "err_l_mv",
                 "max_err_mv"]:
        print(f"{name} = {figs[name]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
