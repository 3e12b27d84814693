"""Wave tables and edges."""

import os

import pytest

from conftest import CASES
from midrac.edges import crossings, value_at, last_before
from midrac.waves import read_table, TableError

NAMES = ["vind", "p3", "rst_n", "dvalid", "d5", "d4", "d3", "d2", "d1", "d0", "vdd"]


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_table(str(tmp_path / "none.dat"), NAMES)


def test_garbled_field_fails():
    with pytest.raises(TableError):
        read_table(os.path.join(CASES, "garbled.dat"), NAMES)


def test_short_row_fails():
    with pytest.raises(TableError):
        read_table(os.path.join(CASES, "short_row.dat"), NAMES)


def test_missing_column_fails(tmp_path):
    p = tmp_path / "t.dat"
    p.write_text("time a\n0 1\n1 2\n")
    with pytest.raises(TableError):
        read_table(str(p), ["b"])


def test_reads_columns(tmp_path):
    p = tmp_path / "t.dat"
    p.write_text("time a b\n0 1 5\n1e-9 2 6\n")
    tab = read_table(str(p), ["b"])
    assert tab == {"time": [0.0, 1e-9], "b": [5.0, 6.0]}


def test_crossings_direction_and_interpolation():
    t = [0, 1, 2, 3, 4]
    v = [0, 2, 2, 0, 0]
    assert crossings(t, v, 1.0, rising=True) == [0.5]
    assert crossings(t, v, 1.0, rising=False) == [2.5]   # a swapped edge gives 0.5
    assert value_at(t, v, 2.75) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        value_at(t, v, 5)
    assert last_before([1, 3, 5], 4) == 3
    assert last_before([1, 3, 5], 1) is None
