from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "rpm": (86, 20), "poly_resistor": (66, 13),
    "li_label": (67, 5), "met1_label": (68, 5), "met2_label": (69, 5), "met3_label": (70, 5),
}

# contacted diffusion between gates: licon to gate 0.055 on each side
BETWEEN = 0.28
# diffusion end: enclosure 0.06, licon 0.17, licon to gate 0.055
END = 0.285
CONTACT = 0.17
CONTACT_PITCH = 0.34


def um(value):
    return int(round(value * 1000))


class Cell:
    # labels of part cells are left out of the whole amplifier, whose ports are labelled in its top cell
    quiet = False

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.name = name
        self.pins = {}
        self.width = 0.0

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        if Cell.quiet:
            return
        index = self.layout.layer(*LAYERS[layer + "_label"])
        self.cell.shapes(index).insert(db.Text(text, db.Trans(um(x), um(y))))

    def place(self, child, x, y, mirror=False, rotation=0):
        trans = db.Trans(rotation, mirror, um(x), um(y))
        self.cell.insert(db.CellInstArray(child.cell.cell_index(), trans))

    # li strip over a column of diffusion contacts, 0.08 past its ends
    def contact_column(self, x, y0, y1, count):
        span = count * CONTACT + (count - 1) * (CONTACT_PITCH - CONTACT)
        bottom = (y0 + y1 - span) / 2
        for index in range(count):
            y = bottom + index * CONTACT_PITCH + CONTACT / 2
            self.square("licon", x, y, CONTACT)
        self.box("li", x - 0.085, bottom - 0.08, x + 0.085, bottom + span + 0.08)

    # licon and mcon on li, met1 0.03 past the sides and 0.06 past the ends
    def mcon(self, x, y, vertical=True):
        self.square("mcon", x, y, CONTACT)
        if vertical:
            self.box("met1", x - 0.115, y - 0.145, x + 0.115, y + 0.145)
        else:
            self.box("met1", x - 0.145, y - 0.115, x + 0.145, y + 0.115)

    # poly pad with its licon, npc and li, the li 0.08 past the licon in x
    def poly_contact(self, x, y, npc=True):
        self.square("licon", x, y, CONTACT)
        self.box("poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
        self.box("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
        if npc:
            self.square("npc", x, y, 0.37)

    def via(self, x, y):
        self.square("via", x, y, 0.15)
        self.box("met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
        self.box("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    def via2(self, x, y):
        self.square("via2", x, y, 0.2)
        self.box("met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
        self.box("met3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    # wires of a layer's usual width, between two points on one axis
    def wire(self, layer, x0, y0, x1, y1, width=None):
        half = (width or {"met1": 0.26, "met2": 0.26, "met3": 0.33, "li": 0.17}[layer]) / 2
        self.box(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def contacts_for(width):
    return max(1, int((width - 0.12 - CONTACT) / CONTACT_PITCH + 1e-9) + 1)


class Row:
    """One diffusion strip with gates between contacted columns."""

    def __init__(self, cell, x, y, width, kind, lengths):
        self.cell, self.y0, self.y1 = cell, y, y + width
        self.columns, self.gates = [], []
        position = x + END - 0.085 - 0.055
        self.columns.append(position)
        edge = x + END
        for index, length in enumerate(lengths):
            self.gates.append((edge, edge + length))
            edge += length
            if index < len(lengths) - 1:
                self.columns.append(edge + 0.14)
                edge += BETWEEN
        self.columns.append(edge + 0.14)
        self.x0, self.x1 = x, edge + END
        cell.box("diff", self.x0, self.y0, self.x1, self.y1)
        count = contacts_for(width)
        for column in self.columns:
            cell.contact_column(column, self.y0, self.y1, count)
        self.contact_count = count

    def gate(self, index, y0, y1):
        left, right = self.gates[index]
        self.cell.box("poly", left, y0, right, y1)

    def li_bottom(self):
        span = self.contact_count * CONTACT + (self.contact_count - 1) * (CONTACT_PITCH - CONTACT)
        return (self.y0 + self.y1 - span) / 2 - 0.08

    def li_top(self):
        span = self.contact_count * CONTACT + (self.contact_count - 1) * (CONTACT_PITCH - CONTACT)
        return (self.y0 + self.y1 + span) / 2 + 0.08


def strip(cell, x, y0, y1):
    cell.box("li", x - 0.085, y0, x + 0.085, y1)


# row frame, bottom up
VSS_RAIL = (0.00, 0.48)
# taps and their li reach the cell edge, so that rows sharing a rail share them
PTAP = (0.00, 0.41)
VDD_RAIL = (5.00, 5.48)
NTAP = (5.07, 5.48)
# 0.18 under the pfets, which start at 3.05, and 0.18 over the row
WELL = (2.87, NTAP[1] + 0.18)


def mid(pair):
    return (pair[0] + pair[1]) / 2


def rails(cell, left, right):
    cell.box("met1", left, VSS_RAIL[0], right, VSS_RAIL[1])
    cell.box("met1", left, VDD_RAIL[0], right, VDD_RAIL[1])
    # taps stop short of the cell edge, so that the well encloses them in a lone cell
    cell.box("tap", left + 0.2, PTAP[0], right - 0.2, PTAP[1])
    cell.box("psdm", left, PTAP[0] - 0.125, right, PTAP[1] + 0.125)
    cell.box("li", left, PTAP[0], right, PTAP[1])
    cell.box("tap", left + 0.2, NTAP[0], right - 0.2, NTAP[1])
    cell.box("nsdm", left, NTAP[0] - 0.125, right, NTAP[1] + 0.125)
    cell.box("li", left, NTAP[0], right, NTAP[1])
    cell.box("nwell", left, WELL[0], right, WELL[1])
    x = left + 0.45
    while x < right - 0.40:
        cell.square("licon", x, mid(PTAP), CONTACT)
        cell.square("mcon", x, mid(PTAP), CONTACT)
        cell.square("licon", x, mid(NTAP), CONTACT)
        cell.square("mcon", x, mid(NTAP), CONTACT)
        x += 0.43


def close_part(cell, width):
    """A part cell's rails and taps across its width, its supplies labelled, its width set."""
    rails(cell, 0.0, width)
    cell.label("met1", "vss", width / 2, mid(VSS_RAIL))
    cell.label("met1", "vdd", width / 2, mid(VDD_RAIL))
    cell.width = width
    return cell


def write_parts(parts, arguments):
    """Each part alone in build/layout/CELL.gds (or the folder given), for checking it on its own."""
    folder = Path(arguments[0]) if arguments else Path("build/layout")
    folder.mkdir(parents=True, exist_ok=True)
    for part in parts:
        layout = db.Layout()
        layout.dbu = 0.001
        cell = part(layout)
        layout.write(str(folder / f"{cell.name}.gds"))
        pins = ", ".join(f"{name} ({x:.3f}, {y:.3f})" for name, (x, y) in cell.pins.items())
        print(f"{cell.name} width {cell.width:.3f} {pins}")

