import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import draw

# rows, the gate bars between them
N_TOP = 2.45
P_BOTTOM = 3.05
# licon 0.19 from the ndiff below and 0.115 from the pfets' psdm above
GATE_BAR = (2.56, 2.89)
STRAP = draw.mid(GATE_BAR)
GAP = 0.27
LENGTH = 0.15
# a chain cell's output strap reaches 0.445 over its edge at y 2.26 to 2.55, so
# straps and pads keep 0.585 from either edge, in case of a flip
EDGE = 0.585
# the first contact column's pad edge on EDGE
LEFT = EDGE + 0.015


def snap(value):
    return round(value / 0.005) * 0.005


def gate_contact(cell, x):
    # li across the licon, so it clears the source contacts above and below
    cell.square("licon", x, STRAP, draw.CONTACT)
    cell.box("poly", x - 0.135, GATE_BAR[0], x + 0.135, GATE_BAR[1])
    cell.box("li", x - 0.165, STRAP - 0.085, x + 0.165, STRAP + 0.085)
    cell.square("npc", x, STRAP, 0.37)
    cell.square("mcon", x, STRAP, draw.CONTACT)


def line(cell, x0, x1):
    cell.box("met1", x0, STRAP - 0.145, x1, STRAP + 0.145)


def pad(cell, port, x):
    cell.square("met1", x, STRAP, 0.32)
    cell.label("met1", port, x, STRAP)
    cell.pins[port] = (x, STRAP)


class Stage:
    """An inverter stage, both rows on shared gates and its input contacted at the left."""

    def __init__(self, cell, x, fingers, n_width, p_width):
        lengths = [LENGTH] * fingers
        self.n_row = draw.Row(cell, x, N_TOP - n_width, n_width, "n", lengths)
        self.p_row = draw.Row(cell, x, P_BOTTOM, p_width, "p", lengths)
        for left, right in self.n_row.gates:
            cell.box("poly", left, self.n_row.y0 - 0.13, right, self.p_row.y1 + 0.13)
        self.input = self.n_row.columns[0]
        cell.box("poly", self.input - 0.135, GATE_BAR[0], self.n_row.gates[-1][1], GATE_BAR[1])
        gate_contact(cell, self.input)
        columns = self.n_row.columns
        for index in range(0, len(columns), 2):
            draw.strip(cell, columns[index], draw.PTAP[0], self.n_row.li_bottom() + 0.1)
            draw.strip(cell, columns[index], self.p_row.li_top() - 0.1, draw.NTAP[1])
        self.drains = columns[1::2]
        for column in self.drains:
            draw.strip(cell, column, self.n_row.li_bottom(), self.p_row.li_top())
            cell.square("mcon", column, STRAP, draw.CONTACT)
        self.x1 = self.n_row.x1
        self.n_y0 = self.n_row.y0
        self.p_y1 = self.p_row.y1


def draw_buffer(layout, name, stages):
    cell = draw.Cell(layout, name)
    x = LEFT
    drawn = []
    for fingers, n_width, p_width in stages:
        stage = Stage(cell, x, fingers, n_width, p_width)
        drawn.append(stage)
        x = stage.x1 + GAP
    # each output strap to the next input
    for stage, following in zip(drawn, drawn[1:]):
        line(cell, stage.drains[0] - 0.115, following.input + 0.115)
    last = drawn[-1]
    out = last.drains[-1]
    width = snap(out + 0.16 + EDGE)
    line(cell, last.drains[0] - 0.115, out)
    pad(cell, "in", drawn[0].input)
    pad(cell, "out", out)
    cell.box("nsdm", 0.0, min(stage.n_y0 for stage in drawn) - 0.125, width, N_TOP + 0.125)
    cell.box("psdm", 0.0, P_BOTTOM - 0.125, width, max(stage.p_y1 for stage in drawn) + 0.125)
    return draw.close_part(cell, width)


def draw_ta_switch(layout):
    # fingers, nfet and pfet finger widths, the taper of the schematic
    return draw_buffer(layout, "ta_switch", [
        (1, 0.42, 0.84),
        (3, 0.60, 1.20),
        (8, 0.75, 1.50),
        (25, 0.84, 1.68),
    ])


def draw_ta_switch_b(layout):
    return draw_buffer(layout, "ta_switch_b", [
        (1, 0.42, 0.84),
        (2, 0.60, 1.20),
        (5, 0.70, 1.40),
        # 11.05 and 22.1 um, 0.45% over, as fingers stay on the 10 nm grid
        (13, 0.85, 1.70),
    ])


PARTS = [draw_ta_switch, draw_ta_switch_b]


if __name__ == "__main__":
    draw.write_parts(PARTS, sys.argv[1:])
