import pathlib
import shutil
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
from crossings import CrossingError, judge, limits, load_documents, read_values  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
OTA_AC = {"ota_ac.gain_db": (["ota_gain"], 55, None), "ota_ac.pm_deg": (["ota_pm"], 60, None)}


def run_folder(tmp_path, values, status):
    spec = tmp_path / "ota_ac" / "spec"
    spec.mkdir(parents=True)
    if values:
        shutil.copy(CASES / values, spec / "values.csv")
    (tmp_path / "ota_ac.status").write_text(f"{status}\n")
    return tmp_path


def test_good_values_read():
    values = read_values(CASES / "crossing_values_good.csv")
    assert values == {"ota_gain": [pytest.approx(60.355668285)], "ota_pm": [pytest.approx(103.7772)]}


def test_garbled_value_fails():
    with pytest.raises(CrossingError):
        read_values(CASES / "crossing_values_garbled.csv")


def test_missing_table_fails():
    with pytest.raises(CrossingError):
        read_values(CASES / "no_such_values.csv")


def test_limits_come_from_the_configuration():
    documents = load_documents(ROOT / "benches" / "crossings.toml", ROOT)
    found = limits(documents, ["ota_ac", "cdac_settle"])
    assert found["ota_ac.gain_db"] == (["ota_gain"], 55, None)
    assert found["ota_ac.pm_deg"] == (["ota_pm"], 60, None)
    assert found["cdac_settle.open_delay_ns"] == (["cdac_open_delay"], 1, None)
    assert found["cdac_settle.ref_tau_ns"] == (["cdac_reference_tau"], None, 2)
    assert all(figure.split(".")[0] in ("ota_ac", "cdac_settle") for figure in found)


def test_good_run_is_met(tmp_path):
    lines, problem = judge(run_folder(tmp_path, "crossing_values_good.csv", 0), "ota_ac", OTA_AC)
    assert problem is None
    assert lines == [("ota_ac.gain_db", "60.36", ">= 55", "met"), ("ota_ac.pm_deg", "103.8", ">= 60", "met")]


def test_limit_is_judged_both_ways(tmp_path):
    tight = {"ota_ac.gain_db": (["ota_gain"], 61, None), "ota_ac.pm_deg": (["ota_pm"], None, 100)}
    lines, _ = judge(run_folder(tmp_path, "crossing_values_good.csv", 1), "ota_ac", tight)
    assert [line[3] for line in lines] == ["missed", "missed"]


def test_worst_of_several_values(tmp_path):
    folder = run_folder(tmp_path, None, 0)
    (folder / "ota_ac" / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "ota_gain,a,58,dB,schematic\nota_gain,b,54,dB,schematic\nota_gain,c,56,dB,schematic\n"
        "ota_pm,a,59,deg,schematic\nota_pm,b,70,deg,schematic\n")
    lines, _ = judge(folder, "ota_ac", OTA_AC)
    assert lines == [("ota_ac.gain_db", "54", ">= 55", "missed"), ("ota_ac.pm_deg", "59", ">= 60", "missed")]


def test_garbled_or_missing_run_fails(tmp_path):
    lines, problem = judge(run_folder(tmp_path / "garbled", "crossing_values_garbled.csv", 0), "ota_ac", OTA_AC)
    assert problem and [line[3] for line in lines] == ["failed", "failed"]
    lines, problem = judge(run_folder(tmp_path / "missing", None, 1), "ota_ac", OTA_AC)
    assert problem and [line[3] for line in lines] == ["failed", "failed"]
    assert [line[1] for line in lines] == ["none", "none"]


def test_nonzero_exit_with_every_figure_met_fails(tmp_path):
    lines, _ = judge(run_folder(tmp_path, "crossing_values_good.csv", 2), "ota_ac", OTA_AC)
    assert [line[3] for line in lines] == ["failed", "failed"]


def test_missing_status_fails(tmp_path):
    folder = run_folder(tmp_path, "crossing_values_good.csv", 0)
    (folder / "ota_ac.status").unlink()
    lines, _ = judge(folder, "ota_ac", OTA_AC)
    assert [line[3] for line in lines] == ["failed", "failed"]
