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


def test_settled_voltages_reach_the_impulse_deck(monkeypatch, tmp_path):
    runs = []

    def fake_deck(folder, name):
        runs.append(name)
        folder.mkdir(parents=True, exist_ok=True)
        if name == "model_settle":
            shutil.copy(CASES / "settled_good.txt", folder / "settled.raw")
        return folder / "run.log"
    monkeypatch.setattr(kowsar_model, "run_deck", fake_deck)
    kowsar_model.run_handed_over(tmp_path, "model_impulse")
    assert runs == ["model_settle", "model_impulse"]
    assert ".ic v(topp) = 0.682989123456789" in (
        tmp_path / "model_impulse" / "settled.ic").read_text()


def test_stale_raw_file_is_not_handed_over(monkeypatch, tmp_path):
    # a settle run that writes nothing must not leave an older run's voltages
    stale = tmp_path / "model_settle" / "settled.raw"
    stale.parent.mkdir(parents=True)
    shutil.copy(CASES / "settled_good.txt", stale)
    monkeypatch.setattr(kowsar_model, "run_deck", lambda folder, name: folder / "run.log")
    with pytest.raises(MeasureError):
        kowsar_model.run_handed_over(tmp_path, "model_impulse")
