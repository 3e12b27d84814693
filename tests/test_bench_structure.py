"""Bench structure tests."""

import glob
import importlib
import os
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOCKS = {"midrac_opamp", "midrac_cmfb", "midrac_mdac"}
LEVELS = {"midrac_core", "midrac_analog", "midrac"}


def instances(text):
    """[(name, [nodes], subcircuit)] of the X lines, continuation lines joined, lower case."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    out = []
    for line in lines:
        words = [w.lower() for w in line.split(";")[0].split() if "=" not in w]
        if words and words[0].startswith("x"):
            out.append((words[0], words[1:-1], words[-1]))
    return out


def deck_instances(name, root=ROOT):
    return instances(open(os.path.join(root, "benches", name)).read())


def rebuilds_core(subs):
    """True where the MDAC and op-amp meet, or a block sits beside a level that holds it."""
    return {"midrac_mdac", "midrac_opamp"} <= subs or bool(subs & LEVELS and subs & BLOCKS)


# Converter decks must simulate the core as one cell
def test_no_deck_rebuilds_the_core():
    for path in sorted(glob.glob(os.path.join(ROOT, "benches", "*.sp"))):
        subs = {sub for _, _, sub in deck_instances(os.path.basename(path))}
        assert not rebuilds_core(subs), f"{os.path.basename(path)} rebuilds the core"


def test_a_rebuilt_core_is_caught():
    deck = "XM a b midrac_mdac\nXO a b midrac_opamp\nXC a b midrac_cmfb\n"
    assert rebuilds_core({sub for _, _, sub in instances(deck)})
    assert rebuilds_core({"midrac_analog", "midrac_cmfb"})
    assert not rebuilds_core({"midrac_opamp", "midrac_cmfb", "midrac_bias"})


def test_stability_probes_between_the_opamp_pins_and_the_network():
    ana = [x for x in deck_instances("stability.sp") if x[2] == "midrac_analog"]
    assert len(ana) == 1
    nodes = ana[0][1]
    # ports ... H L OUTP OUTN OAP OAN VDD VSS: the pairs apart, each on its own net
    outp, outn, oap, oan = nodes[-6:-2]
    assert len({outp, outn, oap, oan}) == 4


def test_instances_parse_continuations():
    text = "XA a b\n+ c d cell w=1\n* XB comment\nR1 a b 1k\n"
    assert instances(text) == [("xa", ["a", "b", "c", "d"], "cell")]


def test_missing_deck_fails(tmp_path):
    with pytest.raises(OSError):
        deck_instances("stability.sp", str(tmp_path))


# ---- Nets inside drawn blocks (flat extractions) ----
DRAWN = {"midrac_core", "midrac_subadc", "midrac_clkgen", "midrac_bias"}
# Decks written by a script: the script names the nets it checks
SCRIPTED = {"tester.sp": "midrac.tester_bench", "model_residue.sp": "midrac.model_bench"}
PATH = re.compile(r"\b(x[a-z0-9_]*(?:\.[a-z0-9_]+)+)")


def subcircuits(root=ROOT):
    """{subcircuit: ({instance: subcircuit}, [ports])} of the analog sources, lower case."""
    cells = {}
    for path in glob.glob(os.path.join(root, "analog", "*.spice")):
        text = open(path).read()
        for body in re.findall(r"^\.subckt\s+(.*?)^\.ends", text, re.M | re.S | re.I):
            lines = body.splitlines()
            words = lines[0].split()
            k = 1
            while k < len(lines) and lines[k].startswith("+"):
                words += lines[k][1:].split()
                k += 1
            name, ports = words[0].lower(), [w.lower() for w in words[1:] if "=" not in w]
            cells[name] = ({i: s for i, _, s in instances(body)}, ports)
    return cells


def inner_paths(text, top, cells):
    """Paths in a deck that name a net inside a drawn cell (ports of the cell aside)."""
    found = set()
    for line in text.lower().splitlines():
        if line.startswith(("*", ".include", "set inner_nets")):
            continue
        for path in PATH.findall(line):
            parts = path.split(".")
            kind = top.get(parts[0])
            for k, part in enumerate(parts[1:], 1):
                if kind in DRAWN:
                    if k == len(parts) - 1 and part not in cells[kind][1]:
                        found.add(path)
                    break
                if kind not in cells:
                    break
                kind = cells[kind][0].get(part)
    return found


def checked_nets(name, text):
    if name in SCRIPTED:
        return set(importlib.import_module(SCRIPTED[name]).INNER_NETS)
    found = re.findall(r"^set inner_nets = \((.*)\)", text, re.M)
    return set(found[0].split()) if found else set()


# Every net that a deck reads or holds inside a drawn cell is one that its check looks for
def test_every_inner_net_is_checked():
    cells = subcircuits()
    unchecked = {}
    for path in sorted(glob.glob(os.path.join(ROOT, "benches", "*.sp"))):
        name = os.path.basename(path)
        text = open(path).read()
        top = {i: s for i, _, s in instances(text)}
        needed = inner_paths(text, top, cells)
        if needed - checked_nets(name, text):
            unchecked[name] = sorted(needed - checked_nets(name, text))
        if needed and name not in SCRIPTED and ".include $ROOT/benches/common/inner_nets.ctl" not in text:
            unchecked[name] = "no check"
    assert not unchecked


def test_an_unchecked_inner_net_is_found():
    cells = {"midrac_analog": ({"xsub": "midrac_subadc"}, ["h"]),
             "midrac_subadc": ({}, ["bp", "bn", "h"])}
    text = "XANA a b midrac_analog\nRH x xana.xsub.xch_gp 1\n.save v(xana.h) v(xana.xsub.bp)\n"
    top = {i: s for i, _, s in instances(text)}
    assert inner_paths(text, top, cells) == {"xana.xsub.xch_gp"}
