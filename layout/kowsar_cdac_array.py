# Layout of kowsar_cdac_array in SKY130, drawn as rectangles with klayout.db
import os
import sys

import klayout.db as db

# Unit map of the p side, top row first. Each character names the group of a
# 2 um x 2 um cap_mim_m3_1 unit: 7 to 0 for bits 7 to 0, d for the dummy
# unit. The map is point-symmetric about the centre except for the bit-0 and
# dummy units, which sit on the two centre squares of one diagonal. The n side
# is its mirror image.
UNIT_MAP = [
    "7767765435677677",
    "7767765435677677",
    "7767765435677677",
    "7767765435677677",
    "7767765425677677",
    "7767765425677677",
    "7767765415677677",
    "77677654d5677677",
    "7767765045677677",
    "7767765145677677",
    "7767765245677677",
    "7767765245677677",
    "7767765345677677",
    "7767765345677677",
    "7767765345677677",
    "7767765345677677",
]
GROUPS = ["7", "6", "5", "4", "3", "2", "1", "0", "d"]


def port_name(side, group):
    return f"bot{side}_" + ("d" if group == "d" else f"b{group}")


def unit_count(group):
    return 1 if group == "d" else 1 << int(group)


def print_map():
    for row in UNIT_MAP:
        print(" ".join(row))
    for group in GROUPS:
        print(f"{port_name('p', group)}: {sum(row.count(group) for row in UNIT_MAP)} units")


LAYERS = {
    "tap": (65, 44), "psdm": (94, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "capm": (89, 44),
}
TEXT = {"met1": (68, 5), "met4": (71, 5), "met5": (72, 5)}

# dimensions in um
UNIT = 2.0
PITCH = 4.0            # capm.11 keeps other plates 1.34 um from a unit
RIM = 0.14             # met3 around capm
TAB = 0.42             # met3 below each unit for its via2, 0.14 um off the capm
ROWS = COLUMNS = 16
SLOT = 0.46            # bit-line pitch under a column
LINE = 0.28
BUS_PITCH = 0.7
SIDE_GAP = 4.0
STRAP = 0.8            # top-plate strap, narrow to keep off the bottom-plate rims

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("kowsar_cdac_array")
index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def nm(value):
    return int(round(value * 200)) * 5


def box(layer, x1, y1, x2, y2):
    x1, x2 = sorted((nm(x1), nm(x2)))
    y1, y2 = sorted((nm(y1), nm(y2)))
    top.shapes(index[layer]).insert(db.Box(x1, y1, x2, y2))


def label(layer, text, x, y):
    top.shapes(layout.layer(*TEXT[layer])).insert(db.Text(text, db.Trans(nm(x), nm(y))))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def top_contacts(x, y):
    """2 x 2 via3 in the middle of a unit's capm."""
    for i in range(2):
        for j in range(2):
            square("via3", x + UNIT / 2 - 0.2 + 0.4 * i, y + UNIT / 2 - 0.2 + 0.4 * j, 0.2)


def ring_via(x, y):
    square("via3", x, y, 0.2)


def via1(x, y):
    square("via", x, y, 0.15)
    box("met1", x - 0.16, y - 0.145, x + 0.16, y + 0.145)
    box("met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def substrate_tie(x, y):
    """P tap under the ring frame, stacked up to met3."""
    box("tap", x - 0.5, y - 0.25, x + 0.5, y + 0.25)
    box("psdm", x - 0.63, y - 0.38, x + 0.63, y + 0.38)
    box("li", x - 0.5, y - 0.21, x + 0.5, y + 0.21)
    for dx in (-0.2, 0.2):
        square("licon", x + dx, y, 0.17)
        square("mcon", x + dx, y, 0.17)
    box("met1", x - 0.5, y - 0.2, x + 0.5, y + 0.2)
    square("via", x, y, 0.15)
    box("met2", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    square("via2", x, y, 0.2)


class Side:
    """One array with its ring, bit lines and group buses.

    x_of maps a column's left capm edge in the p side's frame to the drawn x
    of the unit's left edge; the n side flips it.
    """

    def __init__(self, name, origin, mirror):
        self.name = name
        self.origin = origin
        self.mirror = mirror

    def unit_x(self, column):
        """Left edge of the capm in the given column (-1 and 16 are the ring)."""
        x = (column + 1) * PITCH + RIM
        if self.mirror:
            return self.origin - x - UNIT
        return self.origin + x

    def group_at(self, column, row):
        return UNIT_MAP[ROWS - 1 - row][column]

    def column_groups(self, column):
        """Groups of a column with the slot each bit line takes under it."""
        seen = []
        for row in range(ROWS - 1, -1, -1):
            group = self.group_at(column, row)
            if group not in seen:
                seen.append(group)
        return seen

    def line_x(self, column, slot, count):
        offset = (slot - (count - 1) / 2) * SLOT
        return self.unit_x(column) + UNIT / 2 + offset

    def draw(self):
        left = self.unit_x(-1) if not self.mirror else self.unit_x(COLUMNS)
        right = left + (COLUMNS + 1) * PITCH + UNIT
        bottom_ring = -PITCH
        top_ring = ROWS * PITCH

        # active units, bottom plates with their tab, via2 to the bit line
        lines = {}
        for column in range(COLUMNS):
            groups = self.column_groups(column)
            x0 = self.unit_x(column)
            for row in range(ROWS):
                y0 = row * PITCH
                group = self.group_at(column, row)
                box("capm", x0, y0, x0 + UNIT, y0 + UNIT)
                box("met3", x0 - RIM, y0 - TAB, x0 + UNIT + RIM, y0 + UNIT + RIM)
                top_contacts(x0, y0)
                xl = self.line_x(column, groups.index(group), len(groups))
                square("via2", xl, y0 - 0.25, 0.2)
                key = (column, group)
                lines[key] = max(lines.get(key, -1e9), y0)

            # top plate strip over the column, joined at the top bus
            box("met4", x0 + UNIT / 2 - STRAP / 2, 0, x0 + UNIT / 2 + STRAP / 2, (ROWS - 1) * PITCH + UNIT + 1.5)

        # top-plate bus above the active rows, out over the ring on met5
        bus_y1 = (ROWS - 1) * PITCH + UNIT
        bus_y2 = bus_y1 + 1.5
        active_left = min(self.unit_x(0), self.unit_x(COLUMNS - 1))
        active_right = max(self.unit_x(0), self.unit_x(COLUMNS - 1)) + UNIT
        box("met4", active_left, bus_y1, active_right, bus_y2)
        exit_x = self.unit_x(COLUMNS - 1) + UNIT / 2
        pad_y = top_ring + UNIT + RIM + 2.5
        square("via4", exit_x, (bus_y1 + bus_y2) / 2, 0.8)
        box("met5", exit_x - 0.8, bus_y1 - 0.15, exit_x + 0.8, pad_y + 0.8)
        label("met5", f"top{self.name}", exit_x, pad_y)

        # dummy ring: capm joined on met3 and met4, both on vss
        ring = [(c, r) for c in (-1, COLUMNS) for r in range(-1, ROWS + 1)]
        ring += [(c, r) for r in (-1, ROWS) for c in range(COLUMNS)]
        for column, row in ring:
            x0 = self.unit_x(column)
            y0 = row * PITCH
            box("capm", x0, y0, x0 + UNIT, y0 + UNIT)
            top_contacts(x0, y0)
        for layer, margin in (("met3", RIM), ("met4", 0.0)):
            x1, x2 = left - margin, right + margin
            y1, y2 = bottom_ring - margin, top_ring + UNIT + margin
            box(layer, x1, y1, x2, y1 + UNIT + 2 * margin)
            box(layer, x1, y2 - UNIT - 2 * margin, x2, y2)
            box(layer, x1, y1, x1 + UNIT + 2 * margin, y2)
            box(layer, x2 - UNIT - 2 * margin, y1, x2, y2)
        for column, row in ring:
            x0 = self.unit_x(column)
            y0 = row * PITCH
            # vias between ring units, where the frame has no capm
            if row in (-1, ROWS) and column < COLUMNS:
                ring_via((x0 + self.unit_x(column + 1)) / 2 + UNIT / 2, y0 + UNIT / 2)
        label("met4", "vss", left + UNIT / 2, bottom_ring + UNIT / 2)

        # substrate tie in the frame between the corner unit and the next
        substrate_tie(left + UNIT / 2, bottom_ring + UNIT + (PITCH - UNIT) / 2)

        # group buses under the ring, bit lines down onto them
        bus_top = bottom_ring - RIM - 1.0
        bus_y = {group: bus_top - i * BUS_PITCH for i, group in enumerate(GROUPS)}
        for group in GROUPS:
            box("met1", active_left - 0.3, bus_y[group] - 0.15, active_right + 0.3, bus_y[group] + 0.15)
            label("met1", port_name(self.name, group), active_left - 0.15, bus_y[group])
        for (column, group), top_y in lines.items():
            groups = self.column_groups(column)
            xl = self.line_x(column, groups.index(group), len(groups))
            box("met2", xl - LINE / 2, bus_y[group] - 0.16, xl + LINE / 2, top_y)
            via1(xl, bus_y[group])


def draw():
    p_side = Side("p", 0.0, mirror=False)
    p_side.draw()
    width = (COLUMNS + 2) * PITCH - (PITCH - UNIT) + 2 * RIM
    axis = width + SIDE_GAP / 2
    n_side = Side("n", 2 * axis, mirror=True)
    n_side.draw()

    # the two rings joined across the gap
    box("met4", width - RIM - 0.1, -PITCH, width + SIDE_GAP + RIM + 0.1, -PITCH + UNIT)


if __name__ == "__main__" and sys.argv[1:] == ["--map"]:
    print_map()
elif __name__ == "__main__":
    draw()
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "kowsar_cdac_array.gds")
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    layout.write(out)
