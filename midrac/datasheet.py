"""Datasheet tables from a sign-off run"""

import argparse
import csv
import glob
import math
import os
import re
import statistics
import sys

COLUMNS = ["row", "where", "value", "unit", "netlist"]
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
PLACEHOLDER = re.compile(r"\{\{table:(\w+)\}\}")


class DatasheetError(ValueError):
    """A sign-off result that is missing or cannot be read."""


def read_values(path):
    """Records of signoff's spec/values.csv, each value a float."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != COLUMNS:
        raise DatasheetError(f"{path}: header is not {','.join(COLUMNS)}")
    records = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(COLUMNS):
            raise DatasheetError(f"{path}:{number}: {len(row)} fields, not {len(COLUMNS)}")
        record = dict(zip(COLUMNS, row))
        try:
            record["value"] = float(record["value"])
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {record['value']!r} is not a number") from None
        if not math.isfinite(record["value"]):
            raise DatasheetError(f"{path}:{number}: value is not finite")
        records.append(record)
    return records


def spread(values):
    """(least, where, typical at tt or None, greatest, where) of {where: value}."""
    if not values:
        raise DatasheetError("no values to summarise")
    low = min(values, key=lambda where: values[where])
    high = max(values, key=lambda where: values[where])
    return values[low], low, values.get("tt"), values[high], high


def row_values(records, row):
    """{where: value} of one row of values.csv."""
    values = {r["where"]: r["value"] for r in records if r["row"] == row}
    if not values:
        raise DatasheetError(f"row {row} has no value in values.csv")
    return values


def read_figure(spec_dir, bench, name):
    """{run folder: value} of a figure that a bench printed, from its run and post logs."""
    values = {}
    for folder in sorted(glob.glob(os.path.join(spec_dir, bench, "*"))):
        for log in ("run.log", "post.log"):
            path = os.path.join(folder, log)
            if not os.path.isfile(path):
                continue
            with open(path, errors="replace") as handle:
                for line in handle:
                    match = FIGURE_LINE.match(line)
                    if match and match.group(1) == name:
                        values[os.path.basename(folder)] = float(match.group(2))
    if not values:
        raise DatasheetError(f"{bench}.{name} is not printed in {os.path.join(spec_dir, bench)}")
    return values


def samples(values):
    """The mismatch samples' values of {run folder: value}, without the bench's corner runs."""
    picked = {folder: value for folder, value in values.items() if "_sample_" in folder}
    if not picked:
        raise DatasheetError("no mismatch sample among the runs " + ", ".join(sorted(values)))
    return picked


def mean_sigma(values):
    """Mean and sample standard deviation (n - 1) of mismatch samples."""
    if len(values) < 2:
        raise DatasheetError("a spread needs two samples or more")
    return statistics.mean(values), statistics.stdev(values)


def number(value, digits=3):
    """A figure with `digits` significant digits, blank for None."""
    if value is None:
        return ""
    if value == 0:
        return "0"
    return f"{value:.{digits}g}"


def corner_cell(value, where, digits):
    """'value (corner)' for a min or max cell."""
    place = where.replace("_sample_", " sample ").replace(" temp=85 vdd=1.62", ", 85 C, 1.62 V")
    return f"{number(value, digits)} ({place})"


def spread_cells(values, digits, scale):
    """Min, typ and max cells; min and max name their place, and a lone value stands as typ."""
    values = {where: value * scale for where, value in values.items()}
    low, low_at, typ, high, high_at = spread(values)
    if len(values) == 1:
        return ["", number(low, digits), ""]
    if low == high:
        return [number(low, digits), number(typ, digits), number(high, digits)]
    return [corner_cell(low, low_at, digits), number(typ, digits), corner_cell(high, high_at, digits)]


def figure_line(entry, records, spec_dir):
    """One table line: figure, specification, min, typ, max, unit, run."""
    label, source, unit, limit, run = entry[:5]
    digits = entry[5] if len(entry) > 5 else 3
    scale = entry[6] if len(entry) > 6 else 1.0
    kind, _, key = source.partition(":")
    if kind == "row":
        cells = spread_cells(row_values(records, key), digits, scale)
    elif kind == "figure":
        bench, name = key.split(".")
        cells = spread_cells(read_figure(spec_dir, bench, name), digits, scale)
    elif kind == "sigma":
        bench, name = key.split(".")
        mean, sigma = mean_sigma([v * scale for v in samples(read_figure(spec_dir, bench, name)).values()])
        cells = ["", f"{number(sigma, digits)} sigma, mean {number(mean, digits)}", ""]
    else:
        raise DatasheetError(f"unknown source {source!r}")
    return f"| {label} | {limit} | " + " | ".join(cells) + f" | {unit} | {run} |"


def table(entries, records, spec_dir):
    """A markdown table of figures."""
    lines = ["| figure | specification | min | typ | max | unit | run |", "|---|---|---|---|---|---|---|"]
    lines += [figure_line(entry, records, spec_dir) for entry in entries]
    return "\n".join(lines)


# Figure: label, source (row:ROW of values.csv, figure:BENCH.NAME or sigma:BENCH.NAME of the run
# logs), unit, specification, run (bench, corners, netlist), significant digits
EXTRACTED = "every analog block extracted"
TABLES = {
    "conversion": [
        ("worst code error, 16 DC inputs at 4 MS/s", "row:convert", "LSB", "within +-1",
         f"convert, 4 corners, {EXTRACTED}"),
        ("worst code error of the conversions that start 2 us after a 1 us supply ramp ends",
         "row:startup", "LSB", "within +-1", f"startup, 4 corners, {EXTRACTED}"),
        ("worst error of the first three codes, RST_N released 1.5 us after a 10 ns supply ramp",
         "row:reset_hold_fast_ramp", "LSB", "within +-1", f"startup_fast, 4 corners, {EXTRACTED}"),
        ("worst error of the first three codes, RST_N released 1.485 us after CLK starts",
         "row:reset_hold_clock_start", "LSB", "within +-1", f"startup_clock, 4 corners, {EXTRACTED}"),
        ("worst code error, 4 inputs 0.25 LSB from major transitions", "row:mismatch", "LSB", "within +-1",
         f"mismatch, tt, 20 fixed seeds, {EXTRACTED}"),
        ("input-referred offset", "sigma:mismatch.offset_00_mv", "mV", "",
         f"mismatch, tt, 20 fixed seeds, {EXTRACTED}"),
        ("cycle-1 residue at +6.25 mV input", "sigma:mismatch.res1_00_mv", "mV", "sigma <= 4",
         f"mismatch, tt, 20 fixed seeds, {EXTRACTED}"),
        ("the op-amp's offset at the residue", "sigma:opamp_ac.res_offset_mv", "mV", "sigma <= 4",
         "opamp_ac, tt, 20 fixed seeds, op-amp schematic, bias extracted"),
        ("worst code error at 6 MS/s, 8 DC inputs", "row:convert_6msps", "LSB", "stretch: within +-1",
         f"convert_6msps, 4 corners, {EXTRACTED}"),
        ("SNDR, -1 dBFS tone near 1.7 MHz at 4 MS/s", "row:model_sndr", "dB", ">= 34 (stretch 35.5)",
         "model, 4 corners, parameters from the extracted analog part", 4),
        ("model residue against the transistors", "row:model_residue", "mV", "<= 3",
         f"model, 4 corners, {EXTRACTED}"),
        ("input-referred noise (estimate from .noise)", "row:noise_input", "mV rms", "<= 1",
         f"opamp_noise, 4 corners, {EXTRACTED}"),
        ("supply power while converting", "figure:convert.power_mw", "mW", "< 4.2 at tt",
         f"convert, 4 corners, {EXTRACTED}"),
    ],
    "analog": [
        ("MDAC residue error at the end of phase 2", "row:residue", "mV", "<= 6",
         f"residue, 4 corners, {EXTRACTED}"),
        ("phase margin, phase-2 loop (lower of DM and CM)", "row:loop_pm", "deg", ">= 55",
         f"stability, 4 corners, {EXTRACTED}"),
        ("phase margin, phase-1 hold loop (lower of DM and CM)", "row:hold_pm", "deg", ">= 55",
         f"stability, 4 corners, {EXTRACTED}"),
        ("op-amp DC gain, output at -0.8 V", "row:r5_gain_low_swing", "dB", ">= 65",
         "opamp_ac, 4 corners, schematic"),
        ("op-amp DC gain, output at +0.8 V", "row:r5_gain_high_swing", "dB", ">= 65",
         "opamp_ac, 4 corners, schematic"),
        ("phase-2 loop crossover", "row:r5_loop_crossover", "MHz", ">= 66",
         "opamp_ac, 4 corners, schematic", 3, 1e-6),
        ("comparator threshold error", "row:comp_threshold", "mV", "<= 50",
         "comp_timing, tt, ss_cold, ff_cold, sub-ADC and clock generator extracted"),
        ("comparator kickback on the sample bus", "row:comp_kickback", "mV", "<= 5",
         "comp_timing, tt, ss_cold, ff_cold, sub-ADC and clock generator extracted"),
        ("kickback left when the top plates open", "row:comp_kick_settled", "mV", "<= 0.3",
         "comp_timing, tt, ss_cold, ff_cold, sub-ADC and clock generator extracted"),
        ("strobe to DAC select against its budget (R7)", "row:r7_strobe_to_select", "ns", ">= 0",
         "comp_timing, tt, ss_cold, ff_cold, sub-ADC and clock generator extracted"),
        ("non-overlap of the phases, least", "row:clk_gap_min", "ns", ">= 0.5",
         "clkgen_edges, 4 corners, clock generator extracted, real loads"),
        ("non-overlap of the phases, largest", "row:clk_gap_max", "ns", "<= 1.5",
         "clkgen_edges, 4 corners, clock generator extracted, real loads"),
        ("slowest phase-line edge, 10-90 %", "row:clk_edges", "ns", "<= 0.3",
         "clkgen_edges, 4 corners, clock generator extracted, real loads"),
        ("comparator bias current over its compliance, least", "row:bias_ibh_min", "uA", ">= 9",
         "bias_op, 4 corners, bias extracted"),
        ("op-amp input common mode VCMI", "row:bias_vcmi_min", "V", "0.36 to 0.44",
         "bias_op, 4 corners, bias extracted"),
        ("tester's thresholds against the transistors", "row:tester", "mV", "<= 10",
         f"tester, 4 corners, {EXTRACTED}"),
    ],
    "logic": [
        ("setup slack, worse of slow and fast", "row:flow_setup", "ns", ">= 0", "flow, routed"),
        ("hold slack, worse of slow and fast", "row:flow_hold", "ns", ">= 0", "flow, routed"),
        ("on-chip variation derate", "row:flow_derate", "%", ">= 5", "flow"),
        ("violations after detailed routing", "row:flow_route", "", "0", "flow, routed"),
        ("failed checks of the self-checking bench", "row:logic_bench", "", "0", "logic, Icarus, around the model"),
        ("output bits unknown after reset", "row:logic_reset", "", "0", "logic, Icarus"),
    ],
}


def render(template, tables):
    """The template with each {{table:NAME}} replaced; an unknown name fails."""
    def fill(match):
        name = match.group(1)
        if name not in tables:
            raise DatasheetError(f"template names an unknown table {name!r}")
        return tables[name]
    return PLACEHOLDER.sub(fill, template)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", default="build/signoff/midrac/spec", help="signoff's spec folder")
    parser.add_argument("--template", default="docs/datasheet.in.md")
    parser.add_argument("--out", default="docs/datasheet.md")
    parser.add_argument("--run", required=True, help="the run that made the figures, e.g. 'CI run of commit abc1234'")
    args = parser.parse_args(argv)
    try:
        records = read_values(os.path.join(args.spec, "values.csv"))
        print(f"datasheet: {len(records)} values from {args.spec}")
        tables = {name: table(entries, records, args.spec) for name, entries in TABLES.items()}
        with open(args.template) as handle:
            text = render(handle.read(), tables)
    except (DatasheetError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    header = (f"<!-- Generated by `python3 -m midrac.datasheet --run '{args.run}'` from {args.template} and "
              f"{args.spec} ({args.run}). Edit the template, not this file. -->\n")
    with open(args.out, "w") as handle:
        handle.write(header + text.replace("{{run}}", args.run))
    print(f"datasheet: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
