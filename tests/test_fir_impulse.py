import pathlib
import shutil
import sys

import pytest

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import fir_impulse  # noqa: E402
import kowsar_model  # noqa: E402
from kowsar_measure import MeasureError  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def bench_with_log(monkeypatch, tmp_path, case):
    """fir_impulse's main with the impulse run replaced by a stored log."""
    def fake_run(folder, name):
        log = folder / name / "run.log"
        log.parent.mkdir(parents=True)
        shutil.copy(CASES / case, log)
        return log
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(fir_impulse, "run_handed_over", fake_run)
    return fir_impulse.main


def printed(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines())}


def test_zero_of_a_known_log(monkeypatch, tmp_path, capsys):
    assert bench_with_log(monkeypatch, tmp_path, "impulse_good.log")() == 0
    figures = printed(capsys.readouterr().out)
    measured = (1.809019e-02 + 6.368928e-05) / (1.931011e-02 + 4.839183e-05)
    assert figures["zero_measured"] == pytest.approx(measured, abs=1e-6)
    assert figures["zero_error_pct"] == pytest.approx(
        abs(measured * 272 / 256 - 1) * 100, abs=1e-4)
    assert figures["res_pulse"] == pytest.approx(1.931011e-02)
    assert figures["residue_mv"] == pytest.approx(19.3585018)


@pytest.mark.parametrize("case", ["impulse_missing.log", "impulse_nan.log",
                                  "impulse_garbled.log", "impulse_flat.log"])
def test_unreadable_or_flat_impulse_fails(monkeypatch, tmp_path, case):
    with pytest.raises(MeasureError):
        bench_with_log(monkeypatch, tmp_path, case)()


def corner(monkeypatch, tmp_path):
    """A corner's environment, and a shared folder of the test's own."""
    (tmp_path / "header.spice").write_text("* ss_cold\n.temp 0\n")
    (tmp_path / "cells.spice").write_text("* The cells of bench fir_impulse\n")
    for name, value in {"SIGNOFF_HEADER": tmp_path / "header.spice",
                        "SIGNOFF_NETLIST": tmp_path / "cells.spice", "SIGNOFF_CORNER": "ss_cold",
                        "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.62", "SIGNOFF_TEMP": "0",
                        "SIGNOFF_SEED": "1"}.items():
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(kowsar_model, "SHARED", tmp_path / "shared")


def fake_decks(monkeypatch, runs, log=None):
    """run_deck replaced: settle writes its raw file, each deck logs its name in runs."""
    def fake_deck(folder, name):
        runs.append(name)
        folder.mkdir(parents=True, exist_ok=True)
        if name == "model_settle":
            shutil.copy(CASES / "settled_good.txt", folder / "settled.raw")
        if log:
            shutil.copy(CASES / log, folder / "run.log")
        else:
            (folder / "run.log").touch()
        return folder / "run.log"
    monkeypatch.setattr(kowsar_model, "run_deck", fake_deck)


def test_settled_voltages_reach_the_impulse_deck(monkeypatch, tmp_path):
    corner(monkeypatch, tmp_path)
    runs = []
    fake_decks(monkeypatch, runs)
    kowsar_model.run_handed_over(tmp_path, "model_impulse")
    assert runs == ["model_settle", "model_impulse"]
    assert ".ic v(topp) = 0.682989123456789" in (
        tmp_path / "model_impulse" / "settled.ic").read_text()


def test_second_run_of_a_corner_takes_the_log(monkeypatch, tmp_path):
    corner(monkeypatch, tmp_path)
    runs = []
    fake_decks(monkeypatch, runs, "impulse_good.log")
    kowsar_model.run_handed_over(tmp_path / "first", "model_impulse")
    log = kowsar_model.run_handed_over(tmp_path / "second", "model_impulse")
    assert runs == ["model_settle", "model_impulse"]
    assert log == tmp_path / "second" / "model_impulse" / "run.log"
    assert log.read_text() == (CASES / "impulse_good.log").read_text()

    # another temperature runs again
    monkeypatch.setenv("SIGNOFF_TEMP", "100.0")
    kowsar_model.run_handed_over(tmp_path / "third", "model_impulse")
    assert runs == ["model_settle", "model_impulse"] * 2


def test_stale_raw_file_is_not_handed_over(monkeypatch, tmp_path):
    # a settle run that writes nothing must not leave an older run's voltages
    corner(monkeypatch, tmp_path)
    stale = tmp_path / "model_settle" / "settled.raw"
    stale.parent.mkdir(parents=True)
    shutil.copy(CASES / "settled_good.txt", stale)
    monkeypatch.setattr(kowsar_model, "run_deck", lambda folder, name: folder / "run.log")
    with pytest.raises(MeasureError):
        kowsar_model.run_handed_over(tmp_path, "model_impulse")
