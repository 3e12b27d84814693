"""Bench structure tests."""

import glob
import os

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
