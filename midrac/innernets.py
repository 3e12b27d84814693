"""Nets that a deck reads or holds inside a drawn block."""

import os
import sys

# The check's control lines, which plain decks include; $ROOT is the project's root
CHECK = os.path.join("benches", "common", "inner_nets.ctl")


class ListingError(ValueError):
    """A listing that this check cannot read."""


def element_nets(listing):
    """[(element, [words after the name])] of an expanded ngspice listing (`listing e`)."""
    elements = []
    for line in listing.splitlines():
        words = line.split()
        if len(words) < 3 or words[1] != ":" or not words[0].isdigit():
            continue
        name = words[2].lower()
        if name.startswith("."):
            continue
        elements.append((name, [w.lower() for w in words[3:]]))
    if not elements:
        raise ListingError("no element lines in the listing")
    return elements


def missing(listing, nets):
    """Nets (dotted paths such as xana.xsub.xch_gp) that no element inside their instance touches."""
    elements = element_nets(listing)
    lost = []
    for net in nets:
        net = net.lower()
        if "." not in net:
            raise ListingError(f"{net!r} is no net inside an instance")
        inside = "." + net.rsplit(".", 1)[0] + "."
        if not any(inside in name and net in words for name, words in elements):
            lost.append(net)
    return lost


def check_lines(root, nets):
    """Control lines that stop a deck written by a script when one of `nets` is missing."""
    with open(os.path.join(root, CHECK)) as f:
        text = f.read().replace("$ROOT", root)
    return [".control", f"set inner_nets = ( {' '.join(nets)} )", ".endc"] + text.splitlines()


def inline(deck, root):
    """A plain deck's text with its include of the check replaced by the check, $ROOT filled in."""
    include = f".include $ROOT/{CHECK}"
    if deck.count(include) != 1:
        raise ListingError(f"the deck includes {CHECK} {deck.count(include)} times, not once")
    with open(os.path.join(root, CHECK)) as f:
        text = f.read().replace("$ROOT", root)
    return deck.replace(include, text.rstrip("\n"))


def main(argv):
    """Exit 0 when every net is in the listing, 1 when one is missing, 2 when the check cannot run."""
    if len(argv) < 3:
        print("usage: python3 -m midrac.innernets LISTING NET [NET ...]", file=sys.stderr)
        return 2
    listing, nets = argv[1], argv[2:]
    try:
        with open(listing) as f:
            lost = missing(f.read(), nets)
    except (OSError, ListingError) as err:
        print(f"innernets: {err}")
        return 2
    for net in lost:
        print(f"innernets: {net} is not in the netlist")
    print(f"innernets: {len(nets) - len(lost)} of {len(nets)} nets found")
    return 1 if lost else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
