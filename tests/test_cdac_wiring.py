import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
from cdac_wiring import WiringError, array_wiring  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def test_known_netlist():
    figures, between = array_wiring(CASES / "cdac_wiring_good.spice")
    assert figures["p"]["ground"] == pytest.approx(32.0)
    assert figures["p"]["own"] == pytest.approx(1.5)
    # two pieces on botn_b7 add up before the largest is taken
    assert figures["p"]["cross"] == pytest.approx(0.12)
    assert figures["n"]["ground"] == pytest.approx(31.0)
    assert figures["n"]["cross"] == pytest.approx(0.0)
    assert between == pytest.approx(0.01)


def test_printed_figures():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "cdac_wiring.py"),
                             str(CASES / "cdac_wiring_good.spice")], capture_output=True, text=True, check=True)
    lines = result.stdout.splitlines()
    assert "top_ground_fF = 32.0000" in lines
    assert "cross_coupling_fF = 0.1200" in lines


@pytest.mark.parametrize("case", ["cdac_wiring_no_topn.spice", "wiring_garbled.spice", "no_such_netlist.spice"])
def test_unusable_netlist_fails(case):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "cdac_wiring.py"), str(CASES / case)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
