"""Core-seconds of a sign-off run's benches."""

import os
import sys
from collections import defaultdict

# A run folder holds the deck or command that signoff wrote first and the log it wrote last
STARTS = ("run.sp", "command.log.cmd", "run.log.cmd")
ENDS = ("run.log", "command.log")


class CostError(ValueError):
    """A run folder whose start or end cannot be read."""


def run_seconds(folder):
    """Seconds from a run's first file to its log's last write; one ngspice thread a run."""
    starts = [os.path.getmtime(os.path.join(folder, n)) for n in STARTS if os.path.exists(os.path.join(folder, n))]
    ends = [os.path.getmtime(os.path.join(folder, n)) for n in ENDS if os.path.exists(os.path.join(folder, n))]
    if not starts or not ends:
        raise CostError(f"{folder}: no deck or no log")
    seconds = max(ends) - min(starts)
    if seconds < 0:
        raise CostError(f"{folder}: its log is older than its deck")
    return seconds


def bench_costs(spec_folder):
    """{bench: (runs, core-seconds)} over spec_folder/BENCH/RUN/."""
    if not os.path.isdir(spec_folder):
        raise CostError(f"{spec_folder}: no such folder")
    out = {}
    for bench in sorted(os.listdir(spec_folder)):
        path = os.path.join(spec_folder, bench)
        if not os.path.isdir(path):
            continue
        runs = [os.path.join(path, r) for r in sorted(os.listdir(path)) if os.path.isdir(os.path.join(path, r))]
        if runs:
            out[bench] = (len(runs), sum(run_seconds(r) for r in runs))
    if not out:
        raise CostError(f"{spec_folder}: no bench runs")
    return out


def table(costs):
    """Markdown rows 'bench | runs | core-s a run | core-s', the largest first, and the total."""
    lines = ["| bench | runs | core-s a run | core-s |", "|---|---|---|---|"]
    for bench, (runs, seconds) in sorted(costs.items(), key=lambda kv: -kv[1][1]):
        lines.append(f"| {bench} | {runs} | {seconds / runs:.0f} | {seconds:.0f} |")
    total = sum(s for _, s in costs.values())
    lines.append(f"| all | {sum(r for r, _ in costs.values())} | | {total:.0f} |")
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: python3 -m midrac.cicost SPEC_FOLDER [...]", file=sys.stderr)
        return 2
    merged = defaultdict(lambda: (0, 0.0))
    try:
        for folder in argv:
            for bench, (runs, seconds) in bench_costs(folder).items():
                old = merged[bench]
                merged[bench] = (old[0] + runs, old[1] + seconds)
    except (OSError, CostError) as exc:
        print(f"cicost: {exc}", file=sys.stderr)
        return 1
    print("\n".join(table(dict(merged))))
    return 0


if __name__ == "__main__":
    sys.exit(main())
