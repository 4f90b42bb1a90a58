import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import draw

# the well encloses pfet diffusion by 0.18, and cells abut
EDGE = 0.18
# diffusion spacing
BREAK = 0.27
# column centre to diffusion end, and to a gate edge
SIDE = 0.145
NEAR = 0.14
# beside a strapped column, room for a gate pad between
WIDE = 0.265
# pad shifted off its gate, clear of a strap on the right
SHIFT = 0.125
N_TOP = 1.60
P_TOP = 4.74
# gate pads and wires between the rows, bottom up, adjacent gates on different tiers
TIER = (1.90, 2.44, 2.98)


class Strip:
    def __init__(self, cell, x, kind, width, spaces):
        self.y0, self.y1 = (N_TOP - width, N_TOP) if kind == "n" else (P_TOP - width, P_TOP)
        self.columns, self.gates = [x + SIDE], []
        for left, right in spaces:
            edge = self.columns[-1] + left
            self.gates.append(edge + 0.075)
            self.columns.append(edge + 0.15 + right)
        self.x0, self.x1 = x, self.columns[-1] + SIDE
        cell.box("diff", self.x0, self.y0, self.x1, self.y1)
        count = draw.contacts_for(width)
        # contacts centred on the 5 nm grid
        shift = round((self.y0 + self.y1) / 2 / 0.005) * 0.005 * 2 - self.y0 - self.y1
        for column in self.columns:
            cell.contact_column(column, self.y0 + shift, self.y1, count)
        span = count * draw.CONTACT + (count - 1) * (draw.CONTACT_PITCH - draw.CONTACT)
        self.li_bottom = (self.y0 + shift + self.y1 - span) / 2 - 0.08
        self.li_top = (self.y0 + shift + self.y1 + span) / 2 + 0.08


class Part(draw.Cell):
    def __init__(self, layout, name):
        super().__init__(layout, name)
        self.npc = db.Region()
        self.n_bottom, self.p_bottom = N_TOP, P_TOP

    def pair(self, x, n_width, p_width, spaces):
        n = Strip(self, x, "n", n_width, spaces)
        p = Strip(self, x, "p", p_width, spaces)
        for centre in n.gates:
            self.box("poly", centre - 0.075, n.y0 - 0.13, centre + 0.075, p.y1 + 0.13)
        self.n_bottom = min(self.n_bottom, n.y0)
        self.p_bottom = min(self.p_bottom, p.y0)
        return n, p

    def pad(self, x, y):
        self.poly_contact(x, y, npc=False)
        self.npc.insert(db.Box(draw.um(x - 0.185), draw.um(y - 0.185), draw.um(x + 0.185), draw.um(y + 0.185)))

    def gate_pin(self, name, x, y):
        """A gate pad that is also the port's pin."""
        self.pad(x, y)
        self.pin(name, x, y)

    def pin(self, name, x, y, contact=True):
        if contact:
            self.square("mcon", x, y, draw.CONTACT)
        self.square("met1", x, y, 0.32)
        self.label("met1", name, x, y)
        self.pins[name] = (x, y)

    def wire(self, x0, x1, y):
        for x in (x0, x1):
            self.square("mcon", x, y, draw.CONTACT)
        self.box("met1", x0 - 0.145, y - 0.145, x1 + 0.145, y + 0.145)

    def li_bar(self, x0, x1, y):
        self.box("li", x0 - 0.085, y - 0.085, x1 + 0.085, y + 0.085)

    def strap(self, x, n, p):
        draw.strip(self, x, n.li_bottom, p.li_top)

    def sources(self, n, p, columns):
        for column in columns:
            self.down(n, column)
            self.up(p, column)

    def down(self, n, column):
        draw.strip(self, n.columns[column], draw.PTAP[0], n.li_bottom + 0.1)

    def up(self, p, column):
        draw.strip(self, p.columns[column], p.li_top - 0.1, draw.NTAP[1])

    # joins pfet drains over the row
    def join(self, p, columns):
        y = (p.y0 + p.y1) / 2
        for column in columns:
            self.mcon(p.columns[column], y)
        self.box("met1", p.columns[columns[0]] - 0.115, y - 0.145, p.columns[columns[-1]] + 0.115, y + 0.145)

    def finish(self, right):
        width = round(right + EDGE, 3)
        self.box("nsdm", 0.0, self.n_bottom - 0.125, width, N_TOP + 0.125)
        self.box("psdm", 0.0, self.p_bottom - 0.125, width, P_TOP + 0.125)
        # pad cuts closer than the npc spacing share one box
        npc = self.layout.layer(*draw.LAYERS["npc"])
        for group in self.npc.sized(draw.um(0.135), draw.um(0.135), 4).merged().each():
            self.cell.shapes(npc).insert(group.bbox().enlarged(-draw.um(0.135), -draw.um(0.135)))
        return draw.close_part(self, width)


# one inverter, its output dummy left open
def draw_load(layout, name, n_width, p_width):
    cell = Part(layout, name)
    n, p = cell.pair(EDGE, n_width, p_width, [(NEAR, NEAR)])
    cell.sources(n, p, [0])
    cell.strap(n.columns[1], n, p)
    x = n.gates[0] - SHIFT
    cell.gate_pin("in", x, TIER[0])
    return cell.finish(n.x1)


def draw_ta_select_load(layout):
    return draw_load(layout, "ta_select_load", 0.84, 0.84)


def draw_ta_clear_load(layout):
    return draw_load(layout, "ta_clear_load", 0.56, 1.12)


def draw_ta_input_load(layout):
    return draw_load(layout, "ta_input_load", 0.42, 0.84)


# nand, output strapped at the right, the second gate beside it
def nand(cell, x):
    n, p = cell.pair(x, 0.84, 0.84, [(NEAR, NEAR), (NEAR, WIDE)])
    cell.down(n, 0)
    cell.up(p, 1)
    cell.strap(n.columns[2], n, p)
    cell.join(p, [0, 2])
    return n, p


def draw_ta_clear(layout):
    cell = Part(layout, "ta_clear")
    # done inverters share their source column
    n, p = cell.pair(EDGE, 0.56, 1.12, [(WIDE, NEAR), (NEAR, WIDE)])
    cell.sources(n, p, [1])
    ref_done, div_done = n.columns[0], n.columns[2]
    cell.strap(ref_done, n, p)
    cell.strap(div_done, n, p)
    cell.gate_pin("ref_end_b", n.gates[0], TIER[0])
    cell.gate_pin("div_end_b", n.gates[1], TIER[1])
    # both done, a nand with ref_done next to clear_b
    both_n, both_p = nand(cell, n.x1 + BREAK)
    cell.pad(both_n.gates[0], TIER[0])
    cell.li_bar(div_done, both_n.gates[0], TIER[0])
    cell.pad(both_n.gates[1], TIER[2])
    cell.wire(ref_done, both_n.gates[1], TIER[2])
    clear_b = both_n.columns[2]
    cell.pin("clear_b", clear_b, TIER[1])
    # clear driver
    n, p = cell.pair(both_n.x1 + BREAK, 0.84, 1.68, [(NEAR, NEAR)])
    cell.sources(n, p, [0])
    cell.strap(n.columns[1], n, p)
    x = n.gates[0] - SHIFT
    cell.pad(x, TIER[0])
    cell.li_bar(clear_b, x, TIER[0])
    cell.pin("clear", n.columns[1], TIER[1])
    return cell.finish(n.x1)


def draw_ta_select(layout):
    cell = Part(layout, "ta_select")
    chain_n, chain_p = nand(cell, EDGE)
    cell.gate_pin("mode_b", chain_n.gates[0], TIER[0])
    cell.gate_pin("chain", chain_n.gates[1], TIER[1])
    bypass_n, bypass_p = nand(cell, chain_n.x1 + BREAK)
    cell.gate_pin("mode", bypass_n.gates[0], TIER[0])
    cell.gate_pin("bypass", bypass_n.gates[1], TIER[1])
    # joined, chain_pick next to the output
    join_n, join_p = nand(cell, bypass_n.x1 + BREAK)
    cell.pad(join_n.gates[0], TIER[0])
    cell.li_bar(bypass_n.columns[2], join_n.gates[0], TIER[0])
    cell.pad(join_n.gates[1], TIER[2])
    cell.wire(chain_n.columns[2], join_n.gates[1], TIER[2])
    # buffer
    n, p = cell.pair(join_n.x1 + BREAK, 0.84, 1.68, [(NEAR, NEAR)])
    cell.sources(n, p, [0])
    cell.strap(n.columns[1], n, p)
    x = n.gates[0] - SHIFT
    cell.pad(x, TIER[0])
    cell.li_bar(join_n.columns[2], x, TIER[0])
    buffered = n.columns[1]
    # drive, four fingers a side, gates joined by a poly bar
    n, p = cell.pair(n.x1 + BREAK, 0.625, 1.25, [(NEAR, NEAR)] * 4)
    cell.sources(n, p, [0, 2, 4])
    for column in (1, 3):
        cell.strap(n.columns[column], n, p)
    cell.box("poly", n.gates[0] - 0.075, TIER[0] - 0.085, n.gates[3] + 0.075, TIER[0] + 0.085)
    x = n.gates[0] - SHIFT
    cell.pad(x, TIER[0])
    cell.li_bar(buffered, x, TIER[0])
    # output pad at the right end, over the last source column
    cell.wire(n.columns[1], n.columns[3], TIER[2])
    cell.box("met1", n.columns[3], TIER[2] - 0.145, n.columns[4], TIER[2] + 0.145)
    cell.pin("out", n.columns[4], TIER[2], contact=False)
    return cell.finish(n.x1)


PARTS = [draw_ta_clear, draw_ta_select, draw_ta_select_load, draw_ta_clear_load, draw_ta_input_load]


if __name__ == "__main__":
    draw.write_parts(PARTS, sys.argv[1:])
