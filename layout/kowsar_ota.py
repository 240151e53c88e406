# Layout of kowsar_ota in SKY130, drawn as rectangles with klayout.db
import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
LABEL_LAYER = (70, 5)

PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "vbn", "vbp", "vcn", "vcp",
         "vrefp", "vrefn", "refresh"]

# vertical trunks on met3, cap nets first so the met4 leads stay short
TRUNKS = ["vss", "outp", "outn", "cmfb", "store_p", "store_n", "top_p", "top_n",
          "vdd", "vbn", "vrefp", "vrefn", "refresh", "refresh_a", "refresh_b",
          "inp", "inn", "tail", "fold_p", "fold_n", "sink_p", "sink_n",
          "vbp", "vcp", "vcn"]

# dimensions in nm
STRIP = 360        # source/drain strip between gates
ENDCAP = 130       # poly past diff
BAR_GAP = 400      # diff edge to gate bar
BAR_H = 450
TAP_H = 500
ROW_GAP = 600
TRUNK_W = 500
TRUNK_PITCH = 900
CUT = {"licon": 170, "mcon": 170, "via": 150, "via2": 200, "via3": 200}
CUT_SPACE = {"licon": 170, "mcon": 190, "via": 170, "via2": 200, "via3": 200}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("kowsar_ota")
layer_index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

# y spans that each trunk must reach
trunk_spans = {net: [] for net in TRUNKS}


def snap(value):
    return int(round(value / 5.0)) * 5


def box(layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(layer_index[layer]).insert(db.Box(x1, y1, x2, y2))


def cuts(layer, x1, y1, x2, y2, margin=0):
    """Fill a rectangle with contact cuts, centred."""
    size, space = CUT[layer], CUT_SPACE[layer]
    x1, y1, x2, y2 = x1 + margin, y1 + margin, x2 - margin, y2 - margin
    columns = max(1, (x2 - x1 - size) // (size + space) + 1)
    rows = max(1, (y2 - y1 - size) // (size + space) + 1)
    span_x = columns * size + (columns - 1) * space
    span_y = rows * size + (rows - 1) * space
    left = x1 + (x2 - x1 - span_x) // 10 * 5
    bottom = y1 + (y2 - y1 - span_y) // 10 * 5
    for i in range(columns):
        for j in range(rows):
            x = left + i * (size + space)
            y = bottom + j * (size + space)
            box(layer, x, y, x + size, y + size)


def cut(layer, xc, yc):
    half = CUT[layer] // 2
    box(layer, xc - half, yc - half, xc + half, yc + half)


# trunk positions
channel_left = 19500
trunk_x = {net: channel_left + i * TRUNK_PITCH for i, net in enumerate(TRUNKS)}
channel_right = channel_left + len(TRUNKS) * TRUNK_PITCH
ROW_LEFT = channel_right + 1500


def trunk_center(net):
    return trunk_x[net] + TRUNK_W // 2


def met2_to_trunk(net, x_end, y1, y2):
    """A met2 track from the trunk to x_end, with via2 on the trunk."""
    xc = trunk_center(net)
    box("met2", xc - 250, y1, x_end, y2)
    cut("via2", xc, (y1 + y2) // 2)
    trunk_spans[net].append((y1, y2))


def met1_to_trunk(net, x_end, y1, y2):
    """A met1 lead to the trunk, stacked via and via2 on it."""
    xc = trunk_center(net)
    yc = (y1 + y2) // 2
    box("met1", xc - 200, y1, x_end, y2)
    cut("via", xc, yc)
    box("met2", xc - 225, yc - 225, xc + 225, yc + 225)
    cut("via2", xc, yc)
    trunk_spans[net].append((yc - 225, yc + 225))


def met4_to_trunk(net, x_start, y1, y2):
    """A met4 lead from x_start to the trunk, with via3 on it."""
    xc = trunk_center(net)
    box("met4", x_start, y1, xc + 250, y2)
    cut("via3", xc, (y1 + y2) // 2)
    trunk_spans[net].append((y1, y2))


def tap_strip(kind, net, x1, x2, y):
    """Substrate or well tie along a row, led to its supply trunk."""
    box("tap", x1, y, x2, y + TAP_H)
    box("psdm" if kind == "n" else "nsdm", x1 - 130, y - 130, x2 + 130, y + TAP_H + 130)
    box("li", x1, y + 40, x2, y + TAP_H - 40)
    cuts("licon", x1, y, x2, y + TAP_H, margin=120)
    cuts("mcon", x1, y + 80, x2, y + TAP_H - 80, margin=40)
    met1_to_trunk(net, x2, y + 50, y + TAP_H - 50)


def strip_contacts(x, y1, y2, met1=True):
    """Licon, li and mcon column on one source/drain strip."""
    xc = x + STRIP // 2
    box("li", xc - 85, y1 + 40, xc + 85, y2 - 40)
    cuts("licon", xc - 85, y1 + 120, xc + 85, y2 - 120, margin=0)
    if met1:
        cuts("mcon", xc - 85, y1 + 40, xc + 85, y2 - 40, margin=0)
        box("met1", xc - 150, y1, xc + 150, y2)


def poly_head(xc, y1, y2):
    """Poly contact pad with li and npc, centred on xc."""
    box("poly", xc - 165, y1, xc + 165, y2)
    box("npc", xc - 185, y1 - 20, xc + 185, y2 + 20)
    cut("licon", xc, (y1 + y2) // 2)
    box("li", xc - 85, y1, xc + 85, y2)


def mos_row(y, width, length, kind, lvt, islands, tracks, top_bar=None, bottom_bar=None,
            dummy_side="bottom", tap_net=None):
    """One row of gate fingers on shared diffusion, with gate bars and met2 tracks.

    islands: list of (strip nets, finger gate nets); a finger whose gate is the
    string "dummy" is tied to its outer strip.
    Returns the top of the row.
    """
    x = ROW_LEFT
    places = []
    for strips, fingers in islands:
        start = x
        strip_x = []
        finger_x = []
        for i, net in enumerate(strips):
            strip_x.append(x)
            x += STRIP
            if i < len(fingers):
                finger_x.append(x)
                x += length
        places.append((start, x, strips, fingers, strip_x, finger_x))
        x += 1200
    right = x - 1200

    if tap_net:
        tap_strip(kind, tap_net, ROW_LEFT, right, y)
        y += TAP_H + ROW_GAP
    bottom_bar_y = None
    if bottom_bar:
        bottom_bar_y = y
        y += BAR_H + BAR_GAP
    else:
        y += BAR_GAP + 200
    diff_y1, diff_y2 = y, y + width
    top_bar_y = diff_y2 + BAR_GAP
    row_top = top_bar_y + BAR_H if top_bar else diff_y2 + BAR_GAP + 200

    implant = "nsdm" if kind == "n" else "psdm"
    bar_span = {"top": [], "bottom": []}
    for start, end, strips, fingers, strip_x, finger_x in places:
        box("diff", start, diff_y1, end, diff_y2)
        box(implant, start - 130, diff_y1 - 130, end + 130, diff_y2 + 130)
        if lvt:
            box("lvtn", start - 180, diff_y1 - 180, end + 180, diff_y2 + 180)
        for sx in strip_x:
            strip_contacts(sx, diff_y1, diff_y2)
        for gate, fx in zip(fingers, finger_x):
            if gate == top_bar:
                box("poly", fx, diff_y1 - ENDCAP, fx + length, top_bar_y + BAR_H)
                bar_span["top"].append((fx, fx + length))
            elif gate == bottom_bar:
                box("poly", fx, bottom_bar_y, fx + length, diff_y2 + ENDCAP)
                bar_span["bottom"].append((fx, fx + length))
            elif gate == "dummy":
                outer = strip_x[0] if fx < strip_x[1] else strip_x[-1]
                xc = fx + length // 2
                oc = outer + STRIP // 2
                if dummy_side == "bottom":
                    head_y = (bottom_bar_y if bottom_bar_y is not None else diff_y1 - BAR_GAP - BAR_H)
                    box("poly", fx, head_y, fx + length, diff_y2 + ENDCAP)
                    poly_head(xc, head_y, head_y + BAR_H)
                    box("li", oc - 85, head_y + 140, oc + 85, diff_y1 + 40)
                    box("li", min(oc, xc) - 85, head_y + 140, max(oc, xc) + 85, head_y + 310)
                else:
                    head_y = top_bar_y
                    box("poly", fx, diff_y1 - ENDCAP, fx + length, head_y + BAR_H)
                    poly_head(xc, head_y, head_y + BAR_H)
                    box("li", oc - 85, diff_y2 - 40, oc + 85, head_y + 310)
                    box("li", min(oc, xc) - 85, head_y + 140, max(oc, xc) + 85, head_y + 310)
            else:
                raise ValueError(f"finger gate {gate} has no bar")

    # gate bars
    for side, net, bar_y in (("top", top_bar, top_bar_y), ("bottom", bottom_bar, bottom_bar_y)):
        if not net:
            continue
        x1 = min(a for a, b in bar_span[side])
        x2 = max(b for a, b in bar_span[side])
        box("poly", x1, bar_y, x2, bar_y + BAR_H)
        box("npc", x1, bar_y, x2, bar_y + BAR_H)
        box("li", x1, bar_y + 50, x2, bar_y + BAR_H - 50)
        cuts("licon", x1, bar_y, x2, bar_y + BAR_H, margin=100)
        cuts("mcon", x1, bar_y + 50, x2, bar_y + BAR_H - 50, margin=20)
        met1_to_trunk(net, x2, bar_y + 50, bar_y + BAR_H - 50)

    # met2 tracks over the diffusion
    pitch = width // len(tracks)
    height = min(500, pitch - 300)
    for i, net in enumerate(tracks):
        yc = snap(diff_y1 + pitch * i + pitch / 2)
        y1, y2 = yc - height // 2, yc + height // 2
        ends = [sx for place in places for sx, sn in zip(place[4], place[2]) if sn == net]
        met2_to_trunk(net, max(ends) + STRIP // 2 + 250, y1, y2)
        for sx in ends:
            cut("via", sx + STRIP // 2, yc)
    return row_top + ROW_GAP, right


def well(x1, y1, x2, y2):
    box("nwell", x1, y1, x2, y2)


def switch_section(y):
    """Refresh drives and the CMFB switches: NMOS row, shared tracks, PMOS row."""
    columns = [
        # (nmos (left, gate, right, w, l, lvt), pmos (...))
        (("refresh_b", "refresh", "vss", 420, 150, False), ("refresh_b", "refresh", "vdd", 840, 150, False)),
        (("refresh_a", "refresh_b", "vss", 420, 150, False), ("refresh_a", "refresh_b", "vdd", 840, 150, False)),
        (("store_p", "refresh_a", "vrefp", 500, 150, True), ("store_p", "refresh_b", "vrefp", 1000, 350, True)),
        (("top_p", "refresh_a", "vbn", 500, 150, True), ("top_p", "refresh_b", "vbn", 1000, 350, True)),
        (("store_n", "refresh_a", "vrefn", 500, 150, True), ("store_n", "refresh_b", "vrefn", 1000, 350, True)),
        (("top_n", "refresh_a", "vbn", 500, 150, True), ("top_n", "refresh_b", "vbn", 1000, 350, True)),
        (("store_p", "refresh_b", "outp", 500, 150, True), ("store_p", "refresh_a", "outp", 1000, 350, True)),
        (("top_p", "refresh_b", "cmfb", 500, 150, True), ("top_p", "refresh_a", "cmfb", 1000, 350, True)),
        (("store_n", "refresh_b", "outn", 500, 150, True), ("store_n", "refresh_a", "outn", 1000, 350, True)),
        (("top_n", "refresh_b", "cmfb", 500, 150, True), ("top_n", "refresh_a", "cmfb", 1000, 350, True)),
    ]
    middle = ["vss", "refresh_b", "refresh_a", "store_p", "vrefp", "top_p", "vbn", "store_n",
              "vrefn", "top_n", "outp", "cmfb", "outn", "vdd"]
    gates = ["refresh", "refresh_a", "refresh_b"]
    pitch = 2200
    right = ROW_LEFT + pitch * len(columns)

    tap_strip("n", "vss", ROW_LEFT, right, y)
    y += TAP_H + 700
    gate_track_n = {net: y + 800 * i for i, net in enumerate(gates)}
    y += 800 * len(gates) + 300
    head_n = y
    y += 370 + BAR_GAP
    n_diff = y
    y += 500 + 700
    middle_track = {net: y + 800 * i for i, net in enumerate(middle)}
    y += 800 * len(middle) + 300
    p_diff = y
    p_top = p_diff + 1000
    head_p = p_top + BAR_GAP
    y = head_p + 370 + 700
    gate_track_p = {net: y + 800 * i for i, net in enumerate(gates)}
    y += 800 * len(gates) + 300
    tap_y = y
    y += TAP_H

    for tracks in (gate_track_n, middle_track, gate_track_p):
        for net, ty in tracks.items():
            met2_to_trunk(net, right, ty, ty + 400)

    for i, (nmos, pmos) in enumerate(columns):
        x = ROW_LEFT + 300 + pitch * i
        ends = {}
        for kind, (left_net, gate, right_net, w, l, lvt), dy, head_y, gtracks in (
                ("n", nmos, n_diff, head_n, gate_track_n), ("p", pmos, p_diff, head_p, gate_track_p)):
            x2 = x + 2 * STRIP + l
            box("diff", x, dy, x2, dy + w)
            box("nsdm" if kind == "n" else "psdm", x - 130, dy - 130, x2 + 130, dy + w + 130)
            if lvt:
                box("lvtn", x - 180, dy - 180, x2 + 180, dy + w + 180)
            strip_contacts(x, dy, dy + w)
            strip_contacts(x + STRIP + l, dy, dy + w)
            gx = x + STRIP
            xc = gx + l // 2
            if kind == "n":
                box("poly", gx, head_y + 200, gx + l, dy + w + ENDCAP)
                poly_head(xc, head_y, head_y + 370)
                cut("mcon", xc, head_y + 185)
                track = gtracks[gate]
                box("met1", xc - 150, track - 50, xc + 150, head_y + 335)
            else:
                box("poly", gx, dy - ENDCAP, gx + l, head_y + 170)
                poly_head(xc, head_y, head_y + 370)
                cut("mcon", xc, head_y + 185)
                track = gtracks[gate]
                box("met1", xc - 150, head_y + 35, xc + 150, track + 450)
            cut("via", xc, track + 200)
            ends[kind] = (x + STRIP // 2, x + STRIP + l + STRIP // 2, dy, dy + w)
        n_left, n_right, n_y1, n_y2 = ends["n"]
        p_left, p_right, p_y1, p_y2 = ends["p"]
        left_net, right_net_n, right_net_p = nmos[0], nmos[2], pmos[2]

        # shared left strip, straight up
        box("met1", n_left - 150, n_y2, n_left + 150, p_y1)
        cut("via", n_left, middle_track[left_net] + 200)
        if right_net_n == right_net_p:
            box("met1", n_right - 150, n_y2, p_right + 150, p_y1)
            cut("via", (n_right + p_right) // 2, middle_track[right_net_n] + 200)
        else:
            box("met1", n_right - 150, n_y2, n_right + 150, middle_track[right_net_n] + 450)
            cut("via", n_right, middle_track[right_net_n] + 200)
            box("met1", p_right - 150, middle_track[right_net_p] - 50, p_right + 150, p_y1)
            cut("via", p_right, middle_track[right_net_p] + 200)

    well(ROW_LEFT - 600, p_diff - 800, right + 600, tap_y + TAP_H + 600)
    tap_strip("p", "vdd", ROW_LEFT, right, tap_y)
    return y


def mim(net_top, net_bottom, x, y, size):
    """One MIM capacitor: capm square, met3 plate with a via3 column for the bottom plate."""
    box("capm", x, y, x + size, y + size)
    box("met3", x - 200, y - 200, x + size + 1660, y + size + 200)
    box("met4", x + 200, y + 200, x + size - 200, y + size - 200)
    cuts("via3", x + 200, y + 200, x + size - 200, y + size - 200, margin=200)
    pad_x = x + size + 1160
    box("met4", pad_x, y, pad_x + 480, y + 1000)
    cuts("via3", pad_x, y, pad_x + 480, y + 1000, margin=140)
    met4_to_trunk(net_bottom, pad_x, y + 200, y + 800)
    met4_to_trunk(net_top, x + size - 200, y + size - 800, y + size - 200)


def capacitor_array(y):
    """Load, sense and refresh capacitors in one column, mirrored about its middle."""
    caps = [("outn", "vss", 15660), ("outn", "cmfb", 6920), ("store_n", "top_n", 4850),
            ("store_p", "top_p", 4850), ("outp", "cmfb", 6920), ("outp", "vss", 15660)]
    for top_net, bottom_net, size in caps:
        mim(top_net, bottom_net, 500, y, size)
        y += size + 1700
    return y


def draw():
    y = 0
    y = switch_section(y) + 1500

    # input pair, ABBA over BAAB, two fingers a unit, tied dummies at the ends
    row_a = (["tail", "tail", "fold_n", "tail", "fold_p", "tail", "fold_p", "tail", "fold_n", "tail", "tail"],
             ["dummy", "inp", "inp", "inn", "inn", "inn", "inn", "inp", "inp", "dummy"])
    row_b = (["tail", "tail", "fold_p", "tail", "fold_n", "tail", "fold_n", "tail", "fold_p", "tail", "tail"],
             ["dummy", "inn", "inn", "inp", "inp", "inp", "inp", "inn", "inn", "dummy"])
    pair_tracks = ["tail", "fold_n", "fold_p", "tail"]
    y, _ = mos_row(y, 6000, 500, "n", True, [row_b], pair_tracks, top_bar="inp", bottom_bar="inn",
                   dummy_side="top", tap_net="vss")
    y, _ = mos_row(y, 6000, 500, "n", True, [row_a], pair_tracks, top_bar="inp", bottom_bar="inn",
                   dummy_side="bottom", tap_net="vss")

    # tail, 32 units
    strips = ["vss", "tail"] * 16 + ["vss"]
    y, _ = mos_row(y, 5000, 500, "n", False, [(strips, ["vbn"] * 32)], ["vss", "tail", "vss"],
                   top_bar="vbn", tap_net="vss")

    # sinks, p and n sides alternating, fixed units on vbn and controlled ones on cmfb
    drains = ["sink_p", "sink_n"] * 4
    strips = []
    for i, net in enumerate(drains):
        strips += [net, "vss"] if i < len(drains) - 1 else [net]
    gates = ["vbn", "vbn", "cmfb", "cmfb", "vbn", "vbn", "cmfb", "cmfb", "vbn", "vbn", "cmfb", "cmfb", "vbn", "vbn"]
    y, _ = mos_row(y, 5000, 500, "n", False, [(strips, gates)], ["vss", "sink_p", "sink_n"],
                   top_bar="vbn", bottom_bar="cmfb", tap_net="vss")

    # NMOS cascodes side by side, 5 fingers of 7 um each
    cas_p = (["sink_p", "outp"] * 3, ["vcn"] * 5)
    cas_n = (["outn", "sink_n"] * 3, ["vcn"] * 5)
    y, _ = mos_row(y, 7000, 500, "n", False, [cas_p, cas_n], ["sink_p", "outp", "outn", "sink_n"],
                   top_bar="vcn", tap_net="vss")

    # PMOS cascodes side by side, 6 fingers of 10.5 um each, in the well of the sources
    well_bottom = y + 700
    y += 1500
    cas_p = (["fold_p", "outp"] * 3 + ["fold_p"], ["vcp"] * 6)
    cas_n = (["fold_n", "outn"] * 3 + ["fold_n"], ["vcp"] * 6)
    y, _ = mos_row(y, 10500, 750, "p", True, [cas_p, cas_n], ["fold_p", "outp", "outn", "fold_n"],
                   top_bar="vcp", tap_net="vdd")

    # PMOS sources, p and n sides alternating, 23 fingers a row
    right = 0
    for first, second in (("fold_p", "fold_n"), ("fold_n", "fold_p")):
        strips = []
        for i in range(12):
            strips += [first if i % 2 == 0 else second, "vdd"]
        y, right = mos_row(y, 12000, 2000, "p", False, [(strips, ["vbp"] * 23)],
                           ["vdd", "fold_p", "fold_n", "vdd", "fold_p", "fold_n"], top_bar="vbp", tap_net="vdd")
    well(ROW_LEFT - 700, well_bottom, right + 700, y + 700)
    y += 700

    capacitor_array(500)

    # trunks and port labels
    for net in TRUNKS:
        spans = trunk_spans[net]
        if not spans:
            continue
        y1 = min(a for a, b in spans)
        y2 = max(max(b for a, b in spans), y1 + 2000)
        x = trunk_x[net]
        box("met3", x, y1, x + TRUNK_W, y2)
        if net in PORTS:
            top.shapes(layout.layer(*LABEL_LAYER)).insert(db.Text(net, db.Trans(x + TRUNK_W // 2, (y1 + y2) // 2)))


draw()
out = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "kowsar_ota.gds")
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
layout.write(out)
