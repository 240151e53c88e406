"""Whole-converter transient on transistors, shared by the converter benches."""

import os
import pathlib
import subprocess

from kowsar_measure import MeasureError, hold_cycles, read_table, sample_codes

ROOT = pathlib.Path(__file__).resolve().parent.parent
STD_CELLS = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PERIOD = 1 / 24e6
CONVERSION = 12 * PERIOD
RESET_RELEASE = 0.5e-6 + PERIOD / 2
HOLD = hold_cycles(ROOT / "rtl/kowsar_ctrl.sv") * PERIOD
FULL_SCALE = 2.4

DECK = """* kowsar_adc whole-converter bench
{options}
.include {header}
.include {netlist}
.include {std_cells}
.include {controller}
.include {root}/cells/kowsar_cdac.spice
.include {root}/cells/kowsar_fir.spice
.include {root}/cells/kowsar_adc.spice

* supplies, the bench cells have their own
.param ctrl_vdd={vdd}
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* input, 1 kohm per side
Vsigp sigp 0 {vinp}
Vsign sign 0 {vinn}
Rsigp sigp vinp 1k
Rsign sign vinn 1k

.include {root}/benches/bench_references.inc

* bias, 1 uA
Ibias vbench ibias 1u

* clock through 50 ohm into a kit buffer
Vclk clk_src 0 pulse(0 {vdd} 0 1n 1n {half} {period})
Rclk clk_src clk_in 50
xclkbuf clk_in 0 0 vbench vbench clk sky130_fd_sc_hd__clkbuf_4

* reset and power-down from kit inverters
Vrst rst_src 0 pwl(0 {vdd} {release} {vdd} {release_end} 0)
xrstinv rst_src 0 0 vbench vbench rst_n sky130_fd_sc_hd__inv_1
Vpd pd_src 0 {pd_source}
xpdinv pd_src 0 0 vbench vbench pd sky130_fd_sc_hd__inv_1

xadc vdd 0 vinp vinn vrefp vrefn ibias clk rst_n pd
+ code7 code6 code5 code4 code3 code2 code1 code0 done kowsar_adc

* output loads
{loads}

.control
set num_threads=1
save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(done)
+ i(Vdd) i(Vrefp_src) i(Vrefn_src) {probes}
tran 0.5n {stop} 0 {max_step}
rusage all
let power = -({vdd}*i(Vdd) + 1.5*i(Vrefp_src) + 0.3*i(Vrefn_src))
let energy = integ(power)
linearize v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(done) energy {probes}
set wr_singlescale
set wr_vecnames
wrdata {table} v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(done) energy {probes}
.endc
.end
"""

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
"""

# The RTL runs in Icarus behind kit cells, the gate-level netlist on transistors.
# XSPICE devices force trtol=1 unless xtrtol lifts it. trtol=7 gave the same
# mean code as trtol=1 at tt and ff_hot and moved the OTA's common mode by
# 1.4 mV at most (timestep_study in benches/design.toml). The gate-level
# netlist keeps trtol=1, because with the default its flops resolved a hold
# race wrongly at ff_hot.
# Both decks take a largest step of 4 ns. Against a 0.25 ns reference the
# co-simulated deck kept every residue within 0.034 LSB and the settled common
# mode within 0.59 mV at tt, ff_hot and ss_cold, and the gate-level deck every
# residue within 0.0034 LSB and the common mode within 0.18 mV at tt and ff_hot
# (timestep_study, doc/notes.rst).
CONTROLLERS = {
    "rtl": ("build/kowsar_ctrl_cosim.spice", ".options klu trtol=7 xtrtol=7", 4e-9),
    "gates": ("build/kowsar_ctrl.spice", ".options klu trtol=1", 4e-9),
}

NAMES = [f"v(code{bit})" for bit in range(8)] + ["v(done)", "energy"]


def conversion_start(index, release=RESET_RELEASE):
    """First clock edge of conversion index after a release of rst_n or pd.

    A release falls on a falling clock edge, the reset synchronizer lets the
    controller go at the second rising edge after it, and conversion 0, the
    first that carries done, starts once the hold has run.
    """
    return release + 1.5 * PERIOD + HOLD + index * CONVERSION


def level_source(levels, sign):
    """Input source for one side: a constant, or a level per conversion.

    Each new level is applied in k6 of the conversion before, so the 1 kohm
    source has settled when tracking starts.
    """
    def volts(level):
        return 0.9 + sign * FULL_SCALE / 2 * level

    if len(levels) == 1:
        return f"{volts(levels[0]):.6f}"
    points = [f"0 {volts(levels[0]):.6f}"]
    for index in range(1, len(levels)):
        if levels[index] == levels[index - 1]:
            continue
        at = conversion_start(index - 1) + 6 * PERIOD
        points.append(f"{at:.6e} {volts(levels[index - 1]):.6f}")
        points.append(f"{at + 1e-9:.6e} {volts(levels[index]):.6f}")
    return "pwl(" + " ".join(points) + ")"


def power_down_source(vdd, start, release):
    """Source ahead of the pd inverter, so pd is high from start to release."""
    cycles = release / PERIOD - 0.5
    if abs(cycles - round(cycles)) > 1e-6 or not 0 < start < release:
        raise ValueError(f"pd window {start:g} to {release:g} s must end on a falling clock edge")
    return (f"pwl(0 {vdd} {start:.6e} {vdd} {start + 1e-9:.6e} 0 "
            f"{release:.6e} 0 {release + 1e-9:.6e} {vdd})")


def run_converter(folder, vdd, levels, conversions, controller="rtl", probes=(),
                  options=None, max_step=None, power_down=None):
    """Simulate the converter and return its codes and the table.

    power_down, when given as (start, release, count), holds pd high from
    start to release and runs count conversions after the release.
    """
    netlist, default_options, default_step = CONTROLLERS[controller]
    options = options or default_options
    max_step = max_step or default_step
    stop = conversion_start(conversions) + 2 * PERIOD
    pd_source = vdd
    if power_down:
        start, release, count = power_down
        pd_source = power_down_source(vdd, start, release)
        stop = max(stop, conversion_start(count, release) + 2 * PERIOD)
    loads = "\n".join(
        f"xload{name} {name} 0 0 vbench vbench load{name} sky130_fd_sc_hd__buf_1"
        for name in [f"code{bit}" for bit in range(8)] + ["done"])
    text = DECK.format(
        header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
        options=options, controller=ROOT / netlist, probes=" ".join(probes),
        std_cells=STD_CELLS, root=ROOT, vdd=vdd,
        vinp=level_source(levels, +1), vinn=level_source(levels, -1),
        half=PERIOD / 2 - 1e-9, period=PERIOD, pd_source=pd_source,
        release=RESET_RELEASE, release_end=RESET_RELEASE + 1e-9,
        loads=loads, stop=stop, max_step=f"{max_step:.6g}", table=folder / "codes.txt")
    (folder / "converter.sp").write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)

    log = folder / "converter.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", "converter.sp"], cwd=folder,
                                stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or "Simulation interrupted" in text or "Error" in text:
        raise MeasureError(f"ngspice failed, see {log}")

    table = read_table(folder / "codes.txt", NAMES + list(probes))
    time = table[next(iter(table))]
    bits = [table[f"v(code{bit})"] for bit in range(8)]
    codes = sample_codes(time, table["v(done)"], bits, vdd, PERIOD / 2)
    return codes, time, table
