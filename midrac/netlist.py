"""Merged extraction netlist."""

import sys
from collections import OrderedDict

MOS_WORDS = ("nfet", "pfet")
JUNCTION = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    """A line of the extracted netlist that this merge cannot read."""


def logical_lines(text):
    """Lines with '+' continuations joined, comments and blanks kept as they are."""
    out = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not out:
                raise NetlistError("a continuation line opens the file")
            out[-1] += " " + raw[1:].strip()
        else:
            out.append(raw.rstrip())
    return out


def parse_params(words):
    """{name: value} of 'name=value' words, in order; raises on a word without '='."""
    params = OrderedDict()
    for word in words:
        if "=" not in word:
            raise NetlistError(f"expected name=value, got {word!r}")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    return params


def device(line):
    """(kind, nets, model, params) of an X line: kind 'mos', 'cap' or 'other'."""
    words = line.split()
    model_at = next((i for i, w in enumerate(words[1:], 1) if "=" in w), len(words)) - 1
    if model_at < 2:
        raise NetlistError(f"no nets or no model in {line!r}")
    nets, model = words[1:model_at], words[model_at]
    params = parse_params(words[model_at + 1:])
    low = model.lower()
    if any(word in low for word in MOS_WORDS):
        if len(nets) != 4:
            raise NetlistError(f"a transistor with {len(nets)} terminals: {line!r}")
        return "mos", nets, model, params
    if "cap_mim" in low and len(nets) == 2:
        return "cap", nets, model, params
    return "other", nets, model, params


def merge_key(nets, model, params):
    """Devices with equal keys are parallel fingers of one device."""
    drain, gate, source, body = nets
    size = tuple((k, params[k]) for k in ("w", "l", "nf") if k in params)
    return model, gate, body, frozenset((drain, source)), size


def merge(text):
    """The netlist text with parallel MOS fingers merged and shorted dummies dropped."""
    # Merge Magic's fingers because the run time follows the device count. A merged device carries
    # mult = m = its finger count and the fingers' mean junctions. The kit's mismatch scales with
    # sqrt(w l mult), so it draws the spread of the fingers taken together.
    lines = logical_lines(text)
    groups = OrderedDict()      # key: [first nets, model, [params...]]
    out, placed = [], False
    body_start = None
    for n, line in enumerate(lines):
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            out.append(line)
            if words and words[0].lower() == ".subckt":
                body_start = len(out)
            continue
        kind, nets, model, params = device(line)
        if kind == "mos":
            drain, gate, source, _ = nets
            if drain == gate == source:
                continue                                    # shorted dummy
            if "mult" in params or "m" in params:
                raise NetlistError(f"a device already carries m: {line!r}")
            key = merge_key(nets, model, params)
            groups.setdefault(key, [nets, model, []])[2].append(params)
        elif kind == "cap" and nets[0] == nets[1]:
            continue                                        # shorted dummy capacitor
        else:
            out.append(line)
    if body_start is None:
        raise NetlistError("no .subckt line")

    # Write each merged device where the subcircuit's body begins
    merged = []
    for n, (nets, model, fingers) in enumerate(groups.values()):
        count = len(fingers)
        params = OrderedDict()
        for key, value in fingers[0].items():
            if key in JUNCTION:
                params[key] = f"{sum(float(f[key]) for f in fingers) / count:.6g}"
            else:
                params[key] = value
        if count > 1:
            params["mult"] = str(count)
            params["m"] = str(count)
        text_params = " ".join(f"{k}={v}" for k, v in params.items())
        merged.append(f"XM{n} {' '.join(nets)} {model} {text_params}")
    return "\n".join(out[:body_start] + merged + out[body_start:]) + "\n"


def counts(text):
    """(MOS devices, capacitors between nets) of a netlist, for the report."""
    mos = caps = 0
    for line in logical_lines(text):
        words = line.split()
        if words and words[0].upper().startswith("X"):
            kind, _, _, params = device(line)
            if kind == "mos":
                mos += int(params.get("m", 1))
        elif words and words[0].upper().startswith("C"):
            caps += 1
    return mos, caps


def main(argv=None):
    """python3 -m midrac.netlist IN.spice OUT.spice"""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m midrac.netlist IN.spice OUT.spice", file=sys.stderr)
        return 2
    try:
        text = open(argv[0]).read()
        result = merge(text)
    except (OSError, NetlistError) as exc:
        print(f"netlist: {exc}", file=sys.stderr)
        return 1
    with open(argv[1], "w") as f:
        f.write(result)
    before = sum(1 for l in logical_lines(text) if l.split() and l.split()[0].upper().startswith("X"))
    after = sum(1 for l in logical_lines(result) if l.split() and l.split()[0].upper().startswith("X"))
    print(f"netlist: {argv[0]} -> {argv[1]}: {before} devices -> {after}, "
          f"{counts(result)[0]} transistor fingers, {counts(result)[1]} capacitors kept")
    return 0


if __name__ == "__main__":
    sys.exit(main())
