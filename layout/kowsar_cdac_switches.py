# Layout of kowsar_cdac_switches in SKY130, drawn as rectangles with klayout.db
import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

PORTS = ["vinp", "vinn", "vrefp", "vrefn", "track"] + [f"dac{k}" for k in range(7, -1, -1)]
BITS = [7, 6, 5, 4, 3, 2, 1, 0, "d"]


def plate(side, bit):
    return f"bot{side}_{'d' if bit == 'd' else f'b{bit}'}"


# n side nets whose risers mirror their p side twins
TWINS = {plate("n", bit): plate("p", bit) for bit in BITS}
TWINS["vinn"] = "vinp"

# channel rows of the long runs, from the rows outward
FIXED_ROWS = {
    "n": [["vinp", "vinn"], ["vrefn"], ["tgn"], ["en_lo"], ["en_hi"]] + [[f"dac{k}"] for k in range(7, -1, -1)],
    "p": [["vrefp"], ["tgp"]],
}

# dimensions in um
STRIP = 0.36           # source/drain strip between gates
ENDCAP = 0.13
TAP_H = 0.5
HEAD_REACH = 0.6       # diff edge to the centre of the gate heads
HEAD_STEP = 0.46       # end strip to its gate head
GAP = 0.7              # end column to end column between islands
LVT_GAP = 1.2
GROUP_GAP = 1.2
TRACK_PITCH = 0.6
RISER_PITCH = 0.8      # met3 risers
CLUSTER_GAP = 4.0      # pins further apart get risers of their own
N_ROW = 3.2            # widest nfet finger
P_ROW = 4.8            # widest pfet finger
CUT = {"licon": 0.17, "mcon": 0.17, "via": 0.15, "via2": 0.2}
CUT_SPACE = {"licon": 0.17, "mcon": 0.19, "via": 0.17, "via2": 0.2}

# finger width and count per group: input TG nfet and pfet, reference pfet and nfet
TG_N = {7: (3.2, 4), 6: (3.2, 2), 5: (3.2, 1), 4: (1.6, 1), 3: (0.8, 1), 2: (0.42, 1), 1: (0.42, 1),
        0: (0.42, 1), "d": (0.42, 1)}
TG_P = {7: (4.8, 8), 6: (4.8, 4), 5: (4.8, 2), 4: (4.8, 1), 3: (2.4, 1), 2: (1.26, 1), 1: (1.26, 1),
        0: (1.26, 1), "d": (1.26, 1)}
REF_P = {7: (4.0, 4), 6: (4.0, 2), 5: (4.0, 1), 4: (2.0, 1), 3: (1.0, 1), 2: (0.84, 1), 1: (0.84, 1),
         0: (0.84, 1), "d": (0.42, 1)}
REF_N = {7: (3.2, 1), 6: (1.6, 1), 5: (0.8, 1), 4: (0.42, 1), 3: (0.42, 1), 2: (0.42, 1), 1: (0.42, 1),
         0: (0.42, 1), "d": (0.42, 1)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("kowsar_cdac_switches")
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


def via1(x, y):
    cut("via", x, y)
    box("met1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)
    box("met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2(x, y):
    cut("via2", x, y)
    box("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def head(x, y):
    """Poly contact pad with npc, li and a met1 pad."""
    box("poly", x - 0.165, y - 0.185, x + 0.165, y + 0.185)
    box("npc", x - 0.185, y - 0.205, x + 0.185, y + 0.205)
    cut("licon", x, y)
    box("li", x - 0.085, y - 0.185, x + 0.085, y + 0.185)
    cut("mcon", x, y)
    box("met1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)


def strip(x, y1, y2):
    """Licon, li, mcon and met1 column on one source/drain strip."""
    box("li", x - 0.085, y1 + 0.04, x + 0.085, y2 - 0.04)
    cuts("licon", x - 0.085, y1 + 0.12, x + 0.085, y2 - 0.12)
    cuts("mcon", x - 0.085, y1 + 0.04, x + 0.085, y2 - 0.04)
    box("met1", x - 0.15, y1, x + 0.15, y2)


def tap_rail(kind, x1, x2, y):
    """Substrate or well tie with its met1 rail."""
    box("tap", x1, y, x2, y + TAP_H)
    box("psdm" if kind == "p" else "nsdm", x1 - 0.13, y - 0.13, x2 + 0.13, y + TAP_H + 0.13)
    box("li", x1, y + 0.04, x2, y + TAP_H - 0.04)
    cuts("licon", x1 + 0.12, y + 0.12, x2 - 0.12, y + TAP_H - 0.12)
    cuts("mcon", x1 + 0.04, y + 0.08, x2 - 0.04, y + TAP_H - 0.08)
    box("met1", x1, y + 0.05, x2, y + TAP_H - 0.05)


# devices

class Island:
    """Fingers on one shared diffusion; gate heads sit at the island's ends.

    A first gate net takes the left head and a second one the right head, so an
    island holds at most two gate nets, each on adjacent fingers.
    """

    def __init__(self, kind, strips, fingers, w, length=0.15, lvt=False, side="right"):
        self.kind, self.strips, self.fingers = kind, list(strips), list(fingers)
        self.w, self.length, self.lvt, self.side = w, length, lvt, side

    def mirrored(self):
        side = "left" if self.side == "right" else "right"
        return Island(self.kind, self.strips[::-1], self.fingers[::-1], self.w, self.length, self.lvt, side)

    def heads(self):
        nets = list(dict.fromkeys(self.fingers))
        if len(nets) == 2:
            return {"left": nets[0], "right": nets[1]}
        return {self.side: nets[0]}

    def place(self, x):
        """Put the first column at x and return the last column."""
        heads = self.heads()
        pitch = STRIP + self.length
        first = x + (HEAD_STEP if "left" in heads else 0)
        self.xs = [first + i * pitch for i in range(len(self.strips))]
        self.head_x = {"left": self.xs[0] - HEAD_STEP, "right": self.xs[-1] + HEAD_STEP}
        self.head_x = {side: self.head_x[side] for side in heads}
        return max([self.xs[-1]] + list(self.head_x.values()))

    def pins(self):
        rail = "vss" if self.kind == "n" else "vdd"
        for x, net in zip(self.xs, self.strips):
            if net != rail and not net.startswith("i_"):
                yield net, x
        for side, net in self.heads().items():
            yield net, self.head_x[side]


def switch(kind, source, drain, gate, size, length=0.15, lvt=False):
    w, count = size
    strips = [source if i % 2 == 0 else drain for i in range(count + 1)]
    return Island(kind, strips, [gate] * count, w, length, lvt)


def inverter(out, inp, wn, wp, length=0.15):
    return Island("n", [out, "vss"], [inp], wn, length), Island("p", [out, "vdd"], [inp], wp, length)


def bit_group(side, bit):
    """Input TG, reference switches and gate drives of one group, p side order."""
    vin, bot = f"vin{side}", plate(side, bit)
    n_row = [switch("n", vin, bot, "tgn", TG_N[bit], lvt=True)]
    p_row = [switch("p", vin, bot, "tgp", TG_P[bit], 0.35, lvt=True)]
    if bit == "d":
        if side == "p":
            n_row.append(switch("n", bot, "vrefn", "en_hi", REF_N[bit]))
        else:
            p_row.append(switch("p", bot, "vrefp", "en_lo", REF_P[bit]))
        return n_row, p_row

    if side == "p":
        data, high, low = f"dac{bit}", f"gpp{bit}", f"gnp{bit}"
    else:
        data, high, low = f"dacb{bit}", f"gpn{bit}", f"gnn{bit}"
    p_row.append(switch("p", bot, "vrefp", high, REF_P[bit]))
    n_row.append(switch("n", bot, "vrefn", low, REF_N[bit]))

    # pfet gate: NAND of data and en_hi; nfet gate: NOR of data and en_lo
    n_row.append(Island("n", [high, f"i_{high}_m", "vss"], [data, "en_hi"], 1.0))
    n_row.append(Island("n", ["vss", low, "vss"], [data, "en_lo"], 0.5))
    p_row.append(Island("p", ["vdd", high, "vdd"], [data, "en_hi"], 1.0))
    p_row.append(Island("p", [low, f"i_{low}_m", "vdd"], [data, "en_lo"], 2.0))
    if side == "n":
        nfet, pfet = inverter(f"dacb{bit}", f"dac{bit}", 0.42, 0.84)
        n_row.append(nfet)
        p_row.append(pfet)
    return n_row, p_row


def drivers():
    """Track delay chain, TG drives, enable NOR and its buffers."""
    stages = [
        ("trk_b", "track", 0.42, 0.84, 0.15),
        ("dl1", "trk_b", 0.42, 0.84, 1.5),
        ("dl2", "dl1", 0.42, 0.84, 1.5),
        ("dl3", "dl2", 0.42, 0.84, 1.5),
    ]
    n_row, p_row = [], []
    for out, inp, wn, wp, length in stages:
        nfet, pfet = inverter(out, inp, wn, wp, length)
        n_row.append(nfet)
        p_row.append(pfet)

    # NOR of dl3 and dl1, then dl5
    n_row.append(Island("n", ["vss", "dl4", "vss"], ["dl3", "dl1"], 1.0))
    p_row.append(Island("p", ["dl4", "i_dl4_m", "vdd"], ["dl3", "dl1"], 4.0))
    nfet, pfet = inverter("dl5", "dl4", 1.0, 2.0)
    n_row.append(nfet)
    p_row.append(pfet)

    # TG drives in fingers of 3 and 4 um
    n_row.append(Island("n", ["tgn", "vss"], ["dl4"], 3.0))
    p_row.append(Island("p", ["tgn", "vdd", "tgn"], ["dl4", "dl4"], 3.0))
    n_row.append(Island("n", ["tgp", "vss", "tgp"], ["dl5", "dl5"], 3.0))
    p_row.append(Island("p", ["tgp", "vdd", "tgp", "vdd"], ["dl5", "dl5", "dl5"], 4.0))

    for out, inp, wn, wp in (("tgp_s1", "tgp", 0.42, 3.0), ("tgp_s2", "tgp_s1", 0.42, 0.84),
                             ("tgp_b", "tgp_s2", 0.42, 0.84)):
        nfet, pfet = inverter(out, inp, wn, wp)
        n_row.append(nfet)
        p_row.append(pfet)

    # enable NOR of track and tgp_b, then en_lo and en_hi
    n_row.append(Island("n", ["vss", "en", "vss"], ["track", "tgp_b"], 0.5))
    p_row.append(Island("p", ["en", "i_en_m", "vdd"], ["track", "tgp_b"], 2.0))
    for out, inp in (("en_lo", "en"), ("en_hi", "en_lo")):
        nfet, pfet = inverter(out, inp, 1.0, 2.0)
        n_row.append(nfet)
        p_row.append(pfet)
    return n_row, p_row


def place_row(row, x):
    """Islands left to right from x; returns the last column."""
    cursor, last_lvt = x, None
    for island in row:
        if last_lvt is not None:
            cursor += LVT_GAP if (island.lvt or last_lvt) else GAP
        cursor = island.place(cursor)
        last_lvt = island.lvt
    return cursor


def floorplan():
    """Groups b7 to the dummy on the p side, the drivers, then the n side mirrored.

    Each n side group is placed as if on the p side and then reflected, and a
    group's slot takes the wider of its two sides, so the bit lines of the two
    sides sit at mirrored places.
    """
    p_groups = [bit_group("p", bit) for bit in BITS]
    n_groups = [bit_group("n", bit) for bit in BITS]
    driver_rows = drivers()

    x = 1.0
    slots = []
    for p_rows, n_rows in zip(p_groups, n_groups):
        slots.append(x)
        x = max(place_row(row, x) for row in p_rows + n_rows) + GROUP_GAP
    driver_width = max(place_row(row, 0) for row in driver_rows)
    width = RISER_PITCH * -(-(2 * x + driver_width) // RISER_PITCH)

    islands = []
    for row in driver_rows:
        place_row(row, (width - driver_width) / 2)
        islands += row
    for slot, p_rows, n_rows in zip(slots, p_groups, n_groups):
        for row in p_rows:
            place_row(row, slot)
            islands += row
        for row in n_rows:
            place_row(row, slot)
            for island in row:
                right = max([island.xs[-1]] + list(island.head_x.values()))
                twin = island.mirrored()
                twin.place(width - right)
                islands.append(twin)
    return islands, width


# routing

def clusters(xs):
    xs = sorted(xs)
    parts = [[xs[0]]]
    for x in xs[1:]:
        if x - parts[-1][-1] > CLUSTER_GAP:
            parts.append([])
        parts[-1].append(x)
    return parts


def route(islands, width):
    """Runs of met2 in the two halves of the channel, joined by met3 risers.

    A net that reaches both rows keeps its long run in one half and gets a short
    run and a riser for each cluster of pins in the other half, so the global
    nets fill one half only.
    """
    pins = {}
    for island in islands:
        for net, x in island.pins():
            pins.setdefault(net, {"n": [], "p": []})[island.kind].append(x)

    runs = []
    risers = []
    taken, keys = set(), {}
    grid = round(width / RISER_PITCH)

    def riser_x(net, xs):
        twin = TWINS.get(net)
        want = round(sorted(xs)[len(xs) // 2] / RISER_PITCH)
        if twin and twin in keys and grid - keys[twin] not in taken:
            want = grid - keys[twin]
        step = 0
        while True:
            for key in (want + step, want - step):
                if key not in taken and 1 < key < grid - 1:
                    taken.add(key)
                    keys[net] = key
                    return round(key * RISER_PITCH, 3)
            step += 1

    # The p side picks first, and each n side twin then takes the mirrored place.
    order = ["botp", "botn", "vinp", "vinn"]

    def rank(net):
        for i, start in enumerate(order):
            if net.startswith(start):
                return i
        return 4 if net in PORTS else 5

    for net in sorted(pins, key=lambda n: (rank(n), n)):
        halves = pins[net]
        present = [h for h in ("n", "p") if halves[h]]
        if len(present) == 1:
            run = {"half": present[0], "net": net, "xs": list(halves[present[0]]), "main": True}
            runs.append(run)
            if net in PORTS:
                x = riser_x(net, run["xs"])
                run["xs"].append(x)
                risers.append({"net": net, "x": x, "runs": [run], "port": True})
            continue
        spans = {h: max(halves[h]) - min(halves[h]) for h in present}
        main = "n" if spans["n"] > spans["p"] - 1 else "p"
        minor = "p" if main == "n" else "n"
        main_run = {"half": main, "net": net, "xs": list(halves[main]), "main": True}
        runs.append(main_run)
        parts = [halves[minor]] if net.startswith("bot") else clusters(halves[minor])
        if net in TWINS:
            parts.reverse()
        for i, part in enumerate(parts):
            run = {"half": minor, "net": net, "xs": list(part)}
            runs.append(run)
            x = riser_x(net if i == 0 else None, part)
            run["xs"].append(x)
            main_run["xs"].append(x)
            risers.append({"net": net, "x": x, "runs": [main_run, run], "port": net in PORTS and i == 0})

    # The long runs take fixed rows, one net a row and vinp beside vinn, so that
    # the two sides see the same neighbours. The rest fill in first fit, and the
    # bottom plates take the p half's top row.
    counts = {}
    for half in ("n", "p"):
        rows = []
        for nets in FIXED_ROWS[half]:
            rows.append([])
            for run in runs:
                if run["half"] == half and run["net"] in nets and run.get("main"):
                    run["row"] = len(rows) - 1
                    rows[-1].append((min(run["xs"]) - 0.3, max(run["xs"]) + 0.3))
        rest = [r for r in runs if r["half"] == half and "row" not in r]
        for run in sorted(rest, key=lambda r: min(r["xs"])):
            left, right = min(run["xs"]) - 0.3, max(run["xs"]) + 0.3
            if half == "p" and run["net"].startswith("bot"):
                run["row"] = -1
                continue
            for row, spans in enumerate(rows):
                if all(right + 0.3 <= a or b + 0.3 <= left for a, b in spans):
                    break
            else:
                rows.append([])
                row = len(rows) - 1
            rows[row].append((left, right))
            run["row"] = row
        counts[half] = len(rows)
    return runs, risers, counts


# drawing

def draw_island(island, diff_y1, diff_y2, head_y, rail_y, level):
    """Diffusion, strips with their columns, gate fingers, bars and heads."""
    nfet = island.kind == "n"
    rail = "vss" if nfet else "vdd"
    xs = island.xs
    box("diff", xs[0] - STRIP / 2, diff_y1, xs[-1] + STRIP / 2, diff_y2)
    if island.lvt:
        box("lvtn", xs[0] - STRIP / 2 - 0.18, diff_y1 - 0.18, xs[-1] + STRIP / 2 + 0.18, diff_y2 + 0.18)
    channel_edge = diff_y2 if nfet else diff_y1
    for x, net in zip(xs, island.strips):
        strip(x, diff_y1, diff_y2)
        if net.startswith("i_"):
            continue
        if net == rail:
            box("met1", x - 0.15, rail_y, x + 0.15, diff_y1 if nfet else diff_y2)
        else:
            box("met1", x - 0.15, channel_edge, x + 0.15, level(net, x))
            via1(x, level(net, x))

    # fingers run out to the head row, one bar a gate net
    far = head_y + 0.185 if nfet else head_y - 0.185
    near = diff_y1 - ENDCAP if nfet else diff_y2 + ENDCAP
    spans = {}
    for left, right, net in zip(xs, xs[1:], island.fingers):
        gx1, gx2 = left + STRIP / 2, right - STRIP / 2
        box("poly", gx1, near, gx2, far)
        spans.setdefault(net, []).append((gx1, gx2))
    for side, net in island.heads().items():
        hx = island.head_x[side]
        x1 = min(hx - 0.165, min(a for a, b in spans[net]))
        x2 = max(hx + 0.165, max(b for a, b in spans[net]))
        box("poly", x1, head_y - 0.185, x2, head_y + 0.185)
        head(hx, head_y)
        box("met1", hx - 0.15, head_y, hx + 0.15, level(net, hx))
        via1(hx, level(net, hx))


def draw():
    islands, width = floorplan()
    runs, risers, counts = route(islands, width)

    # rows, bottom to top
    y_vss = 0.2
    n_top = y_vss + TAP_H + 0.6 + N_ROW
    n_head = n_top + HEAD_REACH
    n_track0 = n_top + 1.3
    p_track0 = n_track0 + counts["n"] * TRACK_PITCH + 0.3
    bottom_plate_y = p_track0 + counts["p"] * TRACK_PITCH
    p_bottom = bottom_plate_y + 1.3
    p_head = p_bottom - HEAD_REACH
    y_vdd = p_bottom + P_ROW + 0.6
    edge = y_vdd + TAP_H + 0.3

    levels = {}
    for run in runs:
        if run["row"] < 0:
            run["y"] = bottom_plate_y
        else:
            run["y"] = (n_track0 if run["half"] == "n" else p_track0) + run["row"] * TRACK_PITCH
        for x in run["xs"]:
            levels[run["half"], run["net"], round(x, 3)] = run["y"]

    for island in islands:
        def level(net, x, half=island.kind):
            return levels[half, net, round(x, 3)]
        if island.kind == "n":
            draw_island(island, n_top - island.w, n_top, n_head, y_vss + 0.25, level)
        else:
            draw_island(island, p_bottom, p_bottom + island.w, p_head, y_vdd + 0.25, level)

    # met2 runs
    for run in runs:
        y = run["y"]
        box("met2", min(run["xs"]) - 0.185, y - 0.185, max(run["xs"]) + 0.185, y + 0.185)

    # met3 risers: ports down to the bottom edge, others across the channel
    for riser in risers:
        x = riser["x"]
        ys = [run["y"] for run in riser["runs"]]
        for y in ys:
            via2(x, y)
        low = 0 if riser["port"] else min(ys)
        box("met3", x - 0.25, low, x + 0.25, max(ys) + 0.25)
        if riser["port"]:
            label("met3", riser["net"], x, 0.3)

    # bottom plates leave the top edge on met2
    for riser in risers:
        if riser["net"].startswith("bot"):
            x = riser["x"]
            box("met2", x - 0.15, bottom_plate_y, x + 0.15, edge)
            label("met2", riser["net"], x, edge - 0.2)

    # implants and the well, a box each row
    box("nsdm", 0.5, n_top - N_ROW - 0.13, width - 0.5, n_top + 0.13)
    box("psdm", 0.5, p_bottom - 0.13, width - 0.5, p_bottom + P_ROW + 0.13)
    box("nwell", 0, p_bottom - 0.5, width, edge)

    tap_rail("p", 0.3, width - 0.3, y_vss)
    tap_rail("n", 0.3, width - 0.3, y_vdd)
    label("met1", "vss", 0.6, y_vss + 0.25)
    label("met1", "vdd", 0.6, y_vdd + 0.25)


draw()
out = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "kowsar_cdac_switches.gds")
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
layout.write(out)
