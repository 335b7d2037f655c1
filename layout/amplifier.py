from draw import SD, box, fingers, gate_contact, label, stack, tap_strip

# tail mirror rows shared by the preamplifier and stage 2, in um
RAIL_Y = 0.0
TAIL_Y = 2.0
TAIL_BUS = 5.2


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
