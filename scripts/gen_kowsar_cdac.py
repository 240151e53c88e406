#!/usr/bin/env python3
"""Write the CDAC netlists: kowsar_cdac_switches, kowsar_cdac_array and the kowsar_cdac that joins them."""

import pathlib

BITS = [7, 6, 5, 4, 3, 2, 1, 0]
UNIT = "sky130_fd_pr__cap_mim_m3_1 w=2 l=2"


def junction(w):
    """Drain and source area and perimeter for a single-stripe device."""
    area = round(0.29 * w, 4)
    perimeter = round(2 * (w + 0.29), 4)
    return f"ad={area} as={area} pd={perimeter} ps={perimeter}"


def mos(name, d, g, s, b, kind, w, l, note=""):
    line = f"X{name} {d} {g} {s} {b} sky130_fd_pr__{kind} w={w} l={l} {junction(w)}"
    return f"* {note}\n{line}" if note else line


def inverter(name, out, inp, wn, wp, l=0.15, note=""):
    return [
        mos(f"{name}n", out, inp, "vss", "vss", "nfet_01v8", wn, l, note),
        mos(f"{name}p", out, inp, "vdd", "vdd", "pfet_01v8", wp, l),
    ]


def nand2(name, out, a, b, wn=1, wp=1):
    mid = f"{name}_m"
    return [
        mos(f"{name}na", out, a, mid, "vss", "nfet_01v8", wn, 0.15),
        mos(f"{name}nb", mid, b, "vss", "vss", "nfet_01v8", wn, 0.15),
        mos(f"{name}pa", out, a, "vdd", "vdd", "pfet_01v8", wp, 0.15),
        mos(f"{name}pb", out, b, "vdd", "vdd", "pfet_01v8", wp, 0.15),
    ]


def nor2(name, out, a, b, wn=0.5, wp=2):
    mid = f"{name}_m"
    return [
        mos(f"{name}na", out, a, "vss", "vss", "nfet_01v8", wn, 0.15),
        mos(f"{name}nb", out, b, "vss", "vss", "nfet_01v8", wn, 0.15),
        mos(f"{name}pa", out, a, mid, "vdd", "pfet_01v8", wp, 0.15),
        mos(f"{name}pb", mid, b, "vdd", "vdd", "pfet_01v8", wp, 0.15),
    ]


def group_units(bit):
    return 1 << bit


def tg_width(units):
    """Input TG nfet width: 0.1 um per unit, never below the kit minimum."""
    return max(0.42, round(0.1 * units, 2))


def ref_widths(units):
    """Reference switch widths (pfet, nfet) for the group, at least minimum."""
    return max(0.84, round(units / 8, 2)), max(0.42, round(units / 40, 2))


def cdac_side(side, vin, plus_ref, minus_ref):
    """One side: input TG and reference switches of each group."""
    lines = []
    for tag, units, bit in GROUPS:
        bottom = f"bot{side}_{tag}"
        wn = tg_width(units)
        wp = round(3 * wn, 2)
        label = f"bit {bit}, {units} units" if bit is not None else "dummy unit"
        lines.append(f"* {side} side {label}")
        lines.append(mos(f"tgn{side}_{tag}", bottom, "tgn", vin, "vss", "nfet_01v8_lvt", wn, 0.15,
                         "0.1 um/unit: 260 ohm per side in all at 0.9 V ss_cold" if bit == 7 else ""))
        lines.append(mos(f"tgp{side}_{tag}", bottom, "tgp", vin, "vdd", "pfet_01v8_lvt", wp, 0.35,
                         "3x nfet width: flattest TG over 0.3..1.5 V" if bit == 7 else ""))
        if bit is None:
            # dummy ends on the reference opposite its own side's top plate swing
            if side == "p":
                lines.append(mos(f"rn{side}_{tag}", bottom, "en_hi", minus_ref, "vss", "nfet_01v8", 0.42, 0.15))
            else:
                lines.append(mos(f"rp{side}_{tag}", bottom, "en_lo", plus_ref, "vdd", "pfet_01v8", 0.42, 0.15))
        else:
            wpr, wnr = ref_widths(units)
            lines.append(mos(f"rp{side}_{tag}", bottom, f"gp{side}{bit}", plus_ref, "vdd", "pfet_01v8", wpr, 0.15,
                             "16/0.15: keeps the 1.2 V step out of slewing at ss_cold" if bit == 7 else ""))
            lines.append(mos(f"rn{side}_{tag}", bottom, f"gn{side}{bit}", minus_ref, "vss", "nfet_01v8", wnr, 0.15,
                             "3.2/0.15: 0.5 kohm at 0.3 V ss_cold" if bit == 7 else ""))
        lines.append("")
    return lines


def array_side(side):
    """Units of one side, in group order."""
    lines = []
    for tag, units, bit in GROUPS:
        label = f"bit {bit}, {units} units" if bit is not None else "dummy unit"
        lines.append(f"* {side} side {label}")
        for k in range(units):
            lines.append(f"XC{side}_{tag}_{k} top{side} bot{side}_{tag} {UNIT}")
        lines.append("")
    return lines


def bottoms(side):
    return " ".join(f"bot{side}_{tag}" for tag, _, _ in GROUPS)


def build_switches():
    out = ["* kowsar_cdac_switches, written by scripts/gen_kowsar_cdac.py",
           ".subckt kowsar_cdac_switches vdd vss vinp vinn vrefp vrefn track "
           f"dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 {bottoms('p')} {bottoms('n')}",
           ""]

    out.append("* track delay")
    out.append("* Bottom plates must leave vin at least 1 ns after the top-plate switches open,")
    out.append("* so the TG drive runs through long-channel inverters (2.0 ns at ff, 1.98 V, 0 C).")
    out.append("* The NOR of dl1 and dl3 closes the TGs after one of them, so the bottom-plate")
    out.append("* kick of a new sample reaches the FIR's transfer about 5 ns earlier at ss.")
    out += inverter("i_trk", "trk_b", "track", 0.42, 0.84)
    out += inverter("i_dl1", "dl1", "trk_b", 0.42, 0.84, l=DELAY_L, note=f"L={DELAY_L}: delay stage")
    out += inverter("i_dl2", "dl2", "dl1", 0.42, 0.84, l=DELAY_L)
    out += inverter("i_dl3", "dl3", "dl2", 0.42, 0.84, l=DELAY_L)
    out += nor2("i_dl4", "dl4", "dl3", "dl1", wn=1, wp=4)
    out += inverter("i_dl5", "dl5", "dl4", 1, 2)
    out.append("")

    out.append("* input TG drives")
    out += inverter("i_tgn", "tgn", "dl4", 3, 6, note="about 100 fF of nfet gates")
    out += inverter("i_tgp", "tgp", "dl5", 6, 12, note="about 0.5 pF of lvt pfet gates")
    out.append("* The enable waits for tgp to pass about 1.1 V, where the lvt pfet at vin = 1.5 V is off.")
    out += inverter("i_tgs1", "tgp_s1", "tgp", 0.42, 3, note="high threshold: weak nfet, strong pfet")
    out += inverter("i_tgs2", "tgp_s2", "tgp_s1", 0.42, 0.84)
    out += inverter("i_tgs3", "tgp_b", "tgp_s2", 0.42, 0.84)
    out.append("")

    out.append("* reference enable")
    out.append("* The enable rises only once tgp is high, and falls straight from track, which")
    out.append("* keeps every reference switch open while an input TG conducts.")
    out += nor2("i_en", "en", "track", "tgp_b")
    out += inverter("i_enb", "en_lo", "en", 1, 2)
    out += inverter("i_enh", "en_hi", "en_lo", 1, 2)
    out.append("")

    for bit in BITS:
        out.append(f"* bit {bit} gates")
        out += inverter(f"i_db{bit}", f"dacb{bit}", f"dac{bit}", 0.42, 0.84)
        out += nand2(f"i_gpp{bit}", f"gpp{bit}", f"dac{bit}", "en_hi")
        out += nor2(f"i_gnp{bit}", f"gnp{bit}", f"dac{bit}", "en_lo")
        out += nand2(f"i_gpn{bit}", f"gpn{bit}", f"dacb{bit}", "en_hi")
        out += nor2(f"i_gnn{bit}", f"gnn{bit}", f"dacb{bit}", "en_lo")
        out.append("")


    out += cdac_side("p", "vinp", "vrefp", "vrefn")
    out += cdac_side("n", "vinn", "vrefp", "vrefn")
    out.append(".ends kowsar_cdac_switches")
    return "\n".join(out) + "\n"


def build_array():
    out = ["* kowsar_cdac_array, unit list written by scripts/gen_kowsar_cdac.py",
           f".subckt kowsar_cdac_array topp topn {bottoms('p')} {bottoms('n')} vss",
           ""]
    out += array_side("p")
    out += array_side("n")
    out.append(".ends kowsar_cdac_array")
    return "\n".join(out) + "\n"


def build():
    ports = "vdd vss vinp vinn vrefp vrefn topp topn track dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0"
    return "\n".join([
        "* kowsar_cdac: switch row and unit array, written by scripts/gen_kowsar_cdac.py",
        f".subckt kowsar_cdac {ports}",
        "",
        f"xswitches vdd vss vinp vinn vrefp vrefn track dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0",
        f"+ {bottoms('p')} {bottoms('n')} kowsar_cdac_switches",
        f"xarray topp topn {bottoms('p')} {bottoms('n')} vss kowsar_cdac_array",
        "",
        "* top-plate routes to the comparator and the FIR, not drawn",
        "* about 300 um a side at 0.1 fF/um",
        f"Croute_topp topp vss {ROUTE_TOP}",
        f"Croute_topn topn vss {ROUTE_TOP}",
        ".ends kowsar_cdac",
    ]) + "\n"


DELAY_L = 1.5
ROUTE_TOP = "30f"
GROUPS = [(f"b{bit}", group_units(bit), bit) for bit in BITS] + [("d", 1, None)]

if __name__ == "__main__":
    root = pathlib.Path(__file__).resolve().parent.parent
    (root / "cells" / "kowsar_cdac.spice").write_text(build())
    (root / "cells" / "kowsar_cdac_switches.spice").write_text(build_switches())
    (root / "cells" / "kowsar_cdac_array.spice").write_text(build_array())
