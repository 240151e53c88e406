#!/usr/bin/env python3
"""Whole converter on transistors: mean code and power at one level."""

import os
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from kowsar_measure import (  # noqa: E402
    MeasureError, average_power, mean_code_error, read_table, rising_edges, sample_codes)

ROOT = pathlib.Path(__file__).resolve().parent.parent
STD_CELLS = "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PERIOD = 1 / 24e6
CONVERSION = 12 * PERIOD
WARMUP = 2
MEASURED = 16
RESET_RELEASE = 0.5e-6 + PERIOD / 2

DECK = """* kowsar_adc mean-code bench
.include {header}
.include {netlist}
.include {std_cells}
.include {root}/build/kowsar_ctrl.spice
.include {root}/cells/kowsar_fir.spice
.include {root}/cells/kowsar_adc.spice

* supplies, the bench cells have their own
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* input, 1 kohm per side
Vsigp sigp 0 {vinp}
Vsign sign 0 {vinn}
Rsigp sigp vinp 1k
Rsign sign vinn 1k

* references, 20 ohm and 10 nF at the pins
Vrefp_src refp_src 0 1.5
Vrefn_src refn_src 0 0.3
Rrefp refp_src vrefp 20
Rrefn refn_src vrefn 20
Crefp vrefp 0 10n
Crefn vrefn 0 10n

* bias, 1 uA with 10 Mohm
Ibias vbench ibias 1u
Rbias vbench ibias 10meg

* clock through 50 ohm into a kit buffer
Vclk clk_src 0 pulse(0 {vdd} 0 1n 1n {half} {period})
Rclk clk_src clk_in 50
xclkbuf clk_in 0 0 vbench vbench clk sky130_fd_sc_hd__clkbuf_4

* reset and power-down from kit inverters
Vrst rst_src 0 pwl(0 {vdd} {release} {vdd} {release_end} 0)
xrstinv rst_src 0 0 vbench vbench rst_n sky130_fd_sc_hd__inv_1
Vpd pd_src 0 {vdd}
xpdinv pd_src 0 0 vbench vbench pd sky130_fd_sc_hd__inv_1

xadc vdd 0 vinp vinn vrefp vrefn ibias clk rst_n pd
+ code7 code6 code5 code4 code3 code2 code1 code0 done kowsar_adc

* output loads
{loads}

.control
set num_threads=1
save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(done)
+ i(Vdd) i(Vrefp_src) i(Vrefn_src)
tran 0.5n {stop}
let power = -({vdd}*i(Vdd) + 1.5*i(Vrefp_src) + 0.3*i(Vrefn_src))
let energy = integ(power)
linearize v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(done) energy
set wr_singlescale
set wr_vecnames
wrdata {table} v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(done) energy
.endc
.end
"""

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
"""


def write_deck(folder, level, vdd):
    loads = "\n".join(
        f"xload{name} {name} 0 0 vbench vbench load{name} sky130_fd_sc_hd__buf_1"
        for name in [f"code{bit}" for bit in range(8)] + ["done"])
    stop = RESET_RELEASE + (WARMUP + MEASURED + 0.6) * CONVERSION + 4 * PERIOD
    text = DECK.format(
        header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
        std_cells=STD_CELLS, root=ROOT, vdd=vdd,
        vinp=0.9 + 1.2 * level, vinn=0.9 - 1.2 * level,
        half=PERIOD / 2 - 1e-9, period=PERIOD,
        release=RESET_RELEASE, release_end=RESET_RELEASE + 1e-9,
        loads=loads, stop=stop, table=folder / "codes.txt")
    (folder / "mean_code.sp").write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    level = float(os.environ["SIGNOFF_LEVEL"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    write_deck(folder, level, vdd)

    log = folder / "mean_code.log"
    result = subprocess.run(["ngspice", "-b", "mean_code.sp"], cwd=folder,
                            stdout=open(log, "w"), stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or "Simulation interrupted" in text or "Error" in text:
        print(f"ngspice failed, see {log}", file=sys.stderr)
        return 1

    names = [f"v(code{bit})" for bit in range(8)] + ["v(done)", "energy"]
    table = read_table(folder / "codes.txt", names)
    time = table[next(iter(table))]
    bits = [table[f"v(code{bit})"] for bit in range(8)]
    codes = sample_codes(time, table["v(done)"], bits, vdd, PERIOD / 2)
    mean, error = mean_code_error(codes, level, 1 + WARMUP, WARMUP + MEASURED)

    # power over the 16 measured conversions, done edge to done edge
    done_edges = rising_edges(time, table["v(done)"], vdd / 2)
    power = average_power(time, table["energy"], done_edges[WARMUP - 1],
                          done_edges[WARMUP + MEASURED - 1])

    print("codes: " + " ".join(str(code) for code in codes))
    print(f"mean code {mean:.4f} against {128 + 256 * level:.4f}")
    print(f"error_lsb = {abs(error):.4f}")
    print(f"power_mw = {power * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, KeyError, OSError) as problem:
        print(f"mean_code: {problem}", file=sys.stderr)
        sys.exit(1)
