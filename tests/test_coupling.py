"""Coupling table of an extraction."""

import pytest

from midrac import coupling

PORTS = ("VINP VINN OUTP OUTN OAP OAN BP BN VREFP VREFN VCMI VBP VBPC VBNC VCMB P1 P1B P1E P1EB "
         "P2 P2B P3 P3B P1I P1IB SH SHB SNH SNHB SL SLB SNL SNLB VDD VSS")
# Inner nets of the core as the extraction names them
INNER = "X0 xp xn xmdac_tpp xmdac_tpn xmdac_ypp xmdac_ypn 0 sky130_fd_pr__special_nfet w=1 l=1\n"


def core(caps):
    """A midrac_core netlist with the given capacitor lines."""
    return f"* extracted\n.subckt midrac_core {PORTS}\n{INNER}{caps}.ends\n"


def run(tmp_path, capsys, text, name="core.spice"):
    path = tmp_path / name
    path.write_text(text)
    code = coupling.main([str(path)])
    out = capsys.readouterr()
    return code, out.out, out.err


def figures(out):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


def test_difference_and_mirror_of_known_capacitors(tmp_path, capsys):
    # P2 beside OUTN, VREFP beside OUTP and VREFN partly beside OUTN; the ground capacitor
    # and the line's coupling to a supply count nowhere
    caps = ("C0 P2 OUTN 10.4f\nC1 OUTP P2 0.4e-15\nC2 VREFP OUTP 2.25fF\nC3 OUTN VREFN 0.75f\n"
            "C4 P2 VSS 30f\nC5 OUTN 0 5f\n")
    code, out, _ = run(tmp_path, capsys, core(caps))
    assert code == 0
    assert figures(out) == {"phase_coupling_diff_ff": pytest.approx(10.0, abs=1e-6),
                            "reference_coupling_diff_ff": pytest.approx(1.5, abs=1e-6)}
    row = next(line for line in out.splitlines() if line.startswith("P2") and "OUTP/OUTN" in line)
    assert row.split()[2:] == ["0.400", "10.400", "-10.000"]
    assert out.splitlines()[-2].startswith("phase_coupling_diff_ff")


def test_parallel_capacitors_and_continuations_add(tmp_path, capsys):
    caps = "C0 P3 OUTP 1f\nC1 OUTP\n+ P3 2e-15\nC2 p3 outp 0.5f\nC3 P3 OUTN 0.25f\n"
    code, out, _ = run(tmp_path, capsys, core(caps))
    assert code == 0
    assert figures(out)["phase_coupling_diff_ff"] == pytest.approx(3.25, abs=1e-6)


def test_inner_pairs_are_compared(tmp_path, capsys):
    caps = "C0 P1E xmdac_ypp 0.6f\nC1 P1E xmdac_ypn 0.2f\nC2 VREFP BP 0.1f\n"
    code, out, _ = run(tmp_path, capsys, core(caps))
    assert code == 0
    assert figures(out)["phase_coupling_diff_ff"] == pytest.approx(0.4, abs=1e-6)
    assert "worst phase line P1E on xmdac_ypp/xmdac_ypn" in out


@pytest.mark.parametrize("first,second", [(2.0, 5.0), (5.0, 2.0)])
def test_worst_phase_line_in_either_order(tmp_path, capsys, first, second):
    # P1 and P3B differ by first and second fF, P1 on OUTN's side and P3B on XP's
    caps = f"C0 P1 OUTN {first}f\nC1 P3B XP {second}f\n"
    code, out, _ = run(tmp_path, capsys, core(caps))
    assert code == 0
    assert figures(out)["phase_coupling_diff_ff"] == pytest.approx(5.0, abs=1e-6)


@pytest.mark.parametrize("first,second", [(0.5, 1.25), (1.25, 0.5)])
def test_worst_mirror_in_either_order(tmp_path, capsys, first, second):
    # VREFP against VREFN on OUTP/OUTN differs by first, on the cross terms of BP/BN by second
    caps = f"C0 VREFP OUTP {1 + first}f\nC1 VREFN OUTN 1f\nC2 VREFN BP {second}f\n"
    code, out, _ = run(tmp_path, capsys, core(caps))
    assert code == 0
    assert figures(out)["reference_coupling_diff_ff"] == pytest.approx(1.25, abs=1e-6)


def test_balanced_lines_give_zero(tmp_path, capsys):
    caps = "C0 P2 OUTP 3f\nC1 P2 OUTN 3f\nC2 VREFP OUTP 1f\nC3 VREFN OUTN 1f\n"
    code, out, _ = run(tmp_path, capsys, core(caps))
    assert code == 0
    assert figures(out) == {"phase_coupling_diff_ff": 0.0, "reference_coupling_diff_ff": 0.0}


@pytest.mark.parametrize("word,farads", [("1.5f", 1.5e-15), ("2fF", 2e-15), ("3e-15", 3e-15),
                                         ("0.001p", 1e-15), (".5F", 0.5e-15), ("1meg", 1e6)])
def test_values_with_and_without_units(word, farads):
    assert coupling.farads(word) == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("text", [
    core("C0 P2 OUTN ten\n"),                                   # value not a number
    core("C0 P2 OUTN\n"),                                       # no value
    core("C0 P2 OUTN 1x\n"),                                    # unknown scale
    core("").replace("OUTP OUTN", "OUTP"),                      # a half missing
    core(""),                                                   # no coupling at all
    core("C0 P2 OUTN 1f\n").replace("midrac_core", "other"),    # no known cell
    "+ C0 P2 OUTN 1f\n",                                        # continuation first
    "",                                                         # empty file
])
def test_garbled_netlists_fail_without_figures(tmp_path, capsys, text):
    code, out, err = run(tmp_path, capsys, text)
    assert code == 1
    assert "coupling:" in err
    assert "_diff_ff" not in out


def test_missing_file_fails_without_figures(tmp_path, capsys):
    code = coupling.main([str(tmp_path / "none.spice")])
    out = capsys.readouterr()
    assert code == 1
    assert "coupling:" in out.err and "_diff_ff" not in out.out


def test_usage_without_a_netlist(capsys):
    assert coupling.main([]) == 2


def test_the_subadc_table_compares_both_comparators(tmp_path, capsys):
    ports = "BP BN VREFP VREFN IBH IBL P1 P1B P1C P1CB P2 P2B H L SH SHB SNH SNHB SL SLB SNL SNLB VDD VSS"
    inner = " ".join(f"{comp}_{net}" for comp in ("xch", "xcl")
                     for net in ("cip", "cin", "crp", "crn", "gp", "gn", "ap", "an", "op", "on"))
    caps = "C0 P1C xcl_gp 0.5f\nC1 P1C xcl_gn 0.2f\nC2 xsel_p2s BP 0.1f\nC3 VREFP xch_cip 0.3f\n"
    text = (f"* extracted\n.subckt midrac_subadc {ports}\nX0 {inner} xsel_p2s HB LB model w=1\n"
            f"{caps}.ends\n")
    code, out, _ = run(tmp_path, capsys, text, "subadc.spice")
    assert code == 0
    assert "worst phase line P1C on xcl_gp/xcl_gn" in out
    assert figures(out) == {"phase_coupling_diff_ff": pytest.approx(0.3, abs=1e-6),
                            "reference_coupling_diff_ff": pytest.approx(0.3, abs=1e-6)}
