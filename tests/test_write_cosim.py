import os
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from write_cosim import INVERTED, write_cosim  # noqa: E402
from write_spice import NetlistError  # noqa: E402

BUILD = ROOT / "build"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PORT = re.compile(r"\b(input|output)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)")


def sv_ports(path, module):
    """(direction, bit name) of a module's ports, vectors MSB first."""
    text = path.read_text()
    header = re.search(rf"module\s+{module}\s*(?:#\s*\(.*?\)\s*)?\((.*?)\);", text, re.S).group(1)
    ports = []
    for direction, high, low, name in PORT.findall(header):
        if high:
            step = -1 if int(high) >= int(low) else 1
            ports += [(direction, f"{name}{bit}")
                      for bit in range(int(high), int(low) + step, step)]
        else:
            ports.append((direction, name))
    return ports


def subckt_ports(text, name):
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            return words[2:]
    raise AssertionError(f"no .subckt {name}")


@pytest.fixture(scope="module")
def wrapper():
    netlist = BUILD / "kowsar_ctrl.json"
    if not netlist.exists():
        pytest.fail("build/kowsar_ctrl.json is missing, run make ctrl")
    return write_cosim(netlist, KIT, "kowsar_ctrl_cosim.vvp")


def test_ports_match_the_rtl_and_the_netlist(wrapper):
    rtl = [name for _, name in sv_ports(ROOT / "rtl/kowsar_ctrl.sv", "kowsar_ctrl")]
    assert subckt_ports(wrapper, "kowsar_ctrl") == rtl + ["vdd", "vss"]
    gates = (BUILD / "kowsar_ctrl.spice").read_text()
    assert subckt_ports(gates, "kowsar_ctrl") == rtl + ["vdd", "vss"]


def test_cosim_vectors_follow_the_cosim_module(wrapper):
    ports = sv_ports(ROOT / "rtl/cosim/kowsar_ctrl_cosim.sv", "kowsar_ctrl_cosim")
    line = next(line for line in wrapper.splitlines() if line.startswith("alogic "))
    inputs, outputs = re.findall(r"\[([^\]]*)\]", line)
    assert inputs.split() == [f"{name}_d" for direction, name in ports if direction == "input"]
    assert outputs.split() == [f"{name}_d" for direction, name in ports if direction == "output"]


def test_three_outputs_are_carried_inverted(wrapper):
    assert INVERTED == ["track", "xfer", "clear"]
    source = (ROOT / "rtl/cosim/kowsar_ctrl_cosim.sv").read_text()
    cells = {}
    for line in wrapper.splitlines():
        if line.startswith("xout"):
            words = line.split()
            cells[words[-2]] = (words[1], words[-1])
    for name in ["track", "xfer", "clear"]:
        assert re.search(rf"assign\s+{name}_n\s*=\s*~{name}\s*;", source)
        assert cells[name] == (f"{name}_n_a", cells[name][1])
        assert "__inv_" in cells[name][1]
    others = [name for name in cells if name not in INVERTED]
    assert len(others) == 21
    for name in others:
        assert cells[name][0] == f"{name}_a"
        assert "__buf_" in cells[name][1]


def test_dec_load_has_every_reader(wrapper):
    netlist = (BUILD / "kowsar_ctrl.spice").read_text()
    readers = [line for line in netlist.splitlines()
               if line.startswith("X") and " dec " in f" {line} "]
    loads = [line for line in wrapper.splitlines() if line.startswith("xdec")]
    assert len(loads) == len(readers) > 0
    for line in loads:
        assert line.split().count("dec") == 1


def test_garbled_netlist_fails(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"modules": {"kowsar_ctrl": {"ports": ')
    with pytest.raises(NetlistError):
        write_cosim(garbled, KIT, "x.vvp")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError):
        write_cosim(tmp_path / "none.json", KIT, "x.vvp")
