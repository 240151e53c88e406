#!/usr/bin/env python3
"""Supply power of the synthesized controller alone, on kit-cell transistors."""

import os
import pathlib
import re
import resource
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from kowsar_measure import (  # noqa: E402
    MeasureError, average_power, bench_folder, hold_cycles, read_table, rising_edges,
    run_bench, sample_codes)

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONTROLLER = ROOT / "build/kowsar_ctrl.spice"
PERIOD = 1 / 24e6
RESET_RELEASE = 1.5 * PERIOD
HOLD = hold_cycles(ROOT / "rtl/kowsar_ctrl.sv") * PERIOD
WINDOW_CONVERSIONS = 2
CONVERSIONS = WINDOW_CONVERSIONS + 1

# A controller held in reset repeats every clock cycle, so its power is read
# over 24 cycles from the fourth, and the run stops a cycle later. On the
# clean-clone sign-off of fe98764 every 24-cycle window of the longer run read
# within 0.9% of the window after the hold (9.607 to 9.688 uA at tt).
DOWN_WINDOW = (4 * PERIOD, 28 * PERIOD)

# codes the decision pattern spells, one a conversion, alternating trial by trial
CODES = [0xAA, 0x55, 0xAA]

# Load on each controller output in fF, as (route, gates). The routes are the
# wires of cells/kowsar_adc.spice. The gates are the first devices the pin
# drives in the CDAC, comparator, FIR and OTA, at W*L*8.5 fF/um2 plus 0.5 fF/um
# of width for overlap.
LOADS_FF = {
    "track": (20, 6.7),
    "dac7": (10, 10.2),
    "dac6": (10, 10.2),
    "dac5": (10, 10.2),
    "dac4": (10, 10.2),
    "dac3": (10, 10.2),
    "dac2": (10, 10.2),
    "dac1": (10, 10.2),
    "dac0": (10, 10.2),
    "cmp_clk": (15, 2.2),
    "az": (15, 15.1),
    "c1_track": (15, 3.6),
    "xfer": (15, 4.4),
    "refresh": (15, 2.2),
    "clear": (15, 20.4),
}
BUFFERED = [f"code{bit}" for bit in range(8)] + ["done"]

DECK = """* kowsar_ctrl alone on kit cells, supply power ({mode})
* trtol=1 keeps the timestep fine across clock edges. With the default the
* reset synchronizer and phase counter resolved hold races wrongly at tt, and
* the energy read 6 to 9% high when they did not. The step is capped at 5 ns
* instead of the 0.5 ns print step, because the edges set it and a 2 ns cap
* gave the same power.
.options klu trtol=1
.include {header}
{std_cells}.include {controller}
{temperature}
* supplies, the bench cells have their own
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* clock through 50 ohm into a kit buffer
Vclk clk_src 0 pulse(0 {vdd} 0 1n 1n {half} {period})
Rclk clk_src clk_in 50
xclkbuf clk_in 0 0 vbench vbench clk sky130_fd_sc_hd__clkbuf_4

* reset, power-down and comparator decision from kit inverters
Vrst rst_src 0 pwl(0 {vdd} {release} {vdd} {release_end} 0)
xrstinv rst_src 0 0 vbench vbench rst_n sky130_fd_sc_hd__inv_1
Vpd pd_src 0 {pd_source}
xpdinv pd_src 0 0 vbench vbench pd sky130_fd_sc_hd__inv_1
Vdec dec_src 0 {dec_source}
xdecinv dec_src 0 0 vbench vbench dec sky130_fd_sc_hd__inv_1

xctrl clk rst_n pd dec track dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ cmp_clk az c1_track xfer refresh clear
+ code7 code6 code5 code4 code3 code2 code1 code0 done vdd 0 kowsar_ctrl

* output loads
{loads}

.control
set num_threads=1
save {vectors} i(Vdd)
tran 0.5n {stop} 0 5n
let energy = integ(-{vdd}*i(Vdd))
linearize {vectors} energy
set wr_singlescale
set wr_vecnames
wrdata {table} {vectors} energy
.endc
.end
"""

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
set norefvalue
"""

DAC = [f"v(dac{bit})" for bit in range(8)]
CODE = [f"v(code{bit})" for bit in range(8)]
NAMES = DAC + CODE + ["v(done)", "energy"]
FAILURES = ["Error", "Simulation interrupted", "Timestep too small", "aborted"]


def conversion_start(index):
    """Rising clock edge that opens k0 of conversion index after reset and the hold."""
    return RESET_RELEASE + 1.5 * PERIOD + HOLD + index * 12 * PERIOD


def done_time(index):
    return conversion_start(index) + 11 * PERIOD


def decision_source(vdd):
    """PWL for the inverter ahead of dec, so dec spells CODES MSB first.

    Each decision appears 3 ns after the falling clock edge of its trial, as
    the comparator's latch would give it, and holds until the next one.
    """
    points = [(0.0, vdd)]
    for index, code in enumerate(CODES):
        for trial in range(8):
            at = conversion_start(index) + (2 + trial) * PERIOD + PERIOD / 2 + 3e-9
            level = 0.0 if code >> (7 - trial) & 1 else vdd
            points.append((at, points[-1][1]))
            points.append((at + 0.2e-9, level))
    return "pwl(" + " ".join(f"{at:.6e} {level:g}" for at, level in points) + ")"


def temperature_line(header, text):
    """Check that the header sets the corner's temperature, or set it here."""
    wanted = os.environ.get("SIGNOFF_TEMP")
    found = re.findall(r"^\s*\.temp\s+(\S+)", text, re.M | re.I)
    if not found:
        if wanted is None:
            raise MeasureError(f"{header} sets no temperature and SIGNOFF_TEMP is unset")
        return f".temp {wanted}\n"
    if wanted is not None and float(found[-1]) != float(wanted):
        raise MeasureError(f"{header} sets {found[-1]} C against SIGNOFF_TEMP {wanted} C")
    return ""


def write_deck(folder, vdd, mode):
    if mode not in ("run", "down"):
        raise ValueError(f"mode {mode!r}")
    if not CONTROLLER.exists():
        raise MeasureError(f"{CONTROLLER} is missing, run make ctrl")
    header = os.environ["SIGNOFF_HEADER"]
    std_cells = pathlib.Path(os.environ["PDK_ROOT"]) / (
        "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

    # A second copy of the kit cells only fills the log with redefinitions.
    header_text = pathlib.Path(header).read_text()
    std_include = "" if str(std_cells) in header_text else f".include {std_cells}\n"

    loads = [f"Cload_{name} {name} 0 {wire + gates:.1f}f"
             for name, (wire, gates) in LOADS_FF.items()]
    loads += [f"xload_{name} {name} 0 0 vbench vbench load_{name} sky130_fd_sc_hd__buf_1"
              for name in BUFFERED]
    running = mode == "run"

    text = DECK.format(
        mode=mode, header=header, std_cells=std_include, controller=CONTROLLER,
        temperature=temperature_line(header, header_text), vdd=vdd,
        half=PERIOD / 2 - 1e-9, period=PERIOD,
        release=RESET_RELEASE, release_end=RESET_RELEASE + 1e-9,
        pd_source=vdd if running else 0,
        dec_source=decision_source(vdd) if running else vdd,
        loads="\n".join(loads), vectors=" ".join(NAMES[:-1]),
        stop=conversion_start(CONVERSIONS) if running else DOWN_WINDOW[1] + PERIOD,
        table=f"logic_{mode}.txt")
    deck = folder / f"logic_{mode}.sp"
    deck.write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return deck


def run_ngspice(folder, deck):
    log = deck.with_suffix(".log")
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or any(failure in text for failure in FAILURES):
        raise MeasureError(f"ngspice failed, see {log}")


def window_power(table, vdd, mode):
    """Mean supply power over two conversions, after checking the activity.

    A running controller is measured from its first done edge to its third,
    and must spell CODES and toggle every dac bit in between. A powered-down
    one is measured over DOWN_WINDOW and must stay quiet.
    """
    time = table[next(iter(table))]
    done = rising_edges(time, table["v(done)"], vdd / 2)

    if mode == "down":
        if done:
            raise MeasureError(f"done rose at {done[0]:g} s with pd high")
        for name in DAC:
            if rising_edges(time, table[name], vdd / 2):
                raise MeasureError(f"{name} toggled with pd high")
        return average_power(time, table["energy"], *DOWN_WINDOW)

    if len(done) < CONVERSIONS:
        raise MeasureError(f"done rose {len(done)} times, {CONVERSIONS} expected")
    start, stop = done[0], done[WINDOW_CONVERSIONS]
    if abs(start - done_time(0)) > 5e-9 or abs(stop - start - 24 * PERIOD) > 1e-9:
        raise MeasureError(f"done edges at {start:g} and {stop:g} s are off the clock")

    codes = sample_codes(time, table["v(done)"], [table[name] for name in CODE],
                         vdd, PERIOD / 4)
    if codes[:CONVERSIONS] != CODES:
        raise MeasureError(f"codes {codes}, expected {CODES}")
    for name in DAC:
        edges = rising_edges(time, table[name], vdd / 2)
        if not any(start < edge < stop for edge in edges):
            raise MeasureError(f"{name} never rose between the done edges")
    return average_power(time, table["energy"], start, stop)


def read_result(path, vdd, mode):
    if not path.exists():
        raise MeasureError(f"{path}: no table")
    return window_power(read_table(path, NAMES), vdd, mode)


def logic_power(folder, vdd, mode="run"):
    """Average supply power of the controller in watts, in mode run or down."""
    folder = pathlib.Path(folder)
    deck = write_deck(folder, vdd, mode)

    # A table left by an earlier run must not stand in for this one.
    table = folder / f"logic_{mode}.txt"
    table.unlink(missing_ok=True)

    run_ngspice(folder, deck)
    return read_result(table, vdd, mode)


def processor_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    folder = bench_folder()
    vdd = float(os.environ["SIGNOFF_VDD"])
    for mode, name in (("run", "logic_power"), ("down", "logic_down")):
        before = processor_seconds()
        power = logic_power(folder, vdd, mode)
        print(f"{name}_uw = {power * 1e6:.3f}")
        print(f"{name}_cpu_s = {processor_seconds() - before:.1f}")
    return 0


if __name__ == "__main__":
    run_bench("logic_power", main)
