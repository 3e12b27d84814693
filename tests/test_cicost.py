"""CI cost from run logs."""

import os

import pytest

from midrac import cicost


def make_run(root, bench, run, start, end, deck="run.sp", log="run.log"):
    folder = root / bench / run
    folder.mkdir(parents=True)
    (folder / deck).write_text("* deck\n")
    (folder / log).write_text("log\n")
    os.utime(folder / deck, (start, start))
    os.utime(folder / log, (end, end))
    return folder


def test_known_costs_sum_per_bench(tmp_path):
    make_run(tmp_path, "convert", "tt", 1000, 1300)
    make_run(tmp_path, "convert", "ss_hot", 1000, 1500)
    make_run(tmp_path, "tester", "tt", 2000, 2100, deck="command.log.cmd", log="command.log")
    assert cicost.bench_costs(str(tmp_path)) == {"convert": (2, 800.0), "tester": (1, 100.0)}


def test_table_puts_the_largest_first_in_both_orders(tmp_path):
    rows = cicost.table({"a": (1, 10.0), "b": (2, 50.0)})
    assert rows[2].startswith("| b |") and rows[3].startswith("| a |")
    rows = cicost.table({"b": (2, 50.0), "a": (1, 10.0)})
    assert rows[2].startswith("| b |") and rows[-1] == "| all | 3 | | 60 |"


def test_a_run_without_its_log_fails(tmp_path):
    folder = tmp_path / "convert" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* deck\n")
    with pytest.raises(cicost.CostError):
        cicost.bench_costs(str(tmp_path))


def test_a_log_older_than_its_deck_fails(tmp_path):
    make_run(tmp_path, "convert", "tt", 2000, 1000)
    with pytest.raises(cicost.CostError):
        cicost.bench_costs(str(tmp_path))


def test_a_missing_or_empty_folder_fails(tmp_path):
    assert cicost.main([str(tmp_path / "none")]) == 1
    assert cicost.main([str(tmp_path)]) == 1
