"""Inner-net check tests."""

import os
import shutil
import subprocess

import pytest

from midrac import innernets

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

LISTING = """\
\tinner nets test

     1 : inner nets test
     7 : v1 in 0 1
     4 : r.xana.xsub.r1 in xana.xsub.xch_gp 1k
     5 : c.xana.xsub.c1 xana.xsub.xch_gp 0 1p
     9 : rh hold xana.xsub.xcl_gp 1e12
    10 : vh hold 0 0.3
    11 : .end
"""


def test_a_net_inside_its_instance_is_found():
    assert innernets.missing(LISTING, ["xana.xsub.xch_gp"]) == []


def test_a_net_that_only_the_deck_touches_is_missing():
    assert innernets.missing(LISTING, ["xana.xsub.xcl_gp"]) == ["xana.xsub.xcl_gp"]


def test_names_are_compared_in_lower_case():
    assert innernets.missing(LISTING, ["XANA.XSUB.XCH_GP", "xana.xsub.XCL_GP"]) == ["xana.xsub.xcl_gp"]


def test_an_element_of_another_instance_does_not_count():
    listing = LISTING.replace("r.xana.xsub.r1", "r.xana.xclk.r1").replace("c.xana.xsub.c1", "c1")
    assert innernets.missing(listing, ["xana.xsub.xch_gp"]) == ["xana.xsub.xch_gp"]


def test_a_top_level_name_is_refused():
    with pytest.raises(innernets.ListingError):
        innernets.missing(LISTING, ["gp"])


def test_a_garbled_listing_is_refused():
    with pytest.raises(innernets.ListingError):
        innernets.missing("no listing here\n", ["xana.xsub.xch_gp"])


def test_main_exits_on_a_missing_net(tmp_path, capsys):
    listing = tmp_path / "inner.lst"
    listing.write_text(LISTING)
    assert innernets.main(["innernets", str(listing), "xana.xsub.xch_gp"]) == 0
    assert innernets.main(["innernets", str(listing), "xana.xsub.xch_gp", "xana.xsub.xcl_gp"]) == 1
    assert "xana.xsub.xcl_gp is not in the netlist" in capsys.readouterr().out


def test_main_fails_without_a_listing_or_nets(tmp_path):
    assert innernets.main(["innernets", str(tmp_path / "none.lst"), "xa.gp"]) == 2
    assert innernets.main(["innernets", str(tmp_path / "none.lst")]) == 2


DECK = """inner nets deck
.subckt blk a b
R1 a n1 1k
C1 n1 b 1p
.ends
V1 in 0 1
X1 in 0 blk
RH hold x1.{net} 1e12
VH hold 0 0.3
.control
set inner_nets = ( x1.{net} )
.endc
.include $ROOT/benches/common/inner_nets.ctl
.control
op
print v(x1.n1)
.endc
.end
"""


# The decks' own check, with $ROOT filled in as signoff fills it, run by ngspice on a block
# that has the net and one that lacks it
@pytest.mark.parametrize("net, stops", [("n1", False), ("gp", True)])
def test_the_deck_stops_on_a_missing_net(tmp_path, net, stops):
    assert shutil.which("ngspice"), "ngspice is not installed"
    deck = tmp_path / "deck.sp"
    deck.write_text(innernets.inline(DECK.replace("{net}", net), ROOT))
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                         timeout=60)
    print(run.stdout[-400:])
    if stops:
        assert run.returncode != 0
        assert "x1.gp is not in the netlist" in run.stdout
        assert "v(x1.n1)" not in run.stdout
    else:
        assert run.returncode == 0
        assert "v(x1.n1) = 1.000000e+00" in run.stdout


def test_check_lines_name_the_nets_and_the_root():
    lines = innernets.check_lines(ROOT, ["xana.xsub.xch_gp", "xana.xclk.ls"])
    assert lines[:3] == [".control", "set inner_nets = ( xana.xsub.xch_gp xana.xclk.ls )", ".endc"]
    assert f"shell PYTHONPATH={ROOT} python3 -m midrac.innernets inner_nets.lst $inner_nets" in lines
    assert not any("$ROOT" in line for line in lines)


def test_inline_replaces_the_include_once():
    deck = f"* deck\nR1 a 0 1\n.include $ROOT/{innernets.CHECK}\n.end\n"
    text = innernets.inline(deck, ROOT)
    assert ".include" not in text and "$ROOT" not in text
    assert f"shell PYTHONPATH={ROOT} python3" in text
    with pytest.raises(innernets.ListingError):
        innernets.inline("* deck\n.end\n", ROOT)
    with pytest.raises(innernets.ListingError):
        innernets.inline(deck + deck, ROOT)
