import math
import sys

from draw import PFET_REACH, SD, begin, box, centred, fingers, gate_contact, implant, label, place, stack, tap_strip, \
    write

# floorplan in um. Each half mirrors the other with the p and n sides exchanged, and every
# matched pair is split over two rows that swap sides (common centroid).
EDGE = 9.4
SIDE_STRAP = 9.15
LCLK_RISER = 8.4
TAIL_Y = 1.4
LCLK_BUS = 1.04
TAIL_BUS = 2.85
PAIR_PITCH = 1.29
PAIR_W = 4.0
PAIR1_Y = 4.0
PAIR2_Y = 10.2
CROSS_PITCH = 0.79
CROSS_X = 2.6
NCROSS1_Y = 15.65
NCROSS2_Y = 18.5
PCROSS1_Y = 21.35
PCROSS2_Y = 23.7
PRECHARGE_Y = 26.7
ROW_Y = 28.1
TRACK = 0.55
LINK_Y = [-2.5, -3.3, -4.1, -4.9]
STRIP_Y = [LINK_Y[0] + 0.8, LINK_Y[-1] - 0.8]

# signal risers on met3, inner to outer, with the two sides of each pair exchanged on the right
LEFT = {"dp": -4.8, "dn": -5.7, "op": -6.6, "on": -7.5}
RIGHT = {"dn": 4.8, "dp": 5.7, "on": 6.6, "op": 7.5}


def riser(net, side):
    return (LEFT if side < 0 else RIGHT)[net]


def drop(x, y0, y1, width=0.23):
    box("met1", x - width / 2, y0, x + width / 2, y1)


def run(y, x0, x1, width=0.2):
    box("met2", x0, y - width / 2, x1, y + width / 2)


def to_riser(x, y, net, side):
    stack(x, y, "met1", "met2")
    target = riser(net, side)
    run(y, x, target)
    stack(target, y, "met2", "met3")


def gate_bar(gates, length, edge, up, contact_x, reach=0.3):
    # fingers joined by a poly bar past their ends, contacted clear of the drain strips
    sign = 1 if up else -1
    low, high = min(gates) - length / 2, max(gates) + length / 2
    low, high = min(low, contact_x - 0.165), max(high, contact_x + 0.165)
    box("poly", low, edge + sign * 0.13, high, edge + sign * 0.3)
    centre = edge + sign * reach
    centred("poly", contact_x, centre, 0.33, 0.27)
    centred("licon", contact_x, centre, 0.17, 0.17)
    centred("npc", contact_x, centre, 0.37, 0.37)
    centred("li", contact_x, centre, 0.33, 0.17)
    stack(contact_x, centre, "li", "met2")
    return centre


def rails():
    tap_strip(-EDGE, 0.0, EDGE, 0.41, "psdm")
    box("met1", -EDGE, -0.2, EDGE, 0.61)
    label("VSS", "met1", -EDGE + 1.0, 0.2)
    for sign in [-1, 1]:
        box("met1", sign * SIDE_STRAP - 0.2, STRIP_Y[-1] - 0.405, sign * SIDE_STRAP + 0.2, ROW_Y + 3.51)


def tail():
    # two fingers around a shared drain on the axis
    strips, gate_x, right = fingers(-CROSS_PITCH - SD / 2, TAIL_Y, 1.0, [0.5, 0.5], [SD] * 3)
    implant("nsdm", strips[0] - SD / 2, TAIL_Y, right, TAIL_Y + 1.0)
    for x in [strips[0], strips[2]]:
        drop(x, 0.5, TAIL_Y + 0.5)

    # clock from below, out to a riser at each edge
    box("poly", gate_x[0] - 0.25, TAIL_Y - 0.3, gate_x[1] + 0.25, TAIL_Y - 0.13)
    centre = TAIL_Y - 0.36
    centred("poly", 0.0, centre, 0.33, 0.27)
    centred("licon", 0.0, centre, 0.17, 0.17)
    centred("npc", 0.0, centre, 0.37, 0.37)
    centred("li", 0.0, centre, 0.33, 0.17)
    stack(0.0, centre, "li", "met2")
    run(LCLK_BUS, -LCLK_RISER, LCLK_RISER, 0.3)
    label("LCLK", "met2", -3.0, LCLK_BUS)
    for sign in [-1, 1]:
        box("met2", sign * LCLK_RISER - 0.15, LCLK_BUS, sign * LCLK_RISER + 0.15, PRECHARGE_Y + 0.92)


def pair_row(y, left, gates_up):
    # dummy, two fingers of one device, two of the other, dummy, all sources on the tail
    strips, gate_x, right = fingers(-3 * PAIR_PITCH - SD / 2, y, PAIR_W, [1.0] * 6, [SD] * 7)
    implant("nsdm", strips[0] - SD / 2, y, right, y + PAIR_W)
    edge = y if gates_up else y + PAIR_W

    # end dummies tied to the tail on the far side from the active gates
    for gate, outer, inner in [(0, 0, 1), (5, 6, 5)]:
        centre = gate_contact(gate_x[gate], edge, 1.0, up=not gates_up)
        stack(gate_x[gate], centre, "li", "met1")
        low, high = sorted((strips[outer], strips[inner]))
        box("met1", low - 0.115, centre - 0.16, high + 0.115, centre + 0.16)
        for x in [low, high]:
            drop(x, min(centre, y), max(centre, y + PAIR_W))

    # active gates on one li bar per side
    bars = {}
    for side, first, last in [(-1, 1, 2), (1, 3, 4)]:
        for index in [first, last]:
            bar = gate_contact(gate_x[index], y + PAIR_W if gates_up else y, 1.0, up=gates_up)
        box("li", gate_x[first] - 0.5, bar - 0.085, gate_x[last] + 0.5, bar + 0.085)
        bars[side] = bar

    # drains to the risers, on the side away from the gates
    for side in [-1, 1]:
        net = left if side < 0 else {"dp": "dn", "dn": "dp"}[left]
        x = side * PAIR_PITCH
        track = y - 0.55 if gates_up else y + PAIR_W + 0.45
        drop(x, min(track, y + 1.0), max(track, y + PAIR_W - 1.0))
        to_riser(x, track, net, side)
    return strips, gate_x, bars


def input_pair():
    # xminp (dp) on the left of the first row and the right of the second
    strips, gate_x, low_bars = pair_row(PAIR1_Y, "dp", True)
    strips, gate_x, high_bars = pair_row(PAIR2_Y, "dn", False)

    # sources and the tail device's drain on continuous met1, joined by the tail bus
    for x in [0.0] + [sign * PAIR_PITCH * k for sign in [-1, 1] for k in [2, 3]]:
        drop(x, TAIL_BUS if x else TAIL_Y + 0.5, PAIR2_Y + PAIR_W)
        stack(x, TAIL_BUS, "met1", "met2")
    box("met2", -3 * PAIR_PITCH - 0.185, TAIL_BUS - 0.1, 3 * PAIR_PITCH + 0.185, TAIL_BUS + 0.1)

    # INP and INN cross between the rows on met2
    low, high = low_bars[-1], high_bars[-1]
    first, second = low + TRACK, high - TRACK
    outer, inner = 1.5 * PAIR_PITCH, 0.5 * PAIR_PITCH
    for x, y0, y1, bar_y in [(-outer, low, first, low), (inner, first, high, high),
                             (outer, low, second, low), (-inner, second, high, high)]:
        stack(x, bar_y, "li", "met1")
        drop(x, min(y0, y1), max(y0, y1))
    for x0, x1, y in [(-outer, inner, first), (-inner, outer, second)]:
        stack(x0, y, "met1", "met2")
        stack(x1, y, "met1", "met2")
        run(y, x0, x1)

    # A crossing cannot be mirrored, and unguarded the lower track sees the tail bus and the upper one
    # the drain runs above the second row. A tail guard outside each track gives both the same neighbour.
    for y in [low + 0.1, high - 0.1]:
        stack(0.0, y, "met1", "met2")
        run(y, -outer - 0.185, outer + 0.185)

    label("INP", "met2", -0.6 * PAIR_PITCH, first, 0.3, 0.2)
    label("INN", "met2", 0.6 * PAIR_PITCH, second, 0.3, 0.2)


def ncross_row(y, left_net):
    # one island a side, source dp or dn at both ends, drain in the middle
    for side in [-1, 1]:
        drain = left_net if side < 0 else {"op": "on", "on": "op"}[left_net]
        gate = {"op": "on", "on": "op"}[drain]
        source = {"op": "dp", "on": "dn"}[drain]
        centre_x = side * CROSS_X
        strips, gate_x, right = fingers(centre_x - CROSS_PITCH - SD / 2, y, 1.0, [0.5, 0.5], [SD] * 3)
        implant("nsdm", strips[0] - SD / 2, y, right, y + 1.0)
        contact_x = centre_x + side * (CROSS_PITCH + 0.55)
        gate_y = gate_bar(gate_x, 0.5, y + 1.0, True, contact_x)
        run(gate_y, contact_x, riser(gate, side))
        stack(riser(gate, side), gate_y, "met2", "met3")

        # drain up past the gate track, sources down to the track below
        drain_y = gate_y + TRACK
        drop(centre_x, y + 0.5, drain_y)
        to_riser(centre_x, drain_y, drain, side)
        source_y = y - 0.45
        for x in [strips[0], strips[2]]:
            drop(x, source_y, y + 0.5)
            stack(x, source_y, "met1", "met2")
        run(source_y, min(strips[0], strips[2], riser(source, side)), max(strips[0], strips[2], riser(source, side)))
        stack(riser(source, side), source_y, "met2", "met3")


def pcross_row(y, left_net, gates_up):
    # one diffusion, VDD strips at both ends and on the axis
    strips, gate_x, right = fingers(-2 * CROSS_PITCH - SD / 2, y, 1.0, [0.5] * 4, [SD] * 5)
    implant("psdm", strips[0] - SD / 2, y, right, y + 1.0)
    for x in [strips[0], strips[2], strips[4]]:
        drop(x, y + 0.5, ROW_Y)
    edge = y + 1.0 if gates_up else y
    for side in [-1, 1]:
        drain = left_net if side < 0 else {"op": "on", "on": "op"}[left_net]
        gate = {"op": "on", "on": "op"}[drain]
        pair = gate_x[:2] if side < 0 else gate_x[2:]
        contact_x = side * (2 * CROSS_PITCH + 0.62)
        gate_y = gate_bar(pair, 0.5, edge, gates_up, contact_x, PFET_REACH if gates_up else 0.3)
        run(gate_y, contact_x, riser(gate, side))
        stack(riser(gate, side), gate_y, "met2", "met3")
        x = side * CROSS_PITCH
        drain_y = y - 0.45 if gates_up else y + 1.45
        drop(x, min(drain_y, y + 0.5), max(drain_y, y + 0.5))
        to_riser(x, drain_y, drain, side)


def precharge():
    # dp, VDD, op on the left, mirrored on the right, both gates on LCLK
    for side in [-1, 1]:
        outer, inner = ("dp", "op") if side < 0 else ("dn", "on")
        start = side * 2.02 - SD / 2 if side < 0 else 1.14 - SD / 2
        strips, gate_x, right = fingers(start, PRECHARGE_Y, 0.5, [0.15, 0.15], [SD] * 3)
        implant("psdm", strips[0] - SD / 2, PRECHARGE_Y, right, PRECHARGE_Y + 0.5)
        outer_x = strips[0] if side < 0 else strips[2]
        inner_x = strips[2] if side < 0 else strips[0]
        for x, net, y in [(inner_x, inner, PRECHARGE_Y - 1.0), (outer_x, outer, PRECHARGE_Y - 0.45)]:
            drop(x, y, PRECHARGE_Y + 0.25)
            to_riser(x, y, net, side)
        contact_x = side * 2.52
        clock_y = gate_bar(gate_x, 0.15, PRECHARGE_Y + 0.5, True, contact_x, PFET_REACH)
        run(clock_y, side * LCLK_RISER, contact_x)


def cross_links():
    # Each net's two risers are joined on met4 below the cell, with the outputs outside the inner nodes.
    # A ground strip on met1, met2 and met4 lies at the same distance outside each outer link, and every
    # riser runs under both, so that op's link and on's see the same surroundings. Without the upper strip
    # op's link alone sees the cell and LCLK's bus.
    bottom = STRIP_Y[-1] - 0.25
    for net, y, top in [("op", LINK_Y[0], ROW_Y + 1.8), ("dp", LINK_Y[1], PRECHARGE_Y - 0.45),
                        ("dn", LINK_Y[2], PRECHARGE_Y - 0.45), ("on", LINK_Y[3], ROW_Y + 1.8)]:
        for side in [-1, 1]:
            x = riser(net, side)
            box("met3", x - 0.15, bottom, x + 0.15, top)
            stack(x, y, "met3", "met4")
        box("met4", riser(net, -1), y - 0.15, riser(net, 1), y + 0.15)
    for y in STRIP_Y:
        tap_strip(-EDGE, y - 0.205, EDGE, y + 0.205, "psdm")
        box("met1", -EDGE, y - 0.405, EDGE, y + 0.405)
        box("met2", -SIDE_STRAP, y - 0.15, SIDE_STRAP, y + 0.15)
        box("met4", -SIDE_STRAP, y - 0.15, SIDE_STRAP, y + 0.15)
        for sign in [-1, 1]:
            stack(sign * SIDE_STRAP, y, "met1", "met4")


def well():
    box("nwell", -3.7, PCROSS1_Y - 0.18, 3.7, ROW_Y + 1.415)


def logic_row():
    # row turned over so that VPWR sits on the latch's n-well; taps at both ends and on the axis
    top = ROW_Y + 2.72
    place("sky130_fd_sc_hd__tapvpwrvgnd_1", -3.45, top, mirror=True)
    place("sky130_fd_sc_hd__inv_1", -2.99, top, mirror=True)
    place("sky130_fd_sc_hd__nor2_1", -0.23, top, rotation=math.pi)
    place("sky130_fd_sc_hd__tapvpwrvgnd_1", -0.23, top, mirror=True)
    place("sky130_fd_sc_hd__nor2_1", 0.23, top, mirror=True)
    place("sky130_fd_sc_hd__inv_1", 2.99, top, rotation=math.pi)
    place("sky130_fd_sc_hd__tapvpwrvgnd_1", 2.99, top, mirror=True)

    box("met1", -3.45, ROW_Y - 0.24, 3.45, ROW_Y + 0.24)
    label("VDD", "met1", -1.5, ROW_Y)
    tap_strip(-EDGE, top + 0.38, EDGE, top + 0.79, "psdm")
    box("met1", -EDGE, top - 0.24, EDGE, top + 0.79)

    # pins in the turned row: inputs at 1.52 above VPWR, nor2 output at 0.56
    pin_y, out_y = ROW_Y + 1.52, ROW_Y + 0.56
    for side in [-1, 1]:
        net = "op" if side < 0 else "on"
        x = side * 2.505
        stack(x, pin_y, "li", "met2")
        run(pin_y, riser(net, side), x)
        stack(riser(net, side), pin_y, "met2", "met3")

        # inverter output to the nor2 A input
        spine, nor_a = side * 2.055, side * 1.35
        centred("mcon", spine, pin_y, 0.17, 0.17)
        stack(nor_a, pin_y, "li", "met1")
        box("met1", min(spine, nor_a) - 0.115, pin_y - 0.145, max(spine, nor_a) + 0.115, pin_y + 0.145)

    # qb on met2 and DEC on met3 cross between the nor2 gates
    middle = (pin_y + out_y) / 2
    stack(-0.49, out_y, "li", "met2")
    stack(0.49, pin_y, "li", "met2")
    box("met2", -0.59, out_y, -0.39, middle + 0.1)
    box("met2", -0.59, middle - 0.1, 0.59, middle + 0.1)
    box("met2", 0.39, middle - 0.1, 0.59, pin_y)
    stack(0.49, out_y, "li", "met3")
    stack(-0.49, pin_y, "li", "met3")
    box("met3", 0.24, out_y, 0.74, middle)
    box("met3", -0.74, middle - 0.25, 0.74, middle + 0.25)
    box("met3", -0.74, middle, -0.24, pin_y)
    label("DEC", "met3", 0.0, middle, 0.3, 0.3)


def build():
    begin("sylis_latch")
    rails()
    tail()
    input_pair()
    ncross_row(NCROSS1_Y, "op")
    ncross_row(NCROSS2_Y, "on")
    pcross_row(PCROSS1_Y, "op", True)
    pcross_row(PCROSS2_Y, "on", False)
    precharge()
    cross_links()
    well()
    logic_row()


if __name__ == "__main__":
    build()
    write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/sylis_latch.gds")
