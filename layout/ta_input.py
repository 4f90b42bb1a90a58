import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import draw

CONTACT = draw.CONTACT
N_BOTTOM = 0.70
P_BOTTOM = 3.05
# gate endcap past diffusion
ENDCAP = 0.13
# pad rows in the gap are 0.54 apart, so pads on neighbouring gates keep poly spacing
ROW_PITCH = 0.54
RAIL_CLEAR = (0.55, 4.93)
# npc keeps half its spacing from the cell edges
NPC_EDGE = 0.135


class Strip:
    """One diffusion strip whose gates may differ in length and width, aligned at its bottom."""

    def __init__(self, cell, x, y, gates, gaps=None):
        self.cell, self.y0 = cell, y
        self.widths = [width for _, width in gates]
        self.columns, self.gates, steps = [x + draw.END - 0.14], [], []
        edge = x + draw.END
        for index, (length, width) in enumerate(gates):
            self.gates.append((edge, edge + length))
            edge += length
            if index < len(gates) - 1:
                # a width step sits 0.25 from the wider gate and 0.08 from the narrower one's endcap
                following = gates[index + 1][1]
                gap = draw.BETWEEN if following == width else 0.33
                if gaps:
                    gap = max(gap, gaps[index])
                self.columns.append(edge + gap / 2)
                steps.append(edge + 0.25 if width > following else edge + gap - 0.25)
                edge += gap
        self.columns.append(edge + 0.14)
        self.x0, self.x1 = x, edge + draw.END
        for index, width in enumerate(self.widths):
            left = self.x0 if index == 0 else steps[index - 1]
            right = self.x1 if index == len(gates) - 1 else steps[index]
            cell.box("diff", left, y, right, y + width)
        self.li = []
        for index, x_column in enumerate(self.columns):
            near = [self.widths[i] for i in (index - 1, index) if 0 <= i < len(gates)]
            width = min(near)
            count = draw.contacts_for(width)
            cell.contact_column(x_column, y, y + width, count)
            span = count * CONTACT + (count - 1) * (draw.CONTACT_PITCH - CONTACT)
            bottom = y + (width - span) / 2
            self.li.append((bottom - 0.08, bottom + span + 0.08))

    def top(self, index=None):
        if index is None:
            return self.y0 + max(self.widths)
        return self.y0 + self.widths[index]

    def centre(self, index):
        left, right = self.gates[index]
        return (left + right) / 2

    def gate(self, index, y0, y1):
        left, right = self.gates[index]
        self.cell.box("poly", left, y0, right, y1)

    def li_mid(self, index):
        return draw.mid(self.li[index])

    def to_rail(self, index, rail):
        x = self.columns[index]
        if rail == "vss":
            draw.strip(self.cell, x, draw.PTAP[0], self.li[index][0] + 0.1)
        else:
            draw.strip(self.cell, x, self.li[index][1] - 0.1, draw.NTAP[1])


def start(layout, name, width, n_top, p_bottom):
    cell = draw.Cell(layout, name)
    cell.width = width
    draw.rails(cell, 0.0, width)
    # implants stay out of the rail bands
    cell.box("nsdm", 0.0, RAIL_CLEAR[0], width, n_top + 0.125)
    cell.box("psdm", 0.0, p_bottom - 0.125, width, RAIL_CLEAR[1])
    cell.label("met1", "vss", width / 2, draw.mid(draw.VSS_RAIL))
    cell.label("met1", "vdd", width / 2, draw.mid(draw.VDD_RAIL))
    return cell


def low_row(row):
    """lowest pad row: licon 0.19 over the diffusion, pad li 0.17 over the column li"""
    return max(row.top() + 0.19 + CONTACT / 2, max(top for _, top in row.li) + 0.17 + 0.165)


def pad(cell, x, y):
    cell.poly_contact(x, y, npc=False)


def li_bar(cell, x0, x1, y):
    cell.box("li", min(x0, x1) - 0.085, y - 0.085, max(x0, x1) + 0.085, y + 0.085)


def li_line(cell, x, y0, y1):
    cell.box("li", x - 0.085, min(y0, y1), x + 0.085, max(y0, y1))


def track(cell, x0, x1, y):
    """met1 run 0.23 high, 0.06 past the mcons at its ends"""
    cell.box("met1", min(x0, x1) - 0.145, y - 0.115, max(x0, x1) + 0.145, y + 0.115)


def mcon(cell, x, y):
    cell.square("mcon", x, y, CONTACT)


def crossing(cell, x, y0, y1):
    """n and p drains joined on met1 between two mcons"""
    mcon(cell, x, y0)
    mcon(cell, x, y1)
    cell.box("met1", x - 0.115, y0 - 0.145, x + 0.115, y1 + 0.145)


def pin(cell, name, x, y, contact=True):
    if contact:
        mcon(cell, x, y)
    cell.square("met1", x, y, 0.32)
    cell.label("met1", name, x, y)
    cell.pins[name] = (round(x, 3), round(y, 3))


def draw_ta_receiver(layout):
    left = 0.20
    p_bottom = 3.10
    width = left * 2 + draw.END * 2 + 0.15 * 3 + 0.33 + draw.BETWEEN
    cell = start(layout, "ta_receiver", round(width, 3), N_BOTTOM + 1.26, p_bottom)
    # middle [in] vss [middle] out
    n_row = Strip(cell, left, N_BOTTOM, [(0.15, 1.26), (0.15, 1.0)])
    # middle [in] vdd [middle] out [middle] vdd, the wide pfet as two fingers
    p_row = Strip(cell, left, p_bottom, [(0.15, 0.42), (0.15, 1.25), (0.15, 1.25)])
    low = low_row(n_row)
    high = low + ROW_PITCH
    cell.box("npc", NPC_EDGE, low - 0.185, cell.width - NPC_EDGE, high + 0.185)
    n_row.to_rail(1, "vss")
    p_row.to_rail(1, "vdd")
    p_row.to_rail(3, "vdd")
    # input gate, pad on the low row
    n_row.gate(0, N_BOTTOM - ENDCAP, p_bottom + 0.42 + ENDCAP)
    pad(cell, n_row.centre(0), low)
    li_bar(cell, n_row.centre(0), n_row.columns[1], low)
    pin(cell, "in", n_row.columns[1], low)
    # middle gates, joined over the pfets
    p_top = p_row.top() + ENDCAP
    n_row.gate(1, N_BOTTOM - ENDCAP, p_top + 0.15)
    p_row.gate(2, p_bottom - ENDCAP, p_top + 0.15)
    cell.box("poly", p_row.gates[1][0], p_top, p_row.gates[2][1], p_top + 0.15)
    pad(cell, n_row.centre(1), high)
    li_bar(cell, n_row.columns[0], n_row.centre(1), high)
    crossing(cell, n_row.columns[0], n_row.li_mid(0), p_row.li_mid(0))
    mcon(cell, n_row.columns[0], high)
    # output
    crossing(cell, n_row.columns[2], n_row.li_mid(2), p_row.li_mid(2))
    pin(cell, "out", n_row.columns[2], high, contact=False)
    return cell


def draw_ta_latch(layout):
    left = 0.20
    p_bottom = P_BOTTOM
    unit = 0.15
    # clock_b [clock] vss [data] pass_n [clock_b] store [clock] hold_n [q] vss [store] q
    n_widths = [0.42] * 6
    # clock_b [clock] vdd [data] pass_p [clock] store [clock_b] hold_p [q] vdd [store] q
    p_widths = [0.84, 0.84, 0.84, 0.42, 0.42, 0.84]
    gaps = [0.28, 0.28, 0.33, 0.28, 0.33]
    length = draw.END * 2 + unit * 6 + sum(gaps)
    second = left + length + 0.27
    width = round(second + draw.END * 2 + unit + left, 3)
    cell = start(layout, "ta_latch", width, N_BOTTOM + 0.84, p_bottom)
    n_row = Strip(cell, left, N_BOTTOM, [(unit, w) for w in n_widths], gaps)
    p_row = Strip(cell, left, p_bottom, [(unit, w) for w in p_widths], gaps)
    # output inverter apart: vss [q] q_b and vdd [q] q_b
    n_out = Strip(cell, second, N_BOTTOM, [(unit, 0.84)])
    p_out = Strip(cell, second, p_bottom, [(unit, 1.68)])
    low, middle, high = [low_row(n_row) + ROW_PITCH * k for k in range(3)]
    cell.box("npc", NPC_EDGE, low - 0.185, second - 0.03, high + 0.185)
    cell.box("npc", NPC_EDGE, high - 0.185, width - NPC_EDGE, high + 0.185)
    for index in (1, 5):
        n_row.to_rail(index, "vss")
        p_row.to_rail(index, "vdd")
    n_out.to_rail(0, "vss")
    p_out.to_rail(0, "vdd")
    n_bottom = N_BOTTOM - ENDCAP
    p_end = p_bottom - ENDCAP
    p_top = p_row.top() + ENDCAP
    x = n_row.centre
    # clock: gate 0 whole, the pfet part of gate 2 by a bar over the pfets, the nfet part of gate 3 by a pad
    bar = p_top + 0.21
    n_row.gate(0, n_bottom, bar + 0.15)
    p_row.gate(2, p_end, bar + 0.15)
    cell.box("poly", n_row.gates[0][0], bar, n_row.gates[2][1], bar + 0.15)
    pad(cell, x(0), middle)
    n_row.gate(3, n_bottom, middle)
    pad(cell, x(3), middle)
    li_bar(cell, x(0), x(3), middle)
    # pin on the bar, clear of the data pin's column
    clock_pin = p_row.gates[2][1] + 0.055
    pad(cell, clock_pin, bar + 0.075)
    cell.square("npc", clock_pin, bar + 0.075, 0.37)
    pin(cell, "clock", clock_pin, bar + 0.075)
    # data
    n_row.gate(1, n_bottom, p_top)
    pad(cell, x(1), low)
    pin(cell, "data", x(1), low)
    # clock_b: the nfet part of gate 2 and the pfet part of gate 3 meet in a bar on the high row
    n_row.gate(2, n_bottom, high + 0.075)
    p_row.gate(3, high - 0.075, p_row.top(3) + ENDCAP)
    cell.box("poly", n_row.gates[2][0], high - 0.165, n_row.gates[3][1], high + 0.165)
    pad(cell, n_row.columns[3], high)
    li_bar(cell, n_row.columns[0], n_row.columns[3], high)
    crossing(cell, n_row.columns[0], n_row.li_mid(0), p_row.li_mid(0))
    mcon(cell, n_row.columns[0], high)
    # store
    n_row.gate(5, n_bottom, p_top)
    pad(cell, x(5), low)
    li_bar(cell, n_row.columns[3], x(5), low)
    crossing(cell, n_row.columns[3], n_row.li_mid(3), p_row.li_mid(3))
    mcon(cell, n_row.columns[3], low)
    # q
    n_row.gate(4, n_bottom, p_row.top(4) + ENDCAP)
    pad(cell, x(4), high)
    n_out.gate(0, n_bottom, p_out.top() + ENDCAP)
    pad(cell, n_out.centre(0), high)
    li_bar(cell, x(4), n_out.centre(0), high)
    crossing(cell, n_row.columns[6], n_row.li_mid(6), p_row.li_mid(6))
    mcon(cell, n_row.columns[6], high)
    pin(cell, "q", n_row.columns[6], middle, contact=False)
    # q_b
    crossing(cell, n_out.columns[1], n_out.li_mid(1), p_out.li_mid(1))
    pin(cell, "q_b", n_out.columns[1], middle, contact=False)
    return cell


def draw_ta_flag(layout):
    left = 0.20
    p_bottom = 3.80
    unit = 0.15
    # arm_b [arm] vdd [arm_b] arm [clock] arm_stack [clear] vdd [clear_b] flag_b [flag] vdd [flag_b] flag [flag_b] vdd
    p_gates = [(unit, 0.42), (1.0, 0.42), (unit, 0.84), (unit, 0.84), (unit, 1.0), (1.0, 0.42), (unit, 1.0), (unit, 1.0)]
    # wider gaps keep the upper nfets 0.27 apart and put the flag_n gate under the last flag_p finger
    p_gaps = [0.28, 0.33, 0.28, 0.39, 0.33, 0.41, 0.28]
    # positions first, to size the cell
    probe = draw.Cell(db.Layout(), "probe")
    p_probe = Strip(probe, left, p_bottom, p_gates, p_gaps)
    n_start = p_probe.columns[7] - 0.145
    # flag [flag_b] vss [clear_b] set_block [arm] set_stack [clock] flag_b [clock] set_stack [arm] set_block [clear_b] vss
    n_probe = Strip(probe, n_start, N_BOTTOM, [(unit, 1.0)] * 7)
    width = round(n_probe.x1 + left, 3)
    # the 4 um hold nfet lies under three others, whose endcaps clear its own by 0.21
    upper = N_BOTTOM + 0.42 + ENDCAP * 2 + 0.21
    cell = start(layout, "ta_flag", width, upper + 0.84, p_bottom)
    p_row = Strip(cell, left, p_bottom, p_gates, p_gaps)
    n_row = Strip(cell, n_start, N_BOTTOM, [(unit, 1.0)] * 7)
    hold = Strip(cell, left, N_BOTTOM, [(4.0, 0.42)])
    keep = Strip(cell, left, upper, [(unit, 0.42)])
    disarm = Strip(cell, p_row.gates[3][0] - draw.END, upper, [(unit, 0.84)])
    flag_hold = Strip(cell, p_row.gates[5][0] - draw.END, upper, [(1.0, 0.42)])
    px, pg, nx = p_row.columns, p_row.gates, n_row.columns
    # rails
    for index in (1, 4, 6, 8):
        p_row.to_rail(index, "vdd")
    for index in (1, 7):
        n_row.to_rail(index, "vss")
    keep.to_rail(1, "vss")
    disarm.to_rail(1, "vss")
    hold.to_rail(1, "vss")
    flag_hold.to_rail(1, "vss")
    cell.box("li", hold.columns[1] - 0.085, draw.PTAP[0], flag_hold.columns[1] + 0.085, hold.li[1][1])
    p_end = p_bottom - ENDCAP
    n_end = N_BOTTOM - ENDCAP
    u_end = upper - ENDCAP
    hold.gate(0, n_end, N_BOTTOM + 0.42 + ENDCAP)
    # rows in the gap
    low, middle, high = 2.47, 2.84, 3.21
    cell.box("npc", NPC_EDGE, 2.56, width - NPC_EDGE, 3.785)

    # arm_b: keep drains joined straight up, hold gates through a riser from the 4 um gate to the 1 um one
    li_line(cell, px[0], keep.li[0][1] - 0.05, p_row.li[0][0] + 0.05)
    riser = (pg[1][0] + 0.115, pg[1][1])
    cell.box("poly", riser[0], N_BOTTOM + 0.42, riser[1], p_bottom)
    p_row.gate(1, p_end, p_row.top(1) + ENDCAP)
    riser_pad = riser[1] - 0.165
    pad(cell, riser_pad, low)
    cell.box("npc", riser_pad - 0.185, low - 0.185, riser_pad + 0.185, 2.56)
    mcon(cell, px[0], low)
    mcon(cell, riser_pad, low)
    track(cell, px[0], riser_pad, low)

    # arm: keep gates, hold and disarm drains below, arm_p drain above, set_arm gates far right
    p_row.gate(0, u_end, p_row.top(0) + ENDCAP)
    keep_pad = px[0] + 0.34
    cell.box("poly", keep_pad - 0.135, high - 0.165, pg[0][1], high + 0.165)
    pad(cell, keep_pad, high)
    mcon(cell, keep_pad, high)
    link = 1.30
    li_line(cell, link, 0.85 - 0.085, high + 0.085)
    mcon(cell, link, high)
    track(cell, keep_pad, link, high)
    arm_upper = 4.47
    cell.box("met1", link - 0.115, high - 0.115, link + 0.115, arm_upper + 0.115)
    li_line(cell, px[2], p_row.li[2][0] + 0.05, arm_upper + 0.085)
    mcon(cell, px[2], arm_upper)
    bottom_arm = 0.85
    mcon(cell, hold.columns[0], bottom_arm)
    mcon(cell, link, bottom_arm)
    li_line(cell, disarm.columns[0], bottom_arm - 0.085, disarm.li[0][0] + 0.05)
    mcon(cell, disarm.columns[0], bottom_arm)
    track(cell, hold.columns[0], disarm.columns[0], bottom_arm)

    # clock: arm_p gate and the middle set_n pair
    clock_upper = 4.10
    p_row.gate(2, middle - 0.165, p_row.top(2) + ENDCAP)
    clock_pad = p_row.centre(2)
    pad(cell, clock_pad, middle)
    mcon(cell, clock_pad, middle)
    cell.box("met1", clock_pad - 0.115, middle - 0.145, clock_pad + 0.115, clock_upper + 0.115)

    # clear: arm_block and disarm share their gate
    p_row.gate(3, u_end, p_row.top(3) + ENDCAP)
    clear_y = 3.38
    pad(cell, p_row.centre(3), clear_y)
    pin(cell, "clear", p_row.centre(3), clear_y)

    # clear_b: reset gate, its pad pushed left of the flag_b crossing
    cross_fb = px[5]
    p_row.gate(4, middle - 0.165, p_row.top(4) + ENDCAP)
    reset_pad = cross_fb - 0.34
    cell.box("poly", reset_pad - 0.135, middle - 0.165, pg[4][1], middle + 0.165)
    pad(cell, reset_pad, middle)
    li_line(cell, reset_pad, middle, high + 0.085)
    mcon(cell, reset_pad, high)
    cell.box("met1", reset_pad - 0.115, high - 0.145, reset_pad + 0.115, high + 0.145)

    # flag_b: flag_hold_n drain up to reset and flag_hold_p drains, across to flag_p gates, and below to set_n
    # the two drains sit 0.025 apart, so one li box covers both
    under = flag_hold.columns[0]
    fb_left, fb_right = min(cross_fb, under) - 0.085, max(cross_fb, under) + 0.085
    cell.box("li", fb_left, 1.22 - 0.085, fb_right, p_row.li[5][0] + 0.05)
    mcon(cell, cross_fb, low)
    fb_pad = px[7] - 0.34
    p_row.gate(6, middle - 0.165, p_row.top(6) + ENDCAP)
    cell.box("poly", fb_pad - 0.135, middle - 0.165, pg[6][1], middle + 0.165)
    cell.box("poly", fb_pad - 0.135, middle - 0.075, pg[7][1], middle + 0.075)
    pad(cell, fb_pad, middle)
    li_line(cell, fb_pad, low - 0.085, middle)
    mcon(cell, fb_pad, low)
    track(cell, cross_fb, fb_pad, low)
    # flag_p finger shared with flag_n
    cell.box("poly", pg[7][0], n_end, pg[7][1], p_row.top(7) + ENDCAP)
    fb_lower = 1.22
    mcon(cell, under, fb_lower)
    mcon(cell, nx[4], fb_lower)
    track(cell, under, nx[4], fb_lower)
    pin(cell, "flag_b", 4.2, fb_lower, contact=False)

    # flag: flag_hold gates shared, flag drains joined straight up
    cell.box("poly", pg[5][0], u_end, pg[5][1], p_row.top(5) + ENDCAP)
    flag_pad = 4.2
    pad(cell, flag_pad, middle)
    mcon(cell, flag_pad, middle)
    li_line(cell, px[7], n_row.li[0][1] - 0.05, p_row.li[7][0] + 0.05)
    mcon(cell, px[7], middle)
    track(cell, flag_pad, px[7], middle)
    # pin between the clear_b run and the clock run
    pin(cell, "flag", px[7], 3.65)

    # set stack
    sb_y, ss_y = 0.85, 1.59
    for column in (2, 6):
        mcon(cell, nx[column], sb_y)
    track(cell, nx[2], nx[6], sb_y)
    for column in (3, 5):
        mcon(cell, nx[column], ss_y)
    track(cell, nx[3], nx[5], ss_y)
    gx = n_row.centre
    # clear_b gates
    for index in (1, 6):
        n_row.gate(index, n_end, high + 0.165)
        pad(cell, gx(index), high)
        mcon(cell, gx(index), high)
    # starts at the reset pad's own met1, clear of the clear pin
    track(cell, reset_pad + 0.03, gx(6), high)
    pin(cell, "clear_b", gx(1), high, contact=False)
    # clock gates joined by a bar on the low row
    for index in (3, 4):
        n_row.gate(index, n_end, low)
    cell.box("poly", n_row.gates[3][0], low - 0.165, n_row.gates[4][1], low + 0.165)
    pad(cell, nx[4], low)
    cell.box("npc", nx[4] - 0.185, low - 0.185, nx[4] + 0.185, 2.56)
    li_line(cell, nx[4], low, clock_upper + 0.085)
    mcon(cell, nx[4], clock_upper)
    clock_pin = gx(6) + 0.22
    track(cell, clock_pad, clock_pin, clock_upper)
    pin(cell, "clock", clock_pin, clock_upper, contact=False)
    # arm gates above the others
    arm_y = 3.75
    for index in (2, 5):
        n_row.gate(index, n_end, arm_y + 0.165)
        pad(cell, gx(index), arm_y)
        cell.box("npc", gx(index) - 0.185, 3.785, gx(index) + 0.185, arm_y + 0.185)
        li_line(cell, gx(index), arm_y, arm_upper + 0.085)
        mcon(cell, gx(index), arm_upper)
    track(cell, link, gx(5), arm_upper)
    return cell


if __name__ == "__main__":
    draw.write_parts((draw_ta_receiver, draw_ta_latch, draw_ta_flag), sys.argv[1:])
