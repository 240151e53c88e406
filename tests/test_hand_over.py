import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
from kowsar_measure import MeasureError  # noqa: E402
from kowsar_model import hand_over, last_voltages  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_last_point_is_read():
    voltages = last_voltages(CASES / "settled_good.txt")
    assert voltages["v(topp)"] == 0.682989123456789
    assert voltages["v(xfir.xota.cmfb)"] == 0.692432123456789
    assert "i(vdd)" not in voltages


def test_node_voltages_become_ic_lines(tmp_path):
    # the kit buffer's a_27_47# net is kept, the MOSFET's internal body node
    # is left out, and every digit is carried over
    target = tmp_path / "model_impulse" / "settled.ic"
    hand_over(CASES / "settled_good.txt", target)
    assert target.read_text().splitlines() == [
        ".ic v(topp) = 0.682989123456789",
        ".ic v(xbaz.a_27_47#) = 1.79999987654321",
        ".ic v(xfir.xota.cmfb) = 0.692432123456789",
    ]


@pytest.mark.parametrize("case", [
    "settled_garbled.txt", "settled_short.txt", "settled_currents.txt", "settled_missing.txt"])
def test_unusable_raw_file_fails(tmp_path, case):
    target = tmp_path / "settled.ic"
    with pytest.raises(MeasureError):
        hand_over(CASES / case, target)
    assert not target.exists()
