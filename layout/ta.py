import sys
from pathlib import Path

import klayout.db as db

import ta_buffer
import ta_input
import ta_output
from draw import CONTACT, NTAP, PTAP, VDD_RAIL, VSS_RAIL, WELL, Cell, Row, mid, rails, strip

# chain cell heights, bottom up
SLOW_B_BAR = (0.70, 1.03)
SLOW_B_RAIL = (0.69, 1.04)
N_ROW = (1.40, 1.90)
IN_BAR = (2.24, 2.57)
P_ON_JOG = (2.78, 2.93)
P_ROW = (3.05, 4.05)
SLOW_BAR = (4.39, 4.72)
SLOW_RAIL = (4.38, 4.73)
CELL_PITCH = 7.40
CELL_LEFT = -0.70
IN_PAD = -0.40
# the always-on stack's rail devices, longer to set the gain
ALWAYS_ON = 0.21


# gates of the chain cell's rows, left to right
ENABLES = [0, 3, 4, 7, 8]
INPUTS = [1, 2, 5, 6, 9, 10]
# columns: stack nodes, sources on the rails, outputs
INNER = [1, 3, 5, 7, 9]
SOURCES = [0, 4, 8, 12]
OUTPUTS = [2, 6, 10]


def switched_stacks(cell, last=0.15):
    """The chain cell's rows with the five switched stacks' enables, bars, rails, sources and stack nodes."""
    lengths = [0.15] * 11 + [last]
    n_row = Row(cell, 0.0, N_ROW[0], N_ROW[1] - N_ROW[0], "n", lengths)
    p_row = Row(cell, 0.0, P_ROW[0], P_ROW[1] - P_ROW[0], "p", lengths)
    right = CELL_LEFT + CELL_PITCH
    cell.box("nsdm", CELL_LEFT, N_ROW[0] - 0.125, right, N_ROW[1] + 0.125)
    cell.box("psdm", CELL_LEFT, P_ROW[0] - 0.125, right, P_ROW[1] + 0.125)
    rails(cell, CELL_LEFT, right)
    # switched gates to their bars
    for gate in ENABLES:
        n_row.gate(gate, SLOW_B_BAR[0], N_ROW[1] + 0.13)
        p_row.gate(gate, P_ROW[0] - 0.13, SLOW_BAR[1])
    bar_left = n_row.gates[0][0]
    bar_right = n_row.columns[INNER[-1]] + 0.135
    cell.box("poly", bar_left, SLOW_B_BAR[0], bar_right, SLOW_B_BAR[1])
    cell.box("poly", bar_left, SLOW_BAR[0], bar_right, SLOW_BAR[1])
    for column in INNER:
        x = n_row.columns[column]
        cell.square("licon", x, mid(SLOW_B_BAR), CONTACT)
        cell.box("li", x - 0.085, SLOW_B_BAR[0], x + 0.085, SLOW_B_BAR[1])
        cell.square("mcon", x, mid(SLOW_B_BAR), CONTACT)
        cell.square("licon", x, mid(SLOW_BAR), CONTACT)
        cell.box("li", x - 0.085, SLOW_BAR[0], x + 0.085, SLOW_BAR[1])
        cell.square("mcon", x, mid(SLOW_BAR), CONTACT)
    npc_left = n_row.columns[INNER[0]] - 0.185
    npc_right = n_row.columns[INNER[-1]] + 0.185
    cell.box("npc", npc_left, mid(SLOW_B_BAR) - 0.185, npc_right, mid(SLOW_B_BAR) + 0.185)
    cell.box("npc", npc_left, mid(SLOW_BAR) - 0.185, npc_right, mid(SLOW_BAR) + 0.185)
    # switched rails stop short of the edges, so a chain can split them
    cell.box("met1", CELL_LEFT + 0.07, SLOW_B_RAIL[0], right - 0.07, SLOW_B_RAIL[1])
    cell.box("met1", CELL_LEFT + 0.07, SLOW_RAIL[0], right - 0.07, SLOW_RAIL[1])
    # sources to the taps
    for column in SOURCES:
        strip(cell, n_row.columns[column], PTAP[0], n_row.li_bottom() + 0.1)
        strip(cell, p_row.columns[column], p_row.li_top() - 0.1, NTAP[1])
    # stack nodes joined over each row
    for row in (n_row, p_row):
        y = mid((row.y0, row.y1))
        for column in INNER:
            cell.mcon(row.columns[column], y)
        cell.box("met1", row.columns[INNER[0]] - 0.115, y - 0.145, row.columns[INNER[-1]] + 0.115, y + 0.145)
    cell.label("met1", "vss", 0.0, mid(VSS_RAIL))
    cell.label("met1", "vdd", 0.0, mid(VDD_RAIL))
    cell.width = CELL_PITCH
    return n_row, p_row


def draw_chain_cell(layout):
    """ta_cell: an always-on unit stack and five switched stacks, in a row of twelve gates."""
    cell = Cell(layout, "ta_cell")
    n_row, p_row = switched_stacks(cell, ALWAYS_ON)
    # input gates through the middle bar
    for gate in INPUTS:
        n_row.gate(gate, N_ROW[0] - 0.13, P_ROW[1] + 0.13)
    cell.box("poly", IN_PAD - 0.135, IN_BAR[0], n_row.gates[INPUTS[-1]][1], IN_BAR[1])
    cell.poly_contact(IN_PAD, mid(IN_BAR))
    cell.square("mcon", IN_PAD, mid(IN_BAR), CONTACT)
    cell.square("met1", IN_PAD, mid(IN_BAR), 0.29)
    # unit stack always on: nfet gate to vdd, pfet gate to vss
    # pads stay where a 0.15 gate put them, clear of the next cell's input pad
    n_on_x = n_row.x1 + 0.55 - ALWAYS_ON
    p_on_x = n_on_x + 0.50
    gate = n_row.gates[11]
    cell.box("poly", gate[0], N_ROW[0] - 0.13, gate[1], IN_BAR[1])
    cell.box("poly", gate[0], IN_BAR[0], n_on_x, IN_BAR[1])
    cell.poly_contact(n_on_x, mid(IN_BAR), npc=False)
    strip(cell, n_on_x, IN_BAR[0], NTAP[1])
    cell.box("poly", gate[0], P_ON_JOG[0], gate[1], P_ROW[1] + 0.13)
    cell.box("poly", gate[0], P_ON_JOG[0], p_on_x, P_ON_JOG[1])
    p_pad = P_ON_JOG[1] - 0.075
    cell.poly_contact(p_on_x, p_pad, npc=False)
    strip(cell, p_on_x, PTAP[0], p_pad + 0.165)
    cell.box("npc", n_on_x - 0.185, mid(IN_BAR) - 0.185, p_on_x + 0.185, p_pad + 0.185)
    # output columns join the rows and the middle bar
    for column in OUTPUTS:
        x = n_row.columns[column]
        strip(cell, x, n_row.li_bottom(), p_row.li_top())
        cell.mcon(x, mid(IN_BAR))
    cell.box("met1", n_row.columns[OUTPUTS[0]] - 0.115, mid(IN_BAR) - 0.145, CELL_PITCH + IN_PAD + 0.145, mid(IN_BAR) + 0.145)
    cell.label("met1", "slow_b", 0.0, mid(SLOW_B_RAIL))
    cell.label("met1", "slow", 0.0, mid(SLOW_RAIL))
    cell.label("met1", "in", IN_PAD, mid(IN_BAR))
    cell.label("met1", "out", n_row.columns[OUTPUTS[-1]], mid(IN_BAR))
    cell.pins = {"in": (IN_PAD, mid(IN_BAR)), "out": (n_row.columns[OUTPUTS[-1]], mid(IN_BAR))}
    return cell


def draw_load_cell(layout):
    """ta_load_cell: a chain cell's switched stacks alone, every diffusion on its rail.

    48 of them make the 240 fingers of ta_load on the net rail and of ta_load_b on
    the net_b rail, with the switch nets' rails, bars and neighbours.
    """
    cell = Cell(layout, "ta_load_cell")
    switched_stacks(cell)
    cell.label("met1", "net_b", 0.0, mid(SLOW_B_RAIL))
    cell.label("met1", "net", 0.0, mid(SLOW_RAIL))
    return cell


def draw_resistor(layout):
    """res_high_po_0p35 of 5 um, vertical, centred on the origin, heads in met1."""
    cell = Cell(layout, "ta_resistor")
    cell.box("poly", -0.175, -4.58, 0.175, 4.58)
    cell.box("poly_resistor", -0.175, -2.5, 0.175, 2.5)
    cell.box("npc", -0.27, -4.675, 0.27, 4.675)
    for sign in (1, -1):
        # a 0.19 x 2 um contact slot at each head, as the kit draws it
        cell.box("licon", -0.095, sign * 2.5, 0.095, sign * 4.5)
        cell.box("li", -0.175, sign * 2.42, 0.175, sign * 4.58)
        for index in range(6):
            cell.square("mcon", 0.0, sign * (2.595 + 0.36 * index), CONTACT)
        cell.box("met1", -0.16, sign * 2.445, 0.16, sign * 4.55)
    return cell


ROW = 5.48
RESISTOR_CENTRE = ROW + 5.38
TOP_ROW = RESISTOR_CENTRE + 5.38
PATH_HEIGHT = TOP_ROW + ROW
END_GAP = 1.0


def cell_origin(slot):
    return -CELL_LEFT + CELL_PITCH * slot


def draw_path(layout, name, chain_cell, resistor, switched, gap):
    """Start cells, the true and complement chains with their averaging resistors, and the end cells.

    The top row is the true chain, the bottom row, mirrored, the complement.
    switched: rails of the 24 chain cells are the slow nets, and the start cells
    end at pins for the replica buffers placed in the gap; otherwise the first
    twelve are held fast, the last twelve on the hold nets, and a wire crosses the gap.
    """
    cell = Cell(layout, name)
    last = 24
    end_origin = cell_origin(last) + gap + CELL_PITCH + END_GAP
    origins = [cell_origin(0)] + [cell_origin(slot) + gap for slot in range(1, last + 1)] + [end_origin]
    in_top = TOP_ROW + mid(IN_BAR)
    in_bottom = ROW - mid(IN_BAR)
    for origin in origins:
        cell.place(chain_cell, origin, TOP_ROW)
        cell.place(chain_cell, origin, ROW, mirror=True)
    # supply rails and well across the gaps after the start cells and before the end cells
    for gap_left, gap_right in ((origins[0] + CELL_PITCH + CELL_LEFT, origins[1] + CELL_LEFT),
                                (origins[last] + CELL_PITCH + CELL_LEFT, end_origin + CELL_LEFT)):
        if gap_right - gap_left < 0.01:
            continue
        for base, sign in ((TOP_ROW, 1), (ROW, -1)):
            for rail in (VSS_RAIL, VDD_RAIL):
                cell.box("met1", gap_left - 0.1, base + sign * rail[0], gap_right + 0.1, base + sign * rail[1])
            cell.box("nwell", gap_left - 0.1, base + sign * WELL[0], gap_right + 0.1, base + sign * WELL[1])
    in_pads = [origins[1] + IN_PAD, origins[0] + CELL_PITCH + IN_PAD]
    if switched:
        for y, suffix in ((in_top, ""), (in_bottom, "_b")):
            cell.pins["start" + suffix] = (origins[0] + 6.0, y)
            cell.pins["chain" + suffix] = (in_pads[0], y)
    elif in_pads[0] - in_pads[1] > 0.01:
        for y in (in_top, in_bottom):
            cell.box("met1", in_pads[1] - 0.145, y - 0.145, in_pads[0] + 0.145, y + 0.145)
    # rail groups: slots sharing the switched rails
    fast = ("vss", "vdd")
    if switched:
        groups = [([0], fast), (list(range(1, last + 1)), ("slow", "slow_b")), ([last + 1], fast)]
    else:
        groups = [(list(range(0, 13)), fast), (list(range(13, last + 1)), ("hold", "hold_b")), ([last + 1], fast)]
    for slots, (slow, slow_b) in groups:
        for base, sign in ((TOP_ROW, 1), (ROW, -1)):
            for first, second in zip(slots, slots[1:]):
                for rail in (SLOW_RAIL, SLOW_B_RAIL):
                    cell.box("met1", origins[first] + CELL_PITCH + CELL_LEFT - 0.1, base + sign * rail[0],
                             origins[second] + CELL_LEFT + 0.1, base + sign * rail[1])
            for slot in (slots[0], slots[-1]) if len(slots) > 1 else slots:
                x = origins[slot]
                if slow == "vss":
                    tie(cell, x + 3.5, base + sign * mid(SLOW_RAIL), base + sign * mid(VSS_RAIL))
                elif slow == "vdd":
                    cell.box("met1", x + 3.35, base + sign * SLOW_RAIL[1], x + 3.65, base + sign * VDD_RAIL[0])
                if slow_b == "vdd":
                    tie(cell, x + 4.2, base + sign * mid(SLOW_B_RAIL), base + sign * mid(VDD_RAIL))
                elif slow_b == "vss":
                    cell.box("met1", x + 4.05, base + sign * VSS_RAIL[1], x + 4.35, base + sign * SLOW_B_RAIL[0])
        if slow not in ("vss", "vdd"):
            x = origins[slots[0]] + 3.5
            cell.label("met1", slow, x, TOP_ROW + mid(SLOW_RAIL))
            cell.label("met1", slow_b, x, TOP_ROW + mid(SLOW_B_RAIL))
            cell.pins[slow] = (x, TOP_ROW + mid(SLOW_RAIL))
            cell.pins[slow_b] = (x, TOP_ROW + mid(SLOW_B_RAIL))
            # the complement row's rails join the true row's over the resistors
            for rail, dx in ((SLOW_RAIL, 0.0), (SLOW_B_RAIL, 0.7)):
                x = origins[slots[-1]] + 4.9 + dx
                cell.via(x, TOP_ROW + mid(rail))
                cell.via(x, ROW - mid(rail))
                cell.wire("met2", x, ROW - mid(rail), x, TOP_ROW + mid(rail))

    # supplies of the two rows joined at the start and the middle
    for slot in (0, 12):
        tie(cell, origins[slot] + 5.0, ROW - mid(VDD_RAIL), TOP_ROW + mid(VDD_RAIL))
        tie(cell, origins[slot] + 5.6, ROW - mid(VSS_RAIL), TOP_ROW + mid(VSS_RAIL))

    # averaging resistors cross each cell pair but the first
    for slot in range(2, last + 1):
        x = origins[slot]
        true_x, complement_x = x + 1.3, x - 0.7
        cell.box("rpm", complement_x - 0.635, RESISTOR_CENTRE - 4.78, true_x + 0.635, RESISTOR_CENTRE + 4.78)
        cell.box("psdm", complement_x - 0.635, RESISTOR_CENTRE - 4.78, true_x + 0.635, RESISTOR_CENTRE + 4.78)
        cell.place(resistor, true_x, RESISTOR_CENTRE)
        cell.place(resistor, complement_x, RESISTOR_CENTRE)
        head = RESISTOR_CENTRE + 3.5
        # true resistor, top to this true cell, bottom to the previous complement cell
        cell.via(true_x, head)
        cell.via(true_x, in_top)
        cell.wire("met2", true_x, head, true_x, in_top)
        foot = RESISTOR_CENTRE - 4.9
        cell.wire("met1", true_x, RESISTOR_CENTRE - 4.5, true_x, foot)
        cell.wire("met1", true_x, foot, x - 1.3, foot)
        cell.via(x - 1.3, foot)
        cell.via(x - 1.3, in_bottom)
        cell.wire("met2", x - 1.3, foot, x - 1.3, in_bottom)
        # complement resistor, top to the previous true cell, bottom to this complement cell
        cell.via(complement_x, head)
        cell.via(complement_x, in_top)
        cell.wire("met2", complement_x, head, complement_x, in_top)
        cell.via(complement_x, RESISTOR_CENTRE - 3.5)
        cell.wire("met2", complement_x, RESISTOR_CENTRE - 3.5, x + 1.6, RESISTOR_CENTRE - 3.5)
        cell.via(x + 1.6, in_bottom)
        cell.wire("met2", x + 1.6, RESISTOR_CENTRE - 3.5, x + 1.6, in_bottom)

    # chain ends cross to the end cells: true last to the complement end, in met2
    x = origins[last]
    pad = end_origin + IN_PAD
    cell.via(x + 6.9, in_top)
    cell.wire("met2", x + 6.9, in_top, x + 6.9, in_bottom)
    cell.wire("met2", x + 6.9, in_bottom, pad, in_bottom)
    cell.via(pad, in_bottom)
    # complement last to the true end, in met3
    cell.via(x + 6.2, in_bottom)
    cell.via2(x + 6.2, in_bottom)
    cell.wire("met3", x + 6.2, in_bottom, x + 6.2, in_top)
    cell.wire("met3", x + 6.2, in_top, pad, in_top)
    cell.via(pad, in_top)
    cell.via2(pad, in_top)

    start = origins[0] + IN_PAD
    ports = {"flag_b": (start, in_top), "flag": (start, in_bottom),
             "middle": (origins[12] + 2 + 0.5 * 0, in_top), "middle_b": (origins[12] + 2, in_bottom),
             "end": (end_origin + 5.0, in_top), "end_b": (end_origin + 5.0, in_bottom),
             "vss": (1.0, TOP_ROW + mid(VSS_RAIL)), "vdd": (1.0, TOP_ROW + mid(VDD_RAIL))}
    ports.update(cell.pins)
    for port, (x, y) in ports.items():
        cell.label("met1", port, x, y)
    cell.pins.update(ports)
    cell.width = end_origin + CELL_PITCH + CELL_LEFT
    return cell


def tie(cell, x, y0, y1):
    cell.via(x, y0)
    cell.via(x, y1)
    cell.wire("met2", x, y0, x, y1)



# rows of the amplifier, bottom up: base and whether the row is mirrored
ROWS = {
    "load_div_outer": (0.0, True), "load_div": (0.0, False), "div_true": (10.96, True), "div_complement": (21.72, False),
    "centre_div": (32.68, True), "centre_ref": (32.68, False), "ref_complement": (43.64, True),
    "ref_true": (54.40, False), "load_ref": (65.36, True),
    "load_ref_outer": (65.36, False),
}
DIV_PATH = 27.20
REF_PATH = 38.16
SPACER = 1.0
# Horizontal met3 tracks across the centre rows. The two flags, which switch
# together near zero input, lie at the two ends of the band with quiet nets
# between them; side by side they coupled 22 fF and cut the extracted gain.
TRACKS = {"div_edge": 27.86, "div_flag": 28.6, "mode": 29.6, "mode_b": 30.3, "clear_div": 31.5,
          "clear_div_b": 32.2, "clear_ref": 32.9, "clear_ref_b": 33.6, "ref_flag": 35.3, "slow_b": 36.0,
          "ref_out_b": 36.2, "middle_b": 36.7, "ref_edge": 37.5}
# the mode gates' tracks share heights with tracks that lie right of the flags
TRACKS.update({"div_busy": 32.2, "ref_busy": 33.6, "busy": 36.2})


# met2 spurs over the load rows' supply rails, in um. Each brings its load to
# its switch net's extracted capacitance, for the wiring that load cells do not
# repeat: the switch nets' drops and joins, the resistor wires crossing them and
# the chain cells' inputs and outputs beside the enables.
SPURS = {"div_chain": 74.0, "div_chain_b": 140.0, "ref_out": 64.0, "ref_out_b": 82.0}


class Amplifier:
    def __init__(self, layout):
        self.layout = layout
        self.top = Cell(layout, "ta")

    def put(self, part, row, x):
        """Places a part in a row; its pins, in the amplifier's frame."""
        base, mirrored = ROWS[row]
        self.top.place(part, x, base, mirror=mirrored)
        return {name: (x + px, base - py if mirrored else base + py) for name, (px, py) in part.pins.items()}

    def path_pins(self, path, base, mirrored):
        return {name: (px, base - py if mirrored else base + py) for name, (px, py) in path.pins.items()}

    def drop(self, point):
        self.top.via(*point)

    def rise(self, point):
        self.top.via(*point)
        self.top.via2(*point)

    def vertical(self, point, y):
        """met2 from a pin to height y, with the via on the pin."""
        x, y0 = point
        self.top.via(x, y0)
        self.top.wire("met2", x, y0, x, y)

    def trunk(self, net, points):
        """One met3 track for the net, met2 down to each pin."""
        y = TRACKS[net]
        for point in points:
            self.vertical(point, y)
            self.top.via2(point[0], y)
        xs = [point[0] for point in points]
        self.top.wire("met3", min(xs), y, max(xs), y)

    def jog(self, first, second):
        """met2 across at the first pin's height, then along to the second."""
        (x0, y0), (x1, y1) = first, second
        self.top.via(x0, y0)
        self.top.via(x1, y1)
        self.top.wire("met2", x0, y0, x1, y0)
        self.top.wire("met2", x1, y0, x1, y1)

    def tie(self, origin, row, fast):
        """Switched rails of a lone chain cell: held fast, or held slow."""
        base, mirrored = ROWS[row]
        sign = -1 if mirrored else 1
        if fast:
            tie(self.top, origin + 3.5, base + sign * mid(SLOW_RAIL), base + sign * mid(VSS_RAIL))
            tie(self.top, origin + 4.2, base + sign * mid(SLOW_B_RAIL), base + sign * mid(VDD_RAIL))
        else:
            self.top.box("met1", origin + 3.35, base + sign * SLOW_RAIL[1], origin + 3.65, base + sign * VDD_RAIL[0])
            self.top.box("met1", origin + 4.05, base + sign * VSS_RAIL[1], origin + 4.35, base + sign * SLOW_B_RAIL[0])

    def fill(self, left, right):
        """Supply rails, taps and well along every row, so that rows join wherever cells leave gaps."""
        for base, mirrored in ROWS.values():
            sign = -1 if mirrored else 1
            for rail in (VSS_RAIL, VDD_RAIL):
                self.top.box("met1", left, base + sign * rail[0], right, base + sign * rail[1])
            self.top.box("nwell", left, base + sign * WELL[0], right, base + sign * WELL[1])
            for tap, implant in ((PTAP, "psdm"), (NTAP, "nsdm")):
                self.top.box("tap", left + 0.2, base + sign * tap[0], right - 0.2, base + sign * tap[1])
                self.top.box(implant, left + 0.2 - 0.125, base + sign * (tap[0] - 0.125), right - 0.2 + 0.125,
                             base + sign * (tap[1] + 0.125))
                self.top.box("li", left + 0.2, base + sign * tap[0], right - 0.2, base + sign * tap[1])

    def load_chain(self, cell, rows, origins):
        """Load cells in two rows that share their vss rail, the switched rails joined along each row."""
        for row in rows:
            base, mirrored = ROWS[row]
            sign = -1 if mirrored else 1
            for origin in origins:
                self.put(cell, row, origin)
            for first, second in zip(origins, origins[1:]):
                for rail in (SLOW_RAIL, SLOW_B_RAIL):
                    self.top.box("met1", first + CELL_PITCH + CELL_LEFT - 0.1, base + sign * rail[0],
                                 second + CELL_LEFT + 0.1, base + sign * rail[1])

    def feed(self, point, rows, rail, reach=None):
        """met2 from a pin through a switched rail of each row, with a via on each, on to height reach."""
        x, y = point
        heights = [y] if reach is None else [y, reach]
        for row in rows:
            base, mirrored = ROWS[row]
            heights.append(base - mid(rail) if mirrored else base + mid(rail))
            self.top.via(x, heights[-1])
        self.top.via(x, y)
        self.top.wire("met2", x, min(heights), x, max(heights))

    def spur(self, point, length):
        """met2 along a supply rail from a feed, to the right for a positive length."""
        x, y = point
        self.top.wire("met2", x, y, x + length, y)

    def implant(self, row, x):
        """nsdm across a joint of two parts whose n implants overlap too little in height."""
        base, mirrored = ROWS[row]
        sign = -1 if mirrored else 1
        self.top.box("nsdm", x - 0.4, base + sign * 0.635, x + 0.4, base + sign * 2.575)


def draw_amplifier(layout):
    Cell.quiet = True
    chain_cell = draw_chain_cell(layout)
    resistor = draw_resistor(layout)
    switch = ta_buffer.draw_ta_switch(layout)
    switch_b = ta_buffer.draw_ta_switch_b(layout)
    load_cell = draw_load_cell(layout)
    receiver = ta_input.draw_ta_receiver(layout)
    latch = ta_input.draw_ta_latch(layout)
    flag = ta_input.draw_ta_flag(layout)
    clear = ta_output.draw_ta_clear(layout)
    select = ta_output.draw_ta_select(layout)
    select_load = ta_output.draw_ta_select_load(layout)
    clear_load = ta_output.draw_ta_clear_load(layout)
    input_load = ta_output.draw_ta_input_load(layout)
    gap = switch.width
    ref_path = draw_path(layout, "ta_refpath", chain_cell, resistor, False, gap)
    div_path = draw_path(layout, "ta_divpath", chain_cell, resistor, True, gap)
    Cell.quiet = False

    amplifier = Amplifier(layout)
    top = amplifier.top
    put = amplifier.put
    width = ref_path.width
    slots = [cell_origin(0)] + [cell_origin(slot) + gap for slot in range(1, 25)]

    # the two paths, mirrored about the centre rows
    top.place(ref_path, 0.0, REF_PATH)
    top.place(div_path, 0.0, DIV_PATH, mirror=True)
    ref = amplifier.path_pins(ref_path, REF_PATH, False)
    div = amplifier.path_pins(div_path, DIV_PATH, True)

    # inputs: receivers, the mode latch and its gates in the centre rows, flags beside the complement rows
    # the receivers, latch and gates sit left of the flags, so that no flag wire crosses their pins
    flag_x = -SPACER - flag.width
    idle_x = flag_x - SPACER - clear.width
    latch_x = idle_x - SPACER - latch.width
    receiver_x = latch_x - receiver.width
    receive_ref = put(receiver, "centre_ref", receiver_x)
    receive_div = put(receiver, "centre_div", receiver_x)
    busy = put(clear, "centre_ref", latch_x)
    mode = put(latch, "centre_div", latch_x)
    busy_ref = put(clear, "centre_ref", idle_x)
    busy_div = put(clear, "centre_div", idle_x)
    flag_ref = put(flag, "ref_complement", flag_x)
    flag_div = put(flag, "div_complement", flag_x)

    # replicas of the switch buffers in the divided path's gap, loaded as the switch nets
    replica = put(switch, "div_true", slots[0] + CELL_PITCH + CELL_LEFT)
    replica_b = put(switch_b, "div_complement", slots[0] + CELL_PITCH + CELL_LEFT)
    next_origin = slots[0] + 6.4
    amplifier.put(chain_cell, "load_div", next_origin)
    amplifier.tie(next_origin, "load_div", fast=False)
    amplifier.put(chain_cell, "centre_div", next_origin)
    amplifier.tie(next_origin, "centre_div", fast=False)
    replica_next = {"in": (next_origin + IN_PAD, ROWS["load_div"][0] + mid(IN_BAR))}
    replica_next_b = {"in": (next_origin + IN_PAD, ROWS["centre_div"][0] - mid(IN_BAR))}
    # the replicas' loads: 48 load cells in the two bottom rows, as the divided chain's 48 cells
    replica_loads = ("load_div", "load_div_outer")
    replica_load_origins = [next_origin + CELL_PITCH * (index + 1) for index in range(24)]
    amplifier.load_chain(load_cell, replica_loads, replica_load_origins)

    # switch buffers under the reference chain's middle
    switch_x = slots[12] + 2.45 - switch.pins["in"][0]
    switch_b_x = switch_x - switch_b.width
    drive = put(switch, "centre_ref", switch_x)
    drive_b = put(switch_b, "centre_ref", switch_b_x)
    switch_cell = switch_x + switch.width - CELL_LEFT
    switch_cell_b = switch_cell + CELL_PITCH + END_GAP
    for origin in (switch_cell, switch_cell_b):
        put(chain_cell, "centre_ref", origin)
        amplifier.tie(origin, "centre_ref", fast=True)
    base = ROWS["centre_ref"][0]

    # outputs: end loads, copies of the switch buffers, clear and selectors
    put(select_load, "ref_true", width)
    select_load_in = (width + select_load.pins["in"][0], ROWS["ref_true"][0] + select_load.pins["in"][1])
    copy = put(switch, "ref_true", width + select_load.width)
    clear_load_in = put(clear_load, "ref_complement", width)["in"]
    copy_b = put(switch_b, "ref_complement", width + clear_load.width)
    select_ref = put(select, "ref_true", width + select_load.width + switch.width)
    div_input = put(input_load, "div_true", width)["in"]
    div_input_b = put(input_load, "div_complement", width)["in"]
    clearing = put(clear, "div_complement", width + input_load.width)
    select_div = put(select, "div_true", width + 6.0)
    copy_cell = width + 17.5
    put(chain_cell, "load_ref", copy_cell)
    amplifier.tie(copy_cell, "load_ref", fast=True)
    # the copies' loads: 48 load cells in the two top rows, ending at the copy's next cell
    copy_loads = ("load_ref", "load_ref_outer")
    copy_load_origins = [copy_cell - CELL_PITCH * (24 - index) for index in range(24)]
    amplifier.load_chain(load_cell, copy_loads, copy_load_origins)
    # the complement copy's dummy cell starts the wait, five cells held slow, then the reference clear stage
    wait = 5
    copy_cell_b = width - 5.0 - CELL_PITCH * wait
    put(chain_cell, "centre_ref", copy_cell_b)
    amplifier.tie(copy_cell_b, "centre_ref", fast=True)
    wait_origins = [copy_cell_b + CELL_PITCH * (index + 1) for index in range(wait)]
    for origin in wait_origins:
        put(chain_cell, "centre_ref", origin)
        amplifier.tie(origin, "centre_ref", fast=False)
    clearing_ref = put(clear, "centre_ref", wait_origins[-1] + CELL_PITCH + CELL_LEFT)
    # hold drivers under the reference chain's second half
    hold_origins = [slots[18], slots[19]]
    for origin in hold_origins:
        put(chain_cell, "centre_ref", origin)
        amplifier.tie(origin, "centre_ref", fast=True)

    for row, x in (("ref_true", width + select_load.width), ("ref_true", width + select_load.width + switch.width),
                   ("ref_complement", width + clear_load.width)):
        amplifier.implant(row, x)
    left = min(receiver_x, flag_x) - 3.0
    right = select_ref["out"][0] + 2.0
    amplifier.fill(left, right)

    # inputs
    amplifier.trunk("ref_edge", [receive_ref["out"], flag_ref["clock"]])
    amplifier.trunk("div_edge", [receive_div["out"], flag_div["clock"]])
    ports = {}
    for net, point in (("ref_in", receive_ref["in"]), ("div_in", receive_div["in"]), ("through", mode["data"])):
        amplifier.rise(point)
        top.wire("met3", left + 0.3, point[1], point[0], point[1])
        ports[net] = ("met3", left + 0.3, point[1])

    # flags to the chain starts and the selectors
    amplifier.trunk("ref_flag", [busy_ref["ref_end_b"], flag_ref["flag"], ref["flag"], select_ref["bypass"]])
    amplifier.trunk("div_flag", [busy_div["ref_end_b"], flag_div["flag"], div["flag"], select_div["bypass"]])
    for flags, start, y in ((flag_ref, ref["flag_b"], ROWS["ref_true"][0] + 2.9),
                            (flag_div, div["flag_b"], ROWS["div_true"][0] - 2.9)):
        amplifier.vertical(flags["flag_b"], y)
        top.via2(flags["flag_b"][0], y)
        top.wire("met3", flags["flag_b"][0], y, start[0], y)
        top.via2(start[0], y)
        amplifier.vertical(start, y)

    # mode and clear between the two ends
    amplifier.trunk("mode", [mode["q"], select_ref["mode"], select_div["mode"]])
    amplifier.trunk("mode_b", [mode["q_b"], select_ref["mode_b"], select_div["mode_b"]])
    amplifier.trunk("clear_div", [clearing["clear"], flag_div["clear"], busy_div["div_end_b"]])
    amplifier.trunk("clear_div_b", [clearing["clear_b"], flag_div["clear_b"]])
    hold_in = (hold_origins[0] + IN_PAD, base + mid(IN_BAR))
    amplifier.trunk("clear_ref", [clearing_ref["clear"], flag_ref["clear"], hold_in, busy_ref["div_end_b"]])
    # each side busy while its flag or clear is high, the mode latch held while either is
    amplifier.trunk("ref_busy", [busy_ref["clear_b"], busy["ref_end_b"]])
    amplifier.trunk("div_busy", [busy_div["clear_b"], busy["div_end_b"]])
    amplifier.trunk("busy", [busy["clear_b"], mode["clock"]])
    amplifier.trunk("clear_ref_b", [clearing_ref["clear_b"], flag_ref["clear_b"]])
    # hold nets up to the reference chain's second half, on the complement row's rails
    for origin, rail in ((hold_origins[1], SLOW_RAIL), (hold_origins[1] + CELL_PITCH, SLOW_B_RAIL)):
        amplifier.vertical((origin + IN_PAD, base + mid(IN_BAR)), ROWS["ref_complement"][0] - mid(rail))
        amplifier.drop((origin + IN_PAD, ROWS["ref_complement"][0] - mid(rail)))

    # divided path: start to replica to chain, with the replica's loads
    amplifier.jog(div["start"], replica["in"])
    amplifier.jog(div["start_b"], replica_b["in"])
    amplifier.vertical(div["start"], replica_next["in"][1])
    amplifier.drop(replica_next["in"])
    amplifier.vertical(div["start_b"], replica_next_b["in"][1])
    amplifier.drop(replica_next_b["in"])
    amplifier.jog(replica["out"], div["chain"])
    amplifier.jog(replica_b["out"], div["chain_b"])
    # the load rows' pfet rails join at their far end, as the divided chain's do,
    # so that the nfet spur along the shared vss rail passes under no join
    amplifier.feed(replica["out"], replica_loads[:1], SLOW_RAIL)
    far = (replica_load_origins[-1] + 4.9, ROWS["load_div"][0] + mid(SLOW_RAIL))
    amplifier.feed(far, replica_loads, SLOW_RAIL, reach=ROWS["load_div_outer"][0] - mid(VDD_RAIL))
    amplifier.spur((far[0], ROWS["load_div_outer"][0] - mid(VDD_RAIL)), -SPURS["div_chain"])
    amplifier.feed(replica_b["out"], replica_loads, SLOW_B_RAIL)
    amplifier.spur((replica_b["out"][0], ROWS["load_div"][0]), SPURS["div_chain_b"])

    # reference middle to the switch buffers, their outputs to the divided chain's rails
    middle = (slots[12] + 2.45, ref["middle"][1])
    amplifier.vertical(middle, drive["in"][1])
    amplifier.drop(drive["in"])
    middle_b = (slots[12] + 2.95, ref["middle_b"][1])
    amplifier.trunk("middle_b", [middle_b, drive_b["in"]])
    slow_rail = ROWS["div_complement"][0] + mid(SLOW_RAIL)
    slow_b_rail = ROWS["div_complement"][0] + mid(SLOW_B_RAIL)
    amplifier.vertical(drive["out"], slow_rail)
    amplifier.drop((drive["out"][0], slow_rail))
    amplifier.vertical(drive_b["out"], slow_b_rail)
    amplifier.drop((drive_b["out"][0], slow_b_rail))
    switch_in = (switch_cell + IN_PAD, base + mid(IN_BAR))
    amplifier.drop(switch_in)
    top.box("met2", drive["out"][0] - 0.13, switch_in[1] - 0.13, switch_in[0] + 0.13, drive["out"][1] + 0.16)
    amplifier.trunk("slow_b", [drive_b["out"], (switch_cell_b + IN_PAD, base + mid(IN_BAR))])

    # reference end to its copy buffers and loads
    amplifier.jog(ref["end"], copy["in"])
    amplifier.vertical(select_load_in, ref["end"][1])
    amplifier.drop(select_load_in)
    amplifier.jog(ref["end_b"], copy_b["in"])
    amplifier.vertical(clear_load_in, ref["end_b"][1])
    amplifier.drop(clear_load_in)
    amplifier.jog(copy["out"], select_ref["chain"])
    ref_out_track = ROWS["load_ref"][0] - 4.36
    copy_feed = (copy_load_origins[-1] + 5.6, ref_out_track)
    for point in (copy["out"], (copy_cell + IN_PAD, ROWS["load_ref"][0] - mid(IN_BAR))):
        amplifier.vertical(point, ref_out_track)
        top.via2(point[0], ref_out_track)
    top.via2(*copy_feed)
    amplifier.feed((copy_feed[0], ROWS["load_ref"][0] - mid(SLOW_RAIL)), copy_loads, SLOW_RAIL,
                   reach=ROWS["load_ref_outer"][0] + mid(VDD_RAIL))
    amplifier.spur((copy_feed[0], ROWS["load_ref_outer"][0] + mid(VDD_RAIL)), -SPURS["ref_out"])
    top.wire("met3", copy_feed[0], ref_out_track, copy["out"][0], ref_out_track)
    # the complement copy to the wait and the reference clear stage, whose first input ends the wait
    amplifier.drop(copy_b["out"])
    amplifier.trunk("ref_out_b", [copy_b["out"], (copy_cell_b + IN_PAD, base + mid(IN_BAR)), clearing_ref["div_end_b"]])
    wait_end = (wait_origins[-1] + CELL_PITCH + IN_PAD, base + mid(IN_BAR))
    amplifier.jog(wait_end, clearing_ref["ref_end_b"])
    # the via's height along the jog, so that no notch is left under it
    top.box("met2", wait_end[0] - 0.13, wait_end[1] - 0.16, clearing_ref["ref_end_b"][0] + 0.13, wait_end[1] + 0.16)
    # the divided clear stage's other input held on vss
    amplifier.vertical(clearing["ref_end_b"], ROWS["div_complement"][0] + mid(VSS_RAIL))
    amplifier.drop((clearing["ref_end_b"][0], ROWS["div_complement"][0] + mid(VSS_RAIL)))
    amplifier.feed(copy_b["out"], copy_loads, SLOW_B_RAIL)
    amplifier.spur((copy_b["out"][0], ROWS["load_ref"][0]), -SPURS["ref_out_b"])

    # divided end to its selector, its complement to the clear stage
    amplifier.jog(div["end"], select_div["chain"])
    amplifier.vertical(div_input, div["end"][1])
    amplifier.drop(div_input)
    amplifier.jog(div["end_b"], clearing["div_end_b"])
    amplifier.vertical(div_input_b, div["end_b"][1])
    amplifier.drop(div_input_b)

    # outputs and supplies
    for net, point in (("ta_ref", select_ref["out"]), ("ta_div", select_div["out"])):
        amplifier.rise(point)
        top.wire("met3", point[0], point[1], right - 0.3, point[1])
        ports[net] = ("met3", right - 0.3, point[1])
    for index, (net, rail) in enumerate((("vss", VSS_RAIL), ("vdd", VDD_RAIL))):
        for x in (left + 0.5 + 0.7 * index, right - 1.2 + 0.7 * index):
            heights = []
            for row_base, mirrored in ROWS.values():
                y = row_base - mid(rail) if mirrored else row_base + mid(rail)
                top.via(x, y)
                heights.append(y)
            top.wire("met2", x, min(heights), x, max(heights))
        ports[net] = ("met2", left + 0.5 + 0.7 * index, ROWS["centre_ref"][0] + 2.0)
    for net, (layer, x, y) in ports.items():
        top.label(layer, net, x, y)
    top.pins = {net: (x, y) for net, (layer, x, y) in ports.items()}
    top.width = right - left
    return top


def main(arguments):
    target = Path(arguments[0]) if arguments else Path("build/layout/ta.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    amplifier = draw_amplifier(layout)
    layout.write(str(target))
    print(f"{target}: {amplifier.width:.2f} um wide, {PATH_HEIGHT * 2 + ROW * 6:.2f} um high")


if __name__ == "__main__":
    main(sys.argv[1:])
