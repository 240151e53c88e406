import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
from converter_speed import SpeedError, read_run, report  # noqa: E402

RUN = """codes: 255 243 243 244
error_lsb = 0.0125
analog_power_mw = 0.7000
logic_power_mw = 0.0240
power_mw = 0.7240
controller rtl, processor time 200.5 s
"""


def test_run_log_is_read(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(RUN)
    run = read_run(log)
    assert run == {"codes": [255, 243, 243, 244], "power": 0.724, "cpu": 200.5, "logic": 0.024}


def test_ratio_is_gates_over_rtl():
    rtl = {"codes": [1, 2, 3], "power": 0.7, "cpu": 100.0, "logic": 0.02}
    gates = {"codes": [9, 2, 3], "power": 0.7, "cpu": 450.0, "logic": None}
    text = report({"rtl": rtl, "gates": gates})
    assert "ratio 4.50" in text
    assert "codes are equal" in text
    gates["codes"] = [9, 2, 4]
    assert "codes are different" in report({"rtl": rtl, "gates": gates})


@pytest.mark.parametrize("text", ["", RUN.replace("power_mw = 0.7240\n", ""),
                                  RUN.replace("processor time 200.5 s", "processor time nan s")])
def test_garbled_or_missing_logs_fail(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(SpeedError):
        read_run(log)
    with pytest.raises(SpeedError):
        read_run(tmp_path / "none.log")
