import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from write_spice import NetlistError, read_pin_orders, write_spice  # noqa: E402

CASES = ROOT / "tests" / "cases"
CELLS = CASES / "ctrl_cells.spice"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def instance_nodes(text):
    """Map each instance's cell to the node list of its first instance."""
    nodes = {}
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            nodes.setdefault(words[-1], words[1:-1])
    return nodes


def test_known_netlist():
    expected = (CASES / "ctrl_two_cells.spice").read_text()
    assert write_spice(CASES / "ctrl_two_cells.json", CELLS) == expected


def test_aliased_and_constant_outputs():
    expected = (CASES / "ctrl_aliases.spice").read_text()
    assert write_spice(CASES / "ctrl_aliases.json", CELLS) == expected


def test_pins_follow_the_kit_order(tmp_path):
    # Same cell as in the Liberty (A B Y), pins listed in yet another order
    shuffled = tmp_path / "cells.spice"
    shuffled.write_text(CELLS.read_text().replace(
        ".subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y",
        ".subckt sky130_fd_sc_hd__nand2_1 VPWR Y\n+ B VGND A VNB VPB"))
    nodes = instance_nodes(write_spice(CASES / "ctrl_two_cells.json", shuffled))
    assert nodes["sky130_fd_sc_hd__nand2_1"] == ["vdd", "n6", "b", "vss", "a", "vss", "vdd"]


def test_kit_pin_orders():
    if not KIT.is_file():
        pytest.fail(f"kit cell netlist {KIT} is missing")
    orders = read_pin_orders(KIT)
    assert orders["sky130_fd_sc_hd__inv_1"] == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert orders["sky130_fd_sc_hd__dfrtp_1"] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]


@pytest.mark.parametrize("case, message", [
    ("ctrl_missing_cell", "sky130_fd_sc_hd__xor2_1 is not in"),
    ("ctrl_bad_pin", "has no pin Z"),
    ("ctrl_garbled", "cannot read JSON netlist"),
])
def test_bad_netlists_fail(case, message):
    with pytest.raises(NetlistError, match=message):
        write_spice(CASES / f"{case}.json", CELLS)


def test_command_fails_without_writing(tmp_path):
    output = tmp_path / "out.spice"
    result = subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "write_spice.py"),
         str(CASES / "ctrl_bad_pin.json"), str(CELLS), str(output)],
        capture_output=True, text=True)
    assert result.returncode != 0
    assert "has no pin Z" in result.stderr
    assert not output.exists()


def test_port_clashing_with_an_internal_net(tmp_path):
    netlist = tmp_path / "clash.json"
    netlist.write_text((CASES / "ctrl_two_cells.json").read_text().replace('"b":', '"n6":'))
    with pytest.raises(NetlistError, match="n6 has the name of a port"):
        write_spice(netlist, CELLS)
