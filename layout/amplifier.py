from draw import SD, begin, box, fingers, gate_contact, label, mim, poly_resistor, row, stack, tap_strip

# floorplan shared by the preamplifier and stage 2, in um
RAIL_Y = 0.0
TAIL_Y = 2.0
TAIL_BUS = 5.2
DRAIN_P_BUS = 6.0
DRAIN_N_BUS = 6.8
PAIR_Y = 7.8
OUT_RISER = 9.2
HEAD = 2.08
RES_PITCH = 1.4
CAP_GAP = 2.0


def bottom_rail(edge):
    tap_strip(-edge, RAIL_Y, edge, RAIL_Y + 0.41, "psdm")
    box("met1", -edge, RAIL_Y - 0.2, edge, RAIL_Y + 0.61)
    label("VSS", "met1", -edge + 1.0, RAIL_Y + 0.2)


def tail_mirror(bias):
    # dummy, ten tail fingers, dummy, bias, dummy in one diffusion
    strips, gate_x, right = fingers(-10.0, TAIL_Y, 2.0, [1.0] * 14, [SD] * 15)
    top = TAIL_Y + 2.0
    box("nsdm", -10.0 - 0.125, TAIL_Y - 0.125, right + 0.125, top + 0.125)

    # sources and the grounded dummies to the ground plate below
    box("met1", -10.0, RAIL_Y + 0.6, right, TAIL_Y - 0.25)
    for index in [0, 1, 3, 5, 7, 9, 11, 12]:
        box("met1", strips[index] - 0.115, TAIL_Y - 0.3, strips[index] + 0.115, TAIL_Y + 0.5)
    for index in [0, 11]:
        centre = gate_contact(gate_x[index], TAIL_Y, 1.0, up=False)
        stack(gate_x[index], centre, "li", "met1")

    # tail drains up to the tail bus
    # A tail drain strap that lands on a pair source strap overlaps it and shares its via.
    pair_sources = [0.79 * 2 * step for step in range(-2, 3)] + [-3.95, 3.95]
    for index in [2, 4, 6, 8, 10]:
        box("met1", strips[index] - 0.115, top - 0.5, strips[index] + 0.115, TAIL_BUS + 0.2)
        if min(abs(strips[index] - x) for x in pair_sources) > 0.4:
            stack(strips[index], TAIL_BUS, "met1", "met2")
    box("met2", strips[2] - 0.2, TAIL_BUS - 0.2, strips[10] + 0.2, TAIL_BUS + 0.2)

    # gates, bias drain and the last dummy on one li bar
    bar = None
    for index in [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 12, 13]:
        bar = gate_contact(gate_x[index], top, 1.0)
    box("li", gate_x[1] - 0.5, bar - 0.085, gate_x[13] + 0.5, bar + 0.085)
    for index in [13, 14]:
        box("li", strips[index] - 0.085, top - 0.3, strips[index] + 0.085, bar)
    stack(strips[14] + 0.6, bar, "li", "met1")
    box("li", strips[14], bar - 0.085, strips[14] + 0.765, bar + 0.085)
    label(bias, "met1", strips[14] + 0.6, bar)

    # power-down clamp
    clamp_strips, clamp_gate, clamp_right = fingers(right + 1.0, top - 0.5, 0.5, [0.15], [SD, SD])
    box("nsdm", right + 1.0 - 0.125, top - 0.625, clamp_right + 0.125, top + 0.125)
    box("li", clamp_strips[0] - 0.085, top - 0.3, clamp_strips[0] + 0.085, bar + 0.085)
    box("met1", clamp_strips[0] - 0.115, top - 0.5, clamp_strips[0] + 0.115, top)
    box("li", gate_x[13], bar - 0.085, clamp_strips[0] + 0.085, bar + 0.085)
    box("met1", clamp_strips[1] - 0.115, RAIL_Y + 0.6, clamp_strips[1] + 0.115, top)
    centre = gate_contact(clamp_gate[0], top - 0.5, 0.15, up=False)
    box("li", clamp_gate[0] - 0.165, centre - 0.085, clamp_right + 0.9, centre + 0.085)
    stack(clamp_right + 0.8, centre, "li", "met1")
    label("PD", "met1", clamp_right + 0.8, centre)


def input_pair(width, inner_line, outer_line):
    # dummy, A A B B B B A A, dummy
    # A is xminp (outer gates, drains on the n bus), B is xminn (inner gates, drains on the p bus)
    pitch = 0.5 + SD
    x0 = -5 * pitch - SD / 2
    strips, gate_x, right = fingers(x0, PAIR_Y, width, [0.5] * 10, [SD] * 11)
    top = PAIR_Y + width
    box("nsdm", x0 - 0.125, PAIR_Y - 0.125, right + 0.125, top + 0.125)

    # sources to the tail bus, drains to the drain buses
    for index in [0, 1, 3, 5, 7, 9, 10]:
        box("met1", strips[index] - 0.115, TAIL_BUS - 0.2, strips[index] + 0.115, PAIR_Y + 0.5)
        stack(strips[index], TAIL_BUS, "met1", "met2")
    for index, bus in [(2, DRAIN_N_BUS), (8, DRAIN_N_BUS), (4, DRAIN_P_BUS), (6, DRAIN_P_BUS)]:
        box("met1", strips[index] - 0.115, bus - 0.2, strips[index] + 0.115, PAIR_Y + 0.5)
        stack(strips[index], bus, "met1", "met2")
    box("met2", strips[0] - 0.2, TAIL_BUS - 0.2, strips[10] + 0.2, TAIL_BUS + 0.2)
    box("met2", -OUT_RISER - 0.2, DRAIN_N_BUS - 0.2, strips[8] + 0.2, DRAIN_N_BUS + 0.2)
    box("met2", strips[4] - 0.2, DRAIN_P_BUS - 0.2, OUT_RISER + 0.2, DRAIN_P_BUS + 0.2)

    # end dummies tied to the tail on both sides
    for gate, left, right_strip in [(0, 0, 1), (9, 9, 10)]:
        centre = gate_contact(gate_x[gate], PAIR_Y, 0.5, up=False)
        stack(gate_x[gate], centre, "li", "met1")
        box("met1", strips[left] - 0.115, centre - 0.16, strips[right_strip] + 0.115, centre + 0.16)

    # gates on three li bars
    for index in range(1, 9):
        bar = gate_contact(gate_x[index], top, 0.5)
    for first, last in [(1, 2), (3, 6), (7, 8)]:
        box("li", gate_x[first] - 0.25, bar - 0.085, gate_x[last] + 0.25, bar + 0.085)

    # inner gates up on met2, outer gates joined on met3
    lift = bar + 0.4
    box("li", -0.165, bar, 0.165, lift)
    stack(0.0, lift, "li", "met2")
    box("met2", -0.185, lift, 0.185, inner_line)
    for x in [strips[2], strips[8]]:
        box("li", x - 0.165, bar, x + 0.165, lift)
        stack(x, lift, "li", "met1")
        box("met1", x - 0.16, lift, x + 0.16, outer_line)
        stack(x, outer_line, "met1", "met3")
    box("met3", strips[2] - 0.2, outer_line - 0.2, strips[8] + 0.2, outer_line + 0.2)


def load_stack(body, ring_y, rail_y, riser_top, ring_gap=0.7):
    rows = [ring_y + 1.5 + index * RES_PITCH for index in range(4)]
    left, right = -body / 2, body / 2
    for y in rows:
        poly_resistor(left, right, y, 0.69, HEAD)
    box("rpm", left - HEAD - 0.2, rows[0] - 0.635, right + HEAD + 0.2, rows[-1] + 0.635)
    box("npc", left - HEAD - 0.095, rows[0] - 0.44, right + HEAD + 0.095, rows[-1] + 0.44)

    # guard ring
    inner = right + HEAD + 0.6
    ring_top = rows[-1] + 0.345 + ring_gap
    tap_strip(-inner - 0.41, ring_y, inner + 0.41, ring_y + 0.41, "psdm")
    tap_strip(-inner - 0.41, ring_top, inner + 0.41, ring_top + 0.41, "psdm")
    for x in [-inner - 0.41, inner]:
        tap_strip(x, ring_y + 0.41, x + 0.41, ring_top, "psdm")
        box("met1", x, RAIL_Y, x + 0.41, ring_y + 0.41)
    box("psdm", -inner - 0.535, ring_y - 0.125, inner + 0.535, ring_top + 0.535)

    # dummies at both ends of the stack, heads on the ring
    for y in [rows[0], rows[-1]]:
        box("li", -inner, y - 0.345, left - 0.08, y + 0.345)
        box("li", right + 0.08, y - 0.345, inner, y + 0.345)

    # heads with mcon and met1
    heads = {}
    for y in rows[1:3]:
        for centre in [left - HEAD / 2 - 0.04, right + HEAD / 2 + 0.04]:
            row("mcon", 0.17, 0.36, y - 0.18, centre - 1.0, centre + 1.0)
            row("mcon", 0.17, 0.36, y + 0.18, centre - 1.0, centre + 1.0)
            box("met1", centre - 1.05, y - 0.295, centre + 1.05, y + 0.295)
            heads[(y, centre > 0)] = centre

    # xrloadn has the n drain at its left end, xrloadp the p drain at its right end, the supply up to the rail
    n_y, p_y = rows[1], rows[2]
    for x, y in [(heads[(n_y, False)], n_y), (heads[(p_y, True)], p_y)]:
        stack(x, y, "met1", "met2")
        box("met2", x, y - 0.2, OUT_RISER if x > 0 else -OUT_RISER, y + 0.2)
    for x, y in [(heads[(n_y, True)], n_y), (heads[(p_y, False)], p_y)]:
        stack(x, y, "met1", "met3")
        box("met3", x - 0.2, y, x + 0.2, rail_y + 0.2)
        stack(x, rail_y + 0.2, "met1", "met3")

    # drains rise on met3 from the pair past the loads
    for x, low, y in [(-OUT_RISER, DRAIN_N_BUS, n_y), (OUT_RISER, DRAIN_P_BUS, p_y)]:
        stack(x, low, "met2", "met3")
        stack(x, y, "met2", "met3")
        box("met3", x - 0.2, low, x + 0.2, riser_top)
    return inner, ring_top


def supply_rail(y, rail_x, well_x, well_bottom, tap_x):
    box("nwell", -well_x, well_bottom, well_x, y + 0.41 + 0.3)
    tap_strip(-tap_x, y, tap_x, y + 0.41, "nsdm")
    box("met1", -rail_x, y, rail_x, y + 0.41)
    label("VDD", "met1", -20.0, y + 0.2)


def capacitor_pair(y, side):
    for sign in [-1, 1]:
        mim(sign * CAP_GAP / 2, y, sign * (CAP_GAP / 2 + side), y + side)


def build(name, bias, edge, parts):
    begin(name)
    bottom_rail(edge)
    tail_mirror(bias)
    for part in parts:
        part()
