import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
from ctrl_figures import FigureError, count_antenna, count_route_drc, figures, read_slacks  # noqa: E402

DRC_MARKER = """violation type: Short
\tsrcs: net12 net40
\tbbox = ( 10.5, 20.1 ) - ( 10.8, 20.3 ) on Layer met1
"""
ELECTRICAL_VIOLATOR = "_123_/A                                 1.50    1.62   -0.12 (VIOLATED)\n"


def flow_work(folder, slow=(0.5, 0.8), fast=(2.0, 0.1), drc=0, antenna=0, electrical=(0, 0)):
    """A work folder holding the reports that ctrl_flow.sh leaves."""
    reports = folder / "reports/sky130hd/kowsar_ctrl/base"
    logs = folder / "logs/sky130hd/kowsar_ctrl/base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for corner, (setup, hold), violators in (("slow", slow, electrical[0]), ("fast", fast, electrical[1])):
        (folder / f"sta_{corner}.log").write_text(f"setup {setup}\nhold {hold}\nStartpoint: x\n")
        (folder / f"electrical_{corner}.rpt").write_text(ELECTRICAL_VIOLATOR * violators)
    (reports / "5_route_drc.rpt").write_text(DRC_MARKER * drc)
    (logs / "5_2_route.log").write_text(
        "[INFO ANT-0002] Found 4 net violations.\n"
        f"[INFO ANT-0002] Found {antenna} net violations.\n")
    return folder


def figure(lines, name):
    values = [line.split(" = ")[1] for line in lines if line.startswith(f"{name} = ")]
    assert len(values) == 1
    return float(values[0])


def test_known_slacks(tmp_path):
    log = tmp_path / "sta.log"
    log.write_text("setup -0.05506706357881068\nhold 0.831035486170562\n")
    assert read_slacks(log) == pytest.approx((-0.05507, 0.83104), abs=1e-5)


@pytest.mark.parametrize("slow, fast", [((0.2, 0.9), (2.1, 0.08)), ((2.1, 0.08), (0.2, 0.9))])
def test_worst_corner_in_either_order(tmp_path, slow, fast):
    lines = figures(flow_work(tmp_path, slow=slow, fast=fast))
    assert figure(lines, "setup_slack_ns") == pytest.approx(0.2)
    assert figure(lines, "hold_slack_ns") == pytest.approx(0.08)


def test_negative_slack_keeps_its_sign(tmp_path):
    lines = figures(flow_work(tmp_path, slow=(-0.3, 0.5), fast=(1.0, -0.02)))
    assert figure(lines, "setup_slack_ns") == pytest.approx(-0.3)
    assert figure(lines, "hold_slack_ns") == pytest.approx(-0.02)


def test_violations_add_up(tmp_path):
    lines = figures(flow_work(tmp_path, drc=2, antenna=1, electrical=(3, 0)))
    assert figure(lines, "violations") == 6


def test_clean_route(tmp_path):
    work = flow_work(tmp_path)
    assert count_route_drc(work / "reports/sky130hd/kowsar_ctrl/base/5_route_drc.rpt") == 0
    assert count_antenna(work / "logs/sky130hd/kowsar_ctrl/base/5_2_route.log") == 0
    assert figure(figures(work), "violations") == 0


@pytest.mark.parametrize("text, message", [
    ("hold 0.1\n", "one 'setup' line, found 0"),
    ("setup 0.1\nsetup 0.2\nhold 0.1\n", "one 'setup' line, found 2"),
    ("setup abc\nhold 0.1\n", "is not a number"),
    ("setup 1e+30\nhold 0.1\n", "nothing was timed"),
])
def test_bad_timing_logs_fail(tmp_path, text, message):
    work = flow_work(tmp_path)
    (work / "sta_fast.log").write_text(text)
    with pytest.raises(FigureError, match=message):
        figures(work)


@pytest.mark.parametrize("missing", [
    "sta_slow.log", "electrical_fast.rpt", "reports/sky130hd/kowsar_ctrl/base/5_route_drc.rpt"])
def test_missing_reports_fail(tmp_path, missing):
    work = flow_work(tmp_path)
    (work / missing).unlink()
    with pytest.raises(FigureError, match="cannot read"):
        figures(work)


def test_route_log_without_antenna_check_fails(tmp_path):
    work = flow_work(tmp_path)
    (work / "logs/sky130hd/kowsar_ctrl/base/5_2_route.log").write_text("[INFO DRT-0199] done\n")
    with pytest.raises(FigureError, match="no antenna check"):
        figures(work)


def test_command_fails_on_an_empty_folder(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "ctrl_figures.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert "setup_slack_ns" not in result.stdout
