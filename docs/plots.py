"""Datasheet plots"""

import argparse
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
LSB_MV = 25.0


def figures(path):
    """{name: value} of the 'name = number' lines of a log."""
    found = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE_LINE.match(line)
            if match:
                found[match.group(1)] = float(match.group(2))
    return found


def table(path):
    """Columns of an ngspice wrdata file with vector names (wr_vecnames), by name."""
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names):
        sys.exit(f"plots: {path}: {data.shape[1]} columns for {len(names)} names")
    return {name: data[:, k] for k, name in enumerate(names)}


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)
    print(f"plots: wrote {path}")


def plot_codes(spec, out):
    """Codes against input at each corner, over the ideal transfer."""
    fig, ax = plt.subplots(figsize=(6, 4))
    vin = np.linspace(-850, 850, 2001)
    ax.plot(vin, np.clip(np.round(vin / LSB_MV) + 31, 0, 62), color="0.6", lw=1, label="ideal")
    for corner, marker in zip(CORNERS, "os^v"):
        found = figures(os.path.join(spec, "convert", corner, "post.log"))
        count = sum(1 for name in found if name.startswith("code_"))
        xs = [found[f"vin_{k:02d}_mv"] for k in range(count)]
        ys = [found[f"code_{k:02d}"] for k in range(count)]
        ax.plot(xs, ys, marker, ms=4, fillstyle="none", label=corner)
    ax.set_xlabel("differential input (mV)")
    ax.set_ylabel("code")
    ax.set_title("Codes, 16 DC inputs at 4 MS/s (convert, extracted core)", fontsize=9)
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3)
    save(fig, out)


def plot_residue(spec, out):
    """Differential residue over two conversions at tt."""
    data = table(os.path.join(spec, "residue", "tt", "residue.dat"))
    time = data["time"] * 1e9
    keep = (time > 255) & (time < 755)
    fig, ax = plt.subplots(figsize=(6, 3.5))
    ax.plot(time[keep], data["outd"][keep], lw=1, label="residue (OUTP - OUTN)")
    ax.plot(time[keep], 0.8 * (data["p2"][keep] > 0.9), color="0.7", lw=0.8, label="phase 2")
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("V")
    ax.set_title("Residue, inputs +0.78 V then -0.78 V (residue, tt, extracted core)", fontsize=9)
    ax.legend(fontsize=8, loc="lower left")
    ax.grid(alpha=0.3)
    save(fig, out)


def plot_loop_gain(spec, out):
    """Phase-2 loop gain, differential and common mode, at each corner."""
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner in CORNERS:
        path = os.path.join(spec, "stability", corner, "loop_gain_phi2.dat")
        data = table(path)
        top.semilogx(data["frequency"], data["tdm_db"], lw=1, label=f"DM {corner}")
        bottom.semilogx(data["frequency"], data["tdm_ph"], lw=1, label=f"DM {corner}")
    data = table(os.path.join(spec, "stability", "tt", "loop_gain_phi2.dat"))
    top.semilogx(data["frequency"], data["tcm_db"], "k--", lw=1, label="CM tt")
    bottom.semilogx(data["frequency"], data["tcm_ph"], "k--", lw=1, label="CM tt")
    top.set_ylabel("loop gain (dB)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.set_title("Phase-2 loop gain (stability, extracted core)", fontsize=9)
    top.legend(fontsize=7, ncol=2)
    for ax in (top, bottom):
        ax.grid(alpha=0.3, which="both")
    save(fig, out)


def plot_spectrum(spec, out):
    """Spectrum of the model's codes at the worst corner of model_sndr."""
    runs = {}
    for corner in CORNERS:
        found = figures(os.path.join(spec, "model", corner, "command.log"))
        runs[corner] = found["sndr_db"]
    worst = min(runs, key=runs.get)
    with open(os.path.join(spec, "model", worst, "model_tone.log")) as handle:
        codes = np.array([float(line.split()[2]) for line in handle if line.startswith("tone_code ")])
    codes = codes - codes.mean()
    power = np.abs(np.fft.rfft(codes)) ** 2
    power /= power.max()
    fig, ax = plt.subplots(figsize=(6, 3.5))
    bins = np.arange(len(power)) / len(codes) * 4.0
    ax.plot(bins, 10 * np.log10(np.maximum(power, 1e-12)), lw=0.8)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("dB from the tone")
    ax.set_ylim(-100, 5)
    ax.set_title(f"Model spectrum at {worst}, SNDR {runs[worst]:.1f} dB (model)", fontsize=9)
    ax.grid(alpha=0.3)
    save(fig, out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", default="build/signoff/midrac/spec", help="signoff's spec folder")
    parser.add_argument("--out", default="docs")
    args = parser.parse_args(argv)
    plots = [(plot_codes, "codes.png"), (plot_residue, "residue.png"),
             (plot_loop_gain, "loop-gain.png"), (plot_spectrum, "spectrum.png")]
    for plot, name in plots:
        plot(args.spec, os.path.join(args.out, name))
    return 0


if __name__ == "__main__":
    sys.exit(main())
