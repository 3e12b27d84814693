"""The stability deck rebuilds midrac_core from its three leaf cells so that it can cut the loop
between the op-amp's output pins and the network. These tests hold that copy to the cell: the
same instances, on the same nets, but for the probe's nets (oap/oan on the op-amp side) and the
op-amp's own supply branch (vddo, through the current probe)."""

import os
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def instances(text, names):
    """{name: [nodes and model, lower case]} of the X lines named, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    out = {}
    for line in lines:
        words = line.split(";")[0].split()
        if words and words[0].upper() in names:
            out[words[0].upper()] = [w.lower() for w in words[1:] if "=" not in w]
    return out


def core_as_in_stability(root=ROOT):
    cell = open(os.path.join(root, "analog", "midrac_core.spice")).read()
    body = cell[cell.index(".subckt midrac_core"):]
    return instances(body, {"XMDAC", "XOA", "XCM"})


def stability_copy(root=ROOT):
    deck = open(os.path.join(root, "benches", "stability.sp")).read()
    return instances(deck, {"XMDAC", "XOA", "XCM"})


def normalise(nodes, probe_side):
    """Map the deck's net names onto the cell's: ground, the probe and the op-amp's supply."""
    rename = {"0": "vss", "vddo": "vdd"}
    if probe_side:
        rename.update({"oap": "outp", "oan": "outn"})
    return [rename.get(n, n) for n in nodes]


def test_stability_copy_has_the_cells_instances():
    assert set(stability_copy()) == set(core_as_in_stability()) == {"XMDAC", "XOA", "XCM"}


@pytest.mark.parametrize("name", ["XMDAC", "XOA", "XCM"])
def test_stability_copy_wires_each_instance_as_the_cell(name):
    cell = core_as_in_stability()[name]
    copy = normalise(stability_copy()[name], probe_side=(name == "XOA"))
    assert copy == cell


def test_a_miswired_copy_is_caught():
    # the op-amp's inputs swapped in a copy must not pass
    cell = core_as_in_stability()["XOA"]
    bad = normalise(stability_copy()["XOA"], probe_side=True)
    bad[0], bad[1] = bad[1], bad[0]
    assert bad != cell


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        stability_copy(str(tmp_path))
    with pytest.raises(OSError):
        core_as_in_stability(str(tmp_path))
