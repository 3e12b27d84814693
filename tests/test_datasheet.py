"""Datasheet tables"""

import math

import pytest

from midrac import datasheet as ds

HEADER = "row,where,value,unit,netlist\n"


def write(path, text):
    path.write_text(text)
    return str(path)


def test_values_read(tmp_path):
    path = write(tmp_path / "values.csv", HEADER + 'residue,tt,2.8,mV,schematic\nm1,"tt, sigma of 20 samples",5.5,mV,schematic\n')
    records = ds.read_values(path)
    assert [r["row"] for r in records] == ["residue", "m1"]
    assert records[1]["where"] == "tt, sigma of 20 samples"
    assert records[0]["value"] == pytest.approx(2.8)


@pytest.mark.parametrize("text, message", [
    ("row,where,value,unit\nresidue,tt,2.8,mV\n", "header"),
    (HEADER + "residue,tt,2.8,mV\n", "fields"),
    (HEADER + "residue,tt,two,mV,schematic\n", "not a number"),
    (HEADER + "residue,tt,nan,mV,schematic\n", "not finite"),
    ("", "header"),
])
def test_values_garbled(tmp_path, text, message):
    with pytest.raises(ds.DatasheetError, match=message):
        ds.read_values(write(tmp_path / "values.csv", text))


def test_values_missing(tmp_path):
    with pytest.raises(ds.DatasheetError, match="no such file"):
        ds.read_values(str(tmp_path / "absent.csv"))


@pytest.mark.parametrize("order", [("ss_cold", "ff_cold"), ("ff_cold", "ss_cold")])
def test_spread_both_orders(order):
    values = {"tt": 2.0, order[0]: 1.0, order[1]: 3.0}
    low, low_at, typ, high, high_at = ds.spread(values)
    assert (low, low_at) == (1.0, order[0])
    assert (high, high_at) == (3.0, order[1])
    assert typ == 2.0


def test_spread_without_tt_and_empty():
    assert ds.spread({"tt sample 1": 0.0, "tt sample 2": 1.0})[2] is None
    with pytest.raises(ds.DatasheetError):
        ds.spread({})


def test_row_values_missing():
    with pytest.raises(ds.DatasheetError, match="no value"):
        ds.row_values([{"row": "residue", "where": "tt", "value": 1.0}], "loop_pm")


def test_read_figure(tmp_path):
    for corner, value in (("tt", "1.5"), ("ss_cold", "-2e-1")):
        folder = tmp_path / "convert" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"Doing analysis\npower_mw = {value}\npower_mw_x = 9\n")
    assert ds.read_figure(str(tmp_path), "convert", "power_mw") == {"tt": 1.5, "ss_cold": -0.2}
    with pytest.raises(ds.DatasheetError, match="not printed"):
        ds.read_figure(str(tmp_path), "convert", "max_err_lsb")


def test_mean_sigma_known():
    mean, sigma = ds.mean_sigma([1.0, 3.0, 5.0])
    assert mean == pytest.approx(3.0)
    assert sigma == pytest.approx(2.0)
    mean, sigma = ds.mean_sigma([-2.0, -6.0, -10.0])
    assert (mean, sigma) == (pytest.approx(-6.0), pytest.approx(4.0))
    with pytest.raises(ds.DatasheetError):
        ds.mean_sigma([1.0])


def test_number():
    assert ds.number(None) == ""
    assert ds.number(0.0) == "0"
    assert ds.number(2.28231) == "2.28"
    assert ds.number(-5.5688, 2) == "-5.6"
    assert ds.corner_cell(66.3, "ff_cold temp=85 vdd=1.62", 3) == "66.3 (ff_cold, 85 C, 1.62 V)"


def test_figure_line_row():
    records = [{"row": "residue", "where": w, "value": v} for w, v in (("tt", 2.88), ("ss_cold", 2.28), ("ff_cold", 3.11))]
    line = ds.figure_line(("residue error", "row:residue", "mV", "<= 6", "residue"), records, "")
    assert line == "| residue error | <= 6 | 2.28 (ss_cold) | 2.88 | 3.11 (ff_cold) | mV | residue |"
    with pytest.raises(ds.DatasheetError, match="unknown source"):
        ds.figure_line(("x", "mean:residue", "mV", "", ""), records, "")


def test_render():
    assert ds.render("a {{table:one}} b", {"one": "T"}) == "a T b"
    with pytest.raises(ds.DatasheetError, match="unknown table"):
        ds.render("{{table:two}}", {"one": "T"})


def test_spread_cells_lone_equal_and_scaled():
    assert ds.spread_cells({"tt": 4.64}, 3, 1.0) == ["", "4.64", ""]
    assert ds.spread_cells({"tt": 5.0, "ss_cold": 5.0}, 3, 1.0) == ["5", "5", "5"]
    assert ds.spread_cells({"tt": 96.7e6, "ss_hot": 75.5e6}, 3, 1e-6) == ["75.5 (ss_hot)", "96.7", "96.7 (tt)"]


def test_samples_leave_out_the_corner_runs():
    values = {"tt": 9.0, "ss_hot": 8.0, "tt_sample_1": 1.0, "tt_sample_2": 3.0}
    assert ds.samples(values) == {"tt_sample_1": 1.0, "tt_sample_2": 3.0}
    with pytest.raises(ds.DatasheetError):
        ds.samples({"tt": 9.0, "ff_cold": 8.0})
