import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
from cmp_wiring import WiringError, farads, input_wiring  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def test_known_netlist():
    # pieces of a net count, the net's own internal capacitor and other cells do not
    wiring = input_wiring(CASES / "wiring_good.spice")
    assert wiring == {"inp": pytest.approx(2.3), "inn": pytest.approx(2.3)}


def test_unequal_inputs_both_ways():
    heavy_inp = input_wiring(CASES / "wiring_inp_heavy.spice")
    heavy_inn = input_wiring(CASES / "wiring_inn_heavy.spice")
    assert heavy_inp == {"inp": pytest.approx(2.3), "inn": pytest.approx(2.0)}
    assert heavy_inn == {"inp": pytest.approx(2.0), "inn": pytest.approx(2.3)}


@pytest.mark.parametrize("case", ["wiring_inp_heavy.spice", "wiring_inn_heavy.spice"])
def test_imbalance_is_a_magnitude(case):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "cmp_wiring.py"), str(CASES / case)],
                            capture_output=True, text=True, check=True)
    assert "imbalance_fF = 0.3000" in result.stdout.splitlines()


def test_suffixes():
    assert farads("1.5e-15") == pytest.approx(1.5e-15)
    assert farads("0.12fF") == pytest.approx(0.12e-15)
    assert farads("100a") == pytest.approx(1e-16)


@pytest.mark.parametrize("case", ["wiring_no_inn.spice", "wiring_garbled.spice", "no_such_netlist.spice"])
def test_bad_netlist_fails(case):
    with pytest.raises((WiringError, OSError)):
        input_wiring(CASES / case)


def test_missing_cell_fails():
    with pytest.raises(WiringError):
        input_wiring(CASES / "wiring_good.spice", cell="kowsar_ota")


def test_garbled_netlist_exits_non_zero():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "cmp_wiring.py"), str(CASES / "wiring_garbled.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "imbalance_fF" not in result.stdout
