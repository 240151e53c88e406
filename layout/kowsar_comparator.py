# Layout of kowsar_comparator in SKY130, drawn as rectangles with klayout.db
import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

# dimensions in um
STRIP = 0.36       # source/drain strip between gates
ENDCAP = 0.13
TAP_H = 0.5
CUT = {"licon": 0.17, "mcon": 0.17, "via": 0.15, "via2": 0.2}
CUT_SPACE = {"licon": 0.17, "mcon": 0.19, "via": 0.17, "via2": 0.2}

# rows, bottom to top
Y_DECB = 0.85          # NAND cross lines under the logic
Y_DEC = 1.4
Y_HEAD_LOW = 1.985     # heads under the logic NMOS
Y_N = 2.6              # logic NMOS
Y_HEAD_HIGH = 4.685    # heads between logic NMOS and PMOS
Y_P = 5.25             # logic PMOS
Y_VDD = 6.65           # n tap
Y_LP = 7.55            # latch PMOS, 3 um
Y_PT = Y_LP + 3
Y_NB = Y_PT + 2.0      # latch NMOS, 3 um, and tail
Y_GATE = Y_NB - 1.0    # latch and tail gate bars
Y_MID = Y_NB + 3.4     # p tap between latch and pair
Y_PB = Y_MID + TAP_H + 1.25  # input pair, 6 um
Y_INN = Y_PB + 7.4     # gate straps
Y_INP = Y_PB + 8.1
EDGE = Y_PB + 9.5

SPINE = 7.3            # vss spines, both sides

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("kowsar_comparator")
index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def nm(value):
    return int(round(value * 200)) * 5


def box(layer, x1, y1, x2, y2):
    x1, x2 = sorted((nm(x1), nm(x2)))
    y1, y2 = sorted((nm(y1), nm(y2)))
    top.shapes(index[layer]).insert(db.Box(x1, y1, x2, y2))


def label(layer, text, x, y):
    top.shapes(layout.layer(*TEXT[layer])).insert(db.Text(text, db.Trans(nm(x), nm(y))))


def cut(layer, x, y):
    half = nm(CUT[layer]) // 2
    xc, yc = nm(x), nm(y)
    top.shapes(index[layer]).insert(db.Box(xc - half, yc - half, xc + half, yc + half))


def cuts(layer, x1, y1, x2, y2):
    """Fill a rectangle with contact cuts, centred."""
    size, space = nm(CUT[layer]), nm(CUT_SPACE[layer])
    x1, y1, x2, y2 = nm(x1), nm(y1), nm(x2), nm(y2)
    columns = max(1, (x2 - x1 - size) // (size + space) + 1)
    rows = max(1, (y2 - y1 - size) // (size + space) + 1)
    left = x1 + (x2 - x1 - columns * size - (columns - 1) * space) // 10 * 5
    bottom = y1 + (y2 - y1 - rows * size - (rows - 1) * space) // 10 * 5
    for i in range(columns):
        for j in range(rows):
            x = left + i * (size + space)
            y = bottom + j * (size + space)
            top.shapes(index[layer]).insert(db.Box(x, y, x + size, y + size))


def wire(layer, x1, y1, x2, y2, width):
    """A straight wire between two centre points."""
    half = width / 2
    box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def via1(x, y):
    cut("via", x, y)
    box("met1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)
    box("met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2(x, y):
    cut("via2", x, y)
    box("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def head(x, y, met1=False):
    """Poly contact pad with npc and li, and a met1 pad if asked."""
    box("poly", x - 0.165, y - 0.185, x + 0.165, y + 0.185)
    box("npc", x - 0.185, y - 0.205, x + 0.185, y + 0.205)
    cut("licon", x, y)
    box("li", x - 0.085, y - 0.185, x + 0.085, y + 0.185)
    if met1:
        cut("mcon", x, y)
        box("met1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)


def strip(x, y1, y2, met1=True):
    """Licon and li column on one source/drain strip, with mcon and met1 if asked."""
    box("li", x - 0.085, y1 + 0.04, x + 0.085, y2 - 0.04)
    cuts("licon", x - 0.085, y1 + 0.12, x + 0.085, y2 - 0.12)
    if met1:
        cuts("mcon", x - 0.085, y1 + 0.04, x + 0.085, y2 - 0.04)
        box("met1", x - 0.15, y1, x + 0.15, y2)


def device(strips, length, y1, y2, bare=()):
    """Shared diffusion with a strip at each x in strips and gates between them.

    Returns the gate spans. Strips listed in bare get no met1. Implants and
    wells are drawn over whole rows elsewhere.
    """
    strips = sorted(strips)
    box("diff", strips[0] - STRIP / 2, y1, strips[-1] + STRIP / 2, y2)
    for x in strips:
        strip(x, y1, y2, met1=round(x, 3) not in [round(b, 3) for b in bare])
    gates = []
    for left, right in zip(strips, strips[1:]):
        gx1, gx2 = left + STRIP / 2, right - STRIP / 2
        box("poly", gx1, y1 - ENDCAP, gx2, y2 + ENDCAP)
        gates.append((gx1, gx2))
    return gates


def tap_rail(kind, x1, x2, y, metal_x1, metal_x2):
    """Substrate or well tie with its met1 rail."""
    box("tap", x1, y, x2, y + TAP_H)
    box("psdm" if kind == "p" else "nsdm", x1 - 0.13, y - 0.13, x2 + 0.13, y + TAP_H + 0.13)
    box("li", x1, y + 0.04, x2, y + TAP_H - 0.04)
    cuts("licon", x1 + 0.12, y + 0.12, x2 - 0.12, y + TAP_H - 0.12)
    cuts("mcon", x1 + 0.04, y + 0.08, x2 - 0.04, y + TAP_H - 0.08)
    box("met1", metal_x1, y + 0.05, metal_x2, y + TAP_H - 0.05)


def input_pair():
    """ABBA row, two 6 um fingers a unit, tied dummies at both ends."""
    pitch = STRIP + 0.6
    xs = [pitch * (i - 5) for i in range(11)]
    nets = ["tail", "tail", "dp", "tail", "dn", "tail", "dn", "tail", "dp", "tail", "tail"]
    y1, y2 = Y_PB, Y_PB + 6

    # The strips carry li only, with met1 just at the tracks. Full met1 columns
    # beside the gates added 0.6 fF to each input.
    gates = device(xs, 0.6, y1, y2, bare=xs)
    box("nsdm", xs[0] - 0.31, y1 - 0.13, xs[-1] + 0.31, y2 + 0.13)

    # dummies, gate tied to the outer strip under the row
    head_y = y1 - 0.625
    for finger, outer in ((0, 0), (9, 10)):
        gx1, gx2 = gates[finger]
        xc = (gx1 + gx2) / 2
        box("poly", gx1, head_y - 0.225, gx2, y1)
        head(xc, head_y)
        xo = xs[outer]
        box("li", xo - 0.085, head_y - 0.085, xo + 0.085, y1 + 0.1)
        box("li", min(xo, xc) - 0.085, head_y - 0.085, max(xo, xc) + 0.085, head_y + 0.085)

    # gate bridges over the row, one contact a unit
    bar_y1, bar_y2 = y2 + 0.4, y2 + 0.85
    bar_y = (bar_y1 + bar_y2) / 2
    units = [(1, 2, "inp"), (3, 4, "inn"), (5, 6, "inn"), (7, 8, "inp")]
    for first, second, net in units:
        xa, xb = gates[first][0], gates[second][1]
        box("poly", gates[first][0], y2, gates[first][1], bar_y2)
        box("poly", gates[second][0], y2, gates[second][1], bar_y2)
        box("poly", xa, bar_y1, xb, bar_y2)
        xc = (xa + xb) / 2
        head(xc, bar_y, met1=True)
        wire("met1", xc, bar_y, xc, Y_INP, 0.3)
        via1(xc, Y_INP if net == "inp" else Y_INN)

    # Gate straps, inn under inp. Every drop runs up to the inp strap, so both
    # nets cross the same wires. The inp strap's open top edge and the end
    # units' open sides left inp 0.2 fF above inn on the extraction, so the inn
    # strap runs 1 um further at each end.
    for net, strap_y, reach, riser_x in (("inp", Y_INP, 2.88, -2.88), ("inn", Y_INN, 3.88, 2.88)):
        wire("met2", -reach, strap_y, reach, strap_y, 0.32)
        via2(riser_x, strap_y)
        box("met3", riser_x - 0.2, strap_y - 0.25, riser_x + 0.2, EDGE)
        label("met3", net, riser_x, EDGE - 0.3)

    # tracks over the row
    tracks = [("tail", Y_PB + 0.75), ("dp", Y_PB + 2.25), ("dn", Y_PB + 3.75), ("tail", Y_PB + 5.25)]
    for net, y in tracks:
        ends = [x for x, n in zip(xs, nets) if n == net]
        for x in ends:
            cut("mcon", x, y)
            via1(x, y)
        if net == "tail":
            wire("met2", xs[0], y, xs[-1], y, 0.32)
        elif net == "dp":
            wire("met2", -5.5, y, xs[8], y, 0.32)
        else:
            wire("met2", xs[2], y, 5.5, y, 0.32)

    # tail down the axis to the tail device
    wire("met2", 0, Y_PB + 0.75, 0, Y_NB + 1.0, 0.32)
    via1(0, Y_NB + 1.0)
    label("met2", "tail", 0, Y_MID + TAP_H + 0.3)


def tail():
    """Tail device on the axis, 4/0.15 as two 2 um fingers, sources up to the middle tap.

    Its gate bar takes clk_i in poly straight up the axis from the reset bar,
    which leaves the gap free for the cross-coupling.
    """
    gates = device([-0.51, 0, 0.51], 0.15, Y_NB, Y_NB + 2)
    for gx1, gx2 in gates:
        box("poly", gx1, Y_GATE - 0.225, gx2, Y_NB)
    box("poly", gates[0][0], Y_GATE - 0.225, gates[-1][1], Y_GATE + 0.225)
    box("poly", -0.165, Y_PT - 1.625, 0.165, Y_GATE)
    for x in (-0.51, 0.51):
        box("met1", x - 0.15, Y_NB + 2, x + 0.15, Y_MID + 0.25)


def resets():
    """The four reset devices, both gate pairs on one bar across the axis."""
    bar_y = Y_PT - 1.625
    for s in (-1, 1):
        xs = [s * 2.34, s * 1.83, s * 1.32]
        gates = device(xs, 0.15, Y_PT - 1, Y_PT)
        for gx1, gx2 in gates:
            box("poly", gx1, bar_y - 0.225, gx2, Y_PT - 1)
        # vdd to the n tap rail
        box("met1", s * 1.83 - 0.15, Y_VDD + 0.25, s * 1.83 + 0.15, Y_PT - 1)
    box("poly", -2.16, bar_y - 0.225, 2.16, bar_y + 0.225)
    head(0, bar_y, met1=True)
    via1(0, bar_y)
    via2(0, bar_y)


def latch_half(s):
    """One side of the latch, its reset leads and its output stages.

    s = -1 draws the dp/outn side, s = +1 its mirror image (dn/outp).
    Distances u are from the axis, outward.
    """
    def X(u):
        return s * u

    own_drain = "outn" if s < 0 else "outp"
    own_source = "dp" if s < 0 else "dn"

    # latch NMOS over latch PMOS, 6/0.5 each as two 3 um fingers, gates common
    xs = [X(5.5), X(4.64), X(3.78)]
    device(xs, 0.5, Y_NB, Y_NB + 3)
    gates = device(xs, 0.5, Y_LP, Y_PT)
    for gx1, gx2 in gates:
        box("poly", gx1, Y_PT, gx2, Y_NB)
    box("poly", X(3.96), Y_GATE - 0.225, X(6.665), Y_GATE + 0.225)
    head(X(6.5), Y_GATE, met1=True)

    # Cross-coupling: this gate to the far drain column. The two leads run
    # side by side between grounded lines, so each sees the other and one
    # ground. Leads on different rows (NMOS side and PMOS side) gave 0.2 mV of
    # offset on the extraction.
    cross_y = Y_GATE + 0.3 if s < 0 else Y_GATE - 0.3
    wire("met1", X(6.5), Y_GATE, X(6.5), cross_y, 0.3)
    via1(X(6.5), cross_y)
    wire("met2", X(6.5), cross_y, X(-4.64), cross_y, 0.32)
    via1(X(-4.64), cross_y)
    shield_y = Y_GATE + 0.9 if s < 0 else Y_GATE - 0.9
    wire("met2", -SPINE, shield_y, SPINE, shield_y, 0.32)
    for side in (-1, 1):
        via1(side * SPINE, shield_y)

    # drain column from NMOS to PMOS
    box("met1", X(4.64) - 0.15, Y_LP, X(4.64) + 0.15, Y_NB + 3)
    label("met1", own_drain, X(4.64), Y_GATE)

    # PMOS sources to the n tap rail
    for u in (5.5, 3.78):
        box("met1", X(u) - 0.15, Y_VDD + 0.25, X(u) + 0.15, Y_LP)

    # source side: local track to the reset, and up to the pair
    track_y = Y_NB + 1.5
    for u in (5.5, 3.78):
        via1(X(u), track_y)
    via1(X(1.32), track_y)
    wire("met2", X(5.5), track_y, X(1.32), track_y, 0.32)
    box("met1", X(1.32) - 0.15, Y_PT, X(1.32) + 0.15, track_y + 0.16)
    wire("met2", X(5.5), track_y, X(5.5), Y_PB + 3.75, 0.32)
    label("met2", own_source, X(5.5), Y_MID + TAP_H + 0.3)

    # drain to its reset device
    reset_y = Y_PT - 0.5
    via1(X(4.64), reset_y)
    via1(X(2.34), reset_y)
    wire("met2", X(4.64), reset_y, X(2.34), reset_y, 0.32)

    # drain down to the first buffer's gate
    via1(X(4.64), Y_LP + 0.2)
    wire("met2", X(4.64), Y_LP + 0.2, X(5.77), Y_LP + 0.2, 0.32)
    wire("met2", X(5.77), Y_LP + 0.2, X(5.77), Y_HEAD_HIGH, 0.32)
    via1(X(5.77), Y_HEAD_HIGH)

    logic_half(s)


def logic_half(s):
    """Buffer pair and one NAND of the output latch."""
    def X(u):
        return s * u

    li_y1, li_y2 = Y_HEAD_HIGH - 0.085, Y_HEAD_HIGH + 0.085

    # first buffer, 1.5/0.15 NMOS under 0.42/0.5 PMOS
    n_gate = device([X(5.825), X(5.315)], 0.15, Y_N, Y_N + 1.5, bare=[X(5.315)])
    p_gate = device([X(6.0), X(5.14)], 0.5, Y_P, Y_P + 0.42, bare=[X(5.14)])
    box("poly", n_gate[0][0], Y_N + 1.5, n_gate[0][1], Y_HEAD_HIGH + 0.185)
    box("poly", p_gate[0][0], Y_HEAD_HIGH - 0.185, p_gate[0][1], Y_P)
    head(X(5.77), Y_HEAD_HIGH, met1=True)
    box("li", X(5.315) - 0.085, Y_N + 1.46, X(5.315) + 0.085, li_y2)
    box("li", X(5.14) - 0.085, li_y1, X(5.14) + 0.085, Y_P + 0.04)
    box("li", X(4.37), li_y1, X(5.4), li_y2)
    box("met1", X(5.825) - 0.15, 0.25, X(5.825) + 0.15, Y_N)
    box("met1", X(6.0) - 0.15, Y_P + 0.42, X(6.0) + 0.15, Y_VDD + 0.25)

    # second buffer, 0.42 NMOS under 0.84 PMOS
    device([X(4.51), X(4.0)], 0.15, Y_N, Y_N + 0.42, bare=[X(4.0)])
    gate = device([X(4.51), X(4.0)], 0.15, Y_P, Y_P + 0.84, bare=[X(4.0)])
    box("poly", gate[0][0], Y_N + 0.42, gate[0][1], Y_P)
    head(X(4.455), Y_HEAD_HIGH)
    box("li", X(4.0) - 0.085, Y_N + 0.38, X(4.0) + 0.085, Y_P + 0.04)
    box("li", X(2.32), li_y1, X(4.085), li_y2)
    box("met1", X(4.51) - 0.15, 0.25, X(4.51) + 0.15, Y_N)
    box("met1", X(4.51) - 0.15, Y_P + 0.84, X(4.51) + 0.15, Y_VDD + 0.25)

    # NAND: A (from the buffer) inside, B (the other NAND's output) outside
    # n strips dec, sa_m, vss and p strips dec, vdd, dec, from the axis out
    xs = [X(2.35), X(2.86), X(3.37)]
    device(xs, 0.15, Y_N, Y_N + 1, bare=[X(2.86)])
    gates = device(xs, 0.15, Y_P, Y_P + 1)
    gates.sort(key=lambda g: abs(g[0]))
    gate_a, gate_b = gates
    box("poly", gate_a[0], Y_N + 1, gate_a[1], Y_P)
    box("poly", gate_b[0], Y_HEAD_LOW - 0.185, gate_b[1], Y_P)
    head(X(2.405), Y_HEAD_HIGH)
    head(X(2.915), Y_HEAD_LOW, met1=True)

    own_y = Y_DEC if s < 0 else Y_DECB
    other_y = Y_DECB if s < 0 else Y_DEC
    box("met1", X(2.35) - 0.15, own_y - 0.16, X(2.35) + 0.15, Y_P + 1)
    via1(X(2.35), own_y)
    via1(X(3.37), Y_P + 0.5)
    via1(X(2.35), Y_P + 0.5)
    wire("met2", X(3.37), Y_P + 0.5, X(2.35), Y_P + 0.5, 0.32)
    box("met1", X(3.37) - 0.15, 0.25, X(3.37) + 0.15, Y_N)
    box("met1", X(2.86) - 0.15, Y_P + 1, X(2.86) + 0.15, Y_VDD + 0.25)

    # B input from the other side's output
    wire("met1", X(2.915), Y_HEAD_LOW, X(2.915), other_y, 0.3)
    via1(X(2.915), other_y)
    wire("met2", X(2.915), other_y, X(-2.35), other_y, 0.32)


def clock_buffer():
    """Two inverters at the foot of the axis; clk_i leaves up the axis on met3."""
    li_y1, li_y2 = Y_HEAD_HIGH - 0.085, Y_HEAD_HIGH + 0.085

    # second stage, 1/0.15 and 2/0.15 as two fingers each, clk_i in the middle
    xs = [-0.51, 0, 0.51]
    device(xs, 0.15, Y_N, Y_N + 0.5)
    gates = device(xs, 0.15, Y_P, Y_P + 1)
    for gx1, gx2 in gates:
        box("poly", gx1, Y_N + 0.5, gx2, Y_P)
    box("poly", gates[0][0], Y_HEAD_HIGH - 0.185, 0.715, Y_HEAD_HIGH + 0.185)
    head(0.55, Y_HEAD_HIGH)
    box("met1", -0.15, Y_N, 0.15, Y_P + 1)
    for x in (-0.51, 0.51):
        box("met1", x - 0.15, 0.25, x + 0.15, Y_N)
        box("met1", x - 0.15, Y_P + 1, x + 0.15, Y_VDD + 0.25)
    via1(0, Y_P + 0.5)
    via2(0, Y_P + 0.5)
    box("met3", -0.2, Y_P + 0.5, 0.2, Y_PT - 1.625)
    label("met3", "clk_i", 0, Y_VDD + 1.0)

    # first stage, 0.42/0.15 and 0.84/0.15, clk from below
    device([1.14, 1.65], 0.15, Y_N, Y_N + 0.42, bare=[1.14])
    gate = device([1.14, 1.65], 0.15, Y_P, Y_P + 0.84, bare=[1.14])
    box("poly", gate[0][0], Y_HEAD_LOW - 0.185, gate[0][1], Y_P)
    head(1.195, Y_HEAD_LOW, met1=True)
    via1(1.195, Y_HEAD_LOW)
    via2(1.195, Y_HEAD_LOW)
    box("met3", 1.195 - 0.2, 0, 1.195 + 0.2, Y_HEAD_LOW)
    label("met3", "clk", 1.195, 0.3)
    box("li", 1.14 - 0.085, Y_N + 0.38, 1.14 + 0.085, Y_P + 0.04)
    box("li", 0.465, li_y1, 1.225, li_y2)
    box("met1", 1.65 - 0.15, 0.25, 1.65 + 0.15, Y_N)
    box("met1", 1.65 - 0.15, Y_P + 0.84, 1.65 + 0.15, Y_VDD + 0.25)


def draw():
    input_pair()
    tail()
    resets()
    for s in (-1, 1):
        latch_half(s)
    clock_buffer()

    # dec leaves on met3 under the logic
    via2(-1.9, Y_DEC)
    box("met3", -2.1, 0, -1.7, Y_DEC)
    label("met3", "dec", -1.9, 0.3)

    # implants and the well, a box each row
    box("nsdm", -6.135, Y_N - 0.13, 6.135, Y_N + 1.63)
    box("psdm", -6.31, Y_P - 0.13, 6.31, Y_P + 1.13)
    box("psdm", -5.81, Y_LP - 0.13, 5.81, Y_PT + 0.13)
    box("nsdm", -5.81, Y_NB - 0.13, 5.81, Y_NB + 3.13)
    box("nwell", -6.9, Y_N + 2.15, 6.9, Y_GATE)

    # taps, rails and spines
    tap_rail("p", -7.0, 7.0, 0, -SPINE - 0.15, SPINE + 0.15)
    tap_rail("n", -6.6, 6.6, Y_VDD, -6.9, 6.9)
    tap_rail("p", -7.0, 7.0, Y_MID, -SPINE - 0.15, SPINE + 0.15)
    for s in (-1, 1):
        box("met1", s * SPINE - 0.15, 0.05, s * SPINE + 0.15, Y_MID + TAP_H - 0.05)
    label("met1", "vss", -SPINE, Y_MID + 0.25)
    label("met1", "vdd", -6.0, Y_VDD + 0.25)


draw()
out = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "kowsar_comparator.gds")
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
layout.write(out)
