import os
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "doc"))
from signoff_cost import cost_table  # noqa: E402


def make_run(root, parts, start, end, marker="run.log.cmd"):
    folder = root.joinpath(*parts)
    folder.mkdir(parents=True)
    first, last = folder / marker, folder / "run.log"
    first.write_text("x")
    last.write_text("x")
    os.utime(first, (start, start))
    os.utime(last, (end, end))


def test_sums_runs_by_bench_and_orders_by_time(tmp_path):
    make_run(tmp_path, ["kowsar", "spec", "ota_step", "tt"], 100, 160)
    make_run(tmp_path, ["kowsar", "spec", "ota_step", "ff_hot"], 100, 140)
    make_run(tmp_path, ["converter", "spec", "mean_code", "tt"], 0, 500, "command.log")
    rows = cost_table(tmp_path)
    assert rows[0] == ("converter", "spec", "mean_code", 1, 500)
    assert rows[1] == ("kowsar", "spec", "ota_step", 2, 100)


def test_order_follows_time_not_names(tmp_path):
    make_run(tmp_path, ["kowsar", "spec", "aaa", "tt"], 0, 10)
    make_run(tmp_path, ["kowsar", "spec", "zzz", "tt"], 0, 30)
    assert [row[2] for row in cost_table(tmp_path)] == ["zzz", "aaa"]


def test_empty_or_broken_folders_fail(tmp_path):
    with pytest.raises(ValueError):
        cost_table(tmp_path)
    lone = tmp_path / "kowsar" / "spec" / "wakeup" / "tt"
    lone.mkdir(parents=True)
    (lone / "run.log.cmd").write_text("x")
    with pytest.raises(ValueError):
        cost_table(tmp_path)
