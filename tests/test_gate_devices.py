import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
from kowsar_measure import MeasureError  # noqa: E402
from kowsar_model import deck_text, gate_devices, gm_probes  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FINGERS = CASES / "comparator_fingers.spice"


def test_schematic_pair():
    devices = gate_devices(ROOT / "cells" / "kowsar_comparator.spice", "kowsar_comparator", "inp")
    assert devices == [("Xinp", "sky130_fd_pr__nfet_01v8")]
    assert gm_probes(ROOT / "cells" / "kowsar_comparator.spice", "xdut", "kowsar_comparator",
                     "inp") == ["@m.xdut.xinp.msky130_fd_pr__nfet_01v8[gm]"]


def test_extracted_fingers():
    # four fingers on inp, one split over continuation lines, one with its gate
    # in capitals; dummies on vss, the inn side, an inp cap and the OTA's own
    # inp device stay out
    names = [name for name, _ in gate_devices(FINGERS, "kowsar_comparator", "inp")]
    assert names == ["X1", "X4", "X5", "X8"]
    names = [name for name, _ in gate_devices(FINGERS, "kowsar_comparator", "inn")]
    assert names == ["X2", "X3", "X6", "X7"]


def test_other_subcircuit():
    assert gate_devices(FINGERS, "kowsar_ota", "inp") == [("X0", "sky130_fd_pr__nfet_01v8_lvt")]
    assert gm_probes(FINGERS, "xota", "kowsar_ota", "inp") == [
        "@m.xota.x0.msky130_fd_pr__nfet_01v8_lvt[gm]"]


@pytest.mark.parametrize("case, subckt", [
    ("comparator_no_gate.spice", "kowsar_comparator"),
    ("comparator_fingers.spice", "kowsar_cdac"),
    ("comparator_unended.spice", "kowsar_comparator"),
    ("comparator_garbled.spice", "kowsar_comparator"),
    ("comparator_bad_parameter.spice", "kowsar_comparator"),
    ("comparator_missing.spice", "kowsar_comparator"),
])
def test_unusable_netlist_fails(case, subckt):
    with pytest.raises(MeasureError):
        gate_devices(CASES / case, subckt, "inp")


def test_deck_gets_the_fingers(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(FINGERS))
    text = deck_text("cmp_noise")
    probes = " ".join(f"@m.xdut.{name}.msky130_fd_pr__nfet_01v8[gm]"
                      for name in ["x1", "x4", "x5", "x8"])
    assert f".control\nset gm_probes = ( {probes} )\n" in text
    assert "@m.xdut.xinp" not in text
