import sys

import draw
from draw import PFET_REACH, SD, begin, box, centred, column, fingers, gate_contact, implant, label, place, stack, \
    tap_strip, write

# unit resistor, w and l of xru* and xrr*, with its current along y
# R_REF in sylis_bias is to be drawn in the same direction.
UNIT_W = 1.41
UNIT_L = 3.14
HEAD = 2.08
SLOTS = [-0.355, 0.355]

# floorplan in um
# The replica half is the string half turned over about y = 0 and moved one column right.
PITCH = 2.2
COLUMNS = 16
LINK_INNER = 2.1
LINK_OUTER = 3.1
LEVEL_B = 5.0
LEVEL_A = 5.8
TAP_VIA = 6.3
ROW_Y = 6.8
SWITCH_W = 4.0
TRACK_Y = 12.4
TRACK_PITCH = 0.6
NTAP_Y = 16.2
BUFFER_X = -16.5
BUFFER_Y = -1.36
VDD_SPINE = -18.5
VSS_SPINE = -19.5
RIGHT_SPINE = 39.0
SINK_Y = -26.5
RAIL_Y = -28.5
SINK_L = 8.0
TAP7_DROP = 43.0
REP7_DROP = 44.2
SINK_DRAIN_X = 37.6
DROP_Y = -23.7

# code lines from the switch row outwards
TRACKS = ["code0_t", "code0_b", "code1_t", "code1_b", "code2_t", "code2_b"]


def column_x(index):
    return index * PITCH


def unit(x):
    half = UNIT_W / 2
    body = UNIT_L / 2
    box("poly", x - half, -body - HEAD, x + half, body + HEAD)
    box("polyres", x - half, -body, x + half, body)
    for sign in [-1, 1]:
        for offset in SLOTS:
            box("licon", x + offset - 0.095, sign * body, x + offset + 0.095, sign * (body + 2.0))
            column("mcon", 0.17, 0.36, x + offset, body + 0.1 if sign > 0 else -body - HEAD + 0.1,
                   body + HEAD - 0.1 if sign > 0 else -body - 0.1)
        box("li", x - half, sign * (body - 0.08), x + half, sign * (body + HEAD))
        box("met1", x - 0.6, sign * (body + 0.05), x + 0.6, sign * (body + HEAD))


def link(x0, x1, y, heads):
    box("met2", x0 - 0.15, y - 0.15, x1 + 0.15, y + 0.15)
    for x in heads:
        stack(x, y, "met1", "met2")


def switch_pair(centre):
    # left gate code*_t, right gate code*_b, contacts staggered so both fit on top
    strips, gate_x, right = fingers(centre - 0.585, ROW_Y, SWITCH_W, [0.15, 0.15], [SD] * 3)
    top = ROW_Y + SWITCH_W
    implant("psdm", strips[0] - SD / 2, ROW_Y, right, top)
    reaches = [PFET_REACH, PFET_REACH + 0.48]
    for x, reach in zip(gate_x, reaches):
        box("poly", x - 0.075, top, x + 0.075, top + reach)
        box("poly", x - 0.135, top + reach - 0.165, x + 0.135, top + reach + 0.165)
        centred("licon", x, top + reach, 0.17, 0.17)
        centred("li", x, top + reach, 0.33, 0.17)
        centred("mcon", x, top + reach, 0.17, 0.17)
        centred("met1", x, top + reach, 0.23, 0.32)
    box("npc", gate_x[0] - 0.185, top + reaches[0] - 0.185, gate_x[1] + 0.185, top + reaches[1] + 0.185)
    return strips, gate_x, [top + reach for reach in reaches]


def gate_riser(x, y0, track):
    y = TRACK_Y + TRACKS.index(track) * TRACK_PITCH
    box("met1", x - 0.115, y0, x + 0.115, y)
    stack(x, y, "met1", "met2")


def strip_down(x, y):
    box("met1", x - 0.115, y - 0.15, x + 0.115, ROW_Y + 0.5)


def level(x0, x1, y):
    box("met1", min(x0, x1) - 0.15, y - 0.15, max(x0, x1) + 0.15, y + 0.15)


def string_half():
    # units u1..u7 in the odd columns, snaked: even taps on top, odd taps below
    for k in range(1, 8):
        unit(column_x(2 * k - 1))

    # switch row above: level 0 over every fourth column, levels 1 and 2 between
    level0 = [switch_pair(column_x(4 * j + 2)) for j in range(4)]
    level1 = [switch_pair(column_x(4)), switch_pair(column_x(12))]
    level2 = switch_pair(column_x(8))

    # even taps over the top links, odd taps on met3 risers from the bottom links
    for j, (strips, gates, contacts) in enumerate(level0):
        left, right = strips[0], strips[2]
        first = column_x(4 * j - 1) if j else column_x(1)
        heads = [column_x(4 * j - 1), column_x(4 * j + 1)] if j else [column_x(1)]
        link(first, left, LINK_OUTER, heads)
        box("met2", left - 0.15, LINK_OUTER, left + 0.15, TAP_VIA)
        strip_down(left, TAP_VIA)
        stack(left, TAP_VIA, "met1", "met2")

        heads = [column_x(4 * j + 1), column_x(4 * j + 3)] if j < 3 else [column_x(13)]
        link(heads[0], max(right, heads[-1]), -LINK_INNER, heads)
        stack(right, -LINK_INNER, "met2", "met3")
        box("met3", right - 0.15, -LINK_INNER, right + 0.15, TAP_VIA)
        strip_down(right, TAP_VIA)
        stack(right, TAP_VIA, "met1", "met3")

    # level nets below the row, level 0 outputs on A and level 1 outputs on B
    for (strips, gates, contacts), targets in zip(level0, [level1[0][0][0], level1[0][0][2],
                                                          level1[1][0][0], level1[1][0][2]]):
        strip_down(strips[1], LEVEL_A)
        strip_down(targets, LEVEL_A)
        level(strips[1], targets, LEVEL_A)
    for (strips, gates, contacts), target in zip(level1, [level2[0][0], level2[0][2]]):
        strip_down(strips[1], LEVEL_B)
        strip_down(target, LEVEL_B)
        level(strips[1], target, LEVEL_B)
    vth = level2[0][1]
    strip_down(vth, LEVEL_B - 0.6)

    # gates up to their code tracks
    for pairs, code in [(level0, "code0"), (level1, "code1"), ([level2], "code2")]:
        for strips, gates, contacts in pairs:
            gate_riser(gates[0], contacts[0], code + "_t")
            gate_riser(gates[1], contacts[1], code + "_b")

    # n-well and its tap
    west = column_x(2) - 0.585 - 0.4
    east = column_x(14) + 0.585 + 0.4
    box("nwell", west, ROW_Y - 0.3, east, NTAP_Y + 0.41 + 0.3)
    tap_strip(west + 0.2, NTAP_Y, east - 0.2, NTAP_Y + 0.41, "nsdm")
    return vth


def array():
    half = UNIT_W / 2
    reach = UNIT_L / 2 + HEAD
    west, east = column_x(0) - half, column_x(COLUMNS - 1) + half
    box("rpm", west - 0.29, -reach - 0.2, east + 0.29, reach + 0.2)
    box("npc", west - 0.095, -reach - 0.095, east + 0.095, reach + 0.095)

    # dummy units at both ends, heads to the side taps
    for index, strip in [(0, west - 0.6 - 0.41), (COLUMNS - 1, east + 0.6)]:
        unit(column_x(index))
        tap_strip(strip, -reach, strip + 0.41, reach, "psdm")
        for sign in [-1, 1]:
            box("li", min(strip, column_x(index)), sign * (UNIT_L / 2 + 0.3), max(strip + 0.41, column_x(index)),
                sign * (UNIT_L / 2 + HEAD - 0.3))
    box("psdm", west - 1.135, -reach - 0.3, east + 1.135, reach + 0.3)
    return west - 1.01, east + 1.01


def tracks():
    # each set of tracks ends the same distance past its own tree
    for sign, end in [(1, column_x(14) + 1.6), (-1, column_x(15) + 1.6)]:
        for index in range(len(TRACKS)):
            y = sign * (TRACK_Y + index * TRACK_PITCH)
            box("met2", riser_x(index) - 0.15, y - 0.15, end, y + 0.15)
            stack(riser_x(index), y, "met2", "met3")


def riser_x(index):
    # risers rise from each buffer's output, in the row's order b0 t0 b1 t1 b2 t2
    order = ["code0_b", "code0_t", "code1_b", "code1_t", "code2_b", "code2_t"]
    return BUFFER_X + 1.38 * order.index(TRACKS[index]) + 0.935


def buffers():
    for index in range(6):
        place("sky130_fd_sc_hd__inv_1", BUFFER_X + 1.38 * index, BUFFER_Y)
    low, high = BUFFER_Y + 1.19, BUFFER_Y + 1.6
    for bit in range(3):
        first = BUFFER_X + 1.38 * 2 * bit
        second = first + 1.38
        stack(first + 0.485, low, "li", "met1")
        label(f"CODE{bit}", "met1", first + 0.485, low, 0.23, 0.3)

        # first output to the second input, and each output up to its riser
        stack(first + 0.935, high, "li", "met3")
        box("met2", first + 0.935 - 0.15, high - 0.15, second + 0.485 + 0.15, high + 0.15)
        box("met2", second + 0.485 - 0.185, low, second + 0.485 + 0.185, high + 0.15)
        stack(second + 0.485, low, "li", "met2")
        stack(second + 0.935, BUFFER_Y + 2.15, "li", "met3")

    for index in range(len(TRACKS)):
        x = riser_x(index)
        y = TRACK_Y + index * TRACK_PITCH
        box("met3", x - 0.15, -y, x + 0.15, y)

    # well and substrate taps beside the row
    west = BUFFER_X - 1.4
    box("nwell", west, BUFFER_Y + 1.305, BUFFER_X, BUFFER_Y + 2.91)
    tap_strip(west + 0.3, BUFFER_Y + 1.7, west + 0.71, BUFFER_Y + 2.3, "nsdm")
    box("met1", west + 0.3, BUFFER_Y + 2.3, west + 0.71, BUFFER_Y + 2.5)
    tap_strip(west + 0.3, BUFFER_Y + 0.3, west + 0.71, BUFFER_Y + 0.8, "psdm")
    box("met1", west + 0.3, BUFFER_Y + 0.1, west + 0.71, BUFFER_Y + 0.3)
    box("met1", VDD_SPINE - 0.2, BUFFER_Y + 2.48, BUFFER_X, BUFFER_Y + 2.96)
    box("met1", VSS_SPINE - 0.2, BUFFER_Y - 0.24, BUFFER_X, BUFFER_Y + 0.24)


def sink():
    # dummy, diode, sink, sink dummy, dummy in one diffusion, two fingers each so every drain sits between sources
    gates = [SINK_L] * 8
    x0 = SINK_DRAIN_X - (6 * SD + 6 * SINK_L + SD / 2)
    strips, gate_x, right = fingers(x0, SINK_Y, 2.0, gates, [SD] * 9)
    top = SINK_Y + 2.0
    box("nsdm", x0 - 0.125, SINK_Y - 0.125, right + 0.125, top + 0.125)

    # ground plate with the tap rail under it
    # a rail on the 0.1 um grid keeps its contact row on the grid
    east = round(right + 0.1, 1)
    tap_strip(VSS_SPINE - 0.5, RAIL_Y, east, RAIL_Y + 0.41, "psdm")
    box("met1", VSS_SPINE - 0.5, RAIL_Y - 0.2, east, SINK_Y - 0.25)
    for index in [0, 1, 3, 5, 7, 8]:
        box("met1", strips[index] - 0.115, SINK_Y - 0.3, strips[index] + 0.115, SINK_Y + 0.5)
    for index in [0, 5, 6, 7]:
        centre = gate_contact(gate_x[index], SINK_Y, SINK_L, up=False)
        stack(gate_x[index], centre, "li", "met1")

    # mirror gates and the diode drain on one li bar
    for index in [1, 2, 3, 4]:
        bar = gate_contact(gate_x[index], top, SINK_L)
    box("li", gate_x[0] - SINK_L / 2, bar - 0.085, gate_x[4] + SINK_L / 2, bar + 0.085)
    box("li", strips[2] - 0.085, top - 0.3, strips[2] + 0.085, bar)
    stack(strips[2] + 1.0, bar, "li", "met1")
    label("IB_DAC", "met1", strips[2] + 1.0, bar, 0.23, 0.3)

    # drains of the sink and its dummy up to their drops, the sink's on met3 above the dummy's
    for index, drop, y, layer in [(4, TAP7_DROP, DROP_Y + 1.0, "met3"), (6, REP7_DROP, DROP_Y, "met4")]:
        x = strips[index]
        box("met1", x - 0.115, top - 0.5, x + 0.115, y)
        stack(x, y, "met1", layer)
        box(layer, x - 0.3, y - 0.3, drop + 0.3, y + 0.3)
    stack(TAP7_DROP, DROP_Y + 1.0, "met3", "met4")

    # power-down clamp at the diode end
    clamp_x = x0 - 1.0 - (2 * SD + 1.0)
    clamp_strips, clamp_gate, clamp_right = fingers(clamp_x, top - 0.42, 0.42, [1.0], [SD, SD])
    box("nsdm", clamp_x - 0.125, top - 0.545, clamp_right + 0.125, top + 0.125)
    box("li", clamp_strips[1] - 0.085, top - 0.3, clamp_strips[1] + 0.085, bar + 0.085)
    box("li", clamp_strips[1] - 0.085, bar - 0.085, gate_x[0], bar + 0.085)
    box("met1", clamp_strips[0] - 0.115, SINK_Y - 0.25, clamp_strips[0] + 0.115, top)
    box("met1", clamp_strips[1] - 0.115, top - 0.46, clamp_strips[1] + 0.115, top + 0.04)
    centre = gate_contact(clamp_gate[0], top - 0.42, 1.0, up=False, reach=0.6)
    stack(clamp_gate[0], centre, "li", "met1")
    label("PD", "met1", clamp_gate[0], centre, 0.23, 0.3)


def supplies(left_tap, right_tap):
    # VDD spine to both well taps and the buffer rail
    box("met2", VDD_SPINE - 0.2, -NTAP_Y - 0.41, VDD_SPINE + 0.2, NTAP_Y + 0.41)
    for sign in [-1, 1]:
        y = sign * (NTAP_Y + 0.205)
        box("met1", VDD_SPINE - 0.2, y - 0.205, column_x(3), y + 0.205)
        stack(VDD_SPINE, y, "met1", "met2")
    stack(VDD_SPINE, BUFFER_Y + 2.72, "met1", "met2")
    label("VDD", "met1", VDD_SPINE, NTAP_Y + 0.205)

    # VSS from the buffer rail and the array taps down to the sink plate
    box("met1", BUFFER_X, BUFFER_Y - 0.24, left_tap + 0.41, BUFFER_Y + 0.24)
    box("met2", VSS_SPINE - 0.2, RAIL_Y, VSS_SPINE + 0.2, BUFFER_Y + 0.2)
    stack(VSS_SPINE, BUFFER_Y, "met1", "met2")
    stack(VSS_SPINE, RAIL_Y + 0.2, "met1", "met2")
    box("met1", right_tap, -0.2, RIGHT_SPINE + 0.2, 0.2)
    stack(RIGHT_SPINE, 0.0, "met1", "met2")
    box("met2", RIGHT_SPINE - 0.2, RAIL_Y, RIGHT_SPINE + 0.2, 0.0)
    stack(RIGHT_SPINE, RAIL_Y + 0.2, "met1", "met2")
    label("VSS", "met1", VSS_SPINE, RAIL_Y + 0.2)


def build():
    begin("sylis_dac")

    # string half, then the replica half as its copy turned over and moved one column
    start = len(draw.cell.polygons)
    vth = string_half()
    for polygon in draw.cell.polygons[start:]:
        copy = polygon.copy()
        copy.mirror((0, 0), (1, 0))
        copy.translate(PITCH, 0)
        draw.cell.add(copy)
    label("SENSE_P", "met2", column_x(1), LINK_OUTER)
    label("SENSE_N", "met2", column_x(2), -LINK_OUTER)
    label("VTH", "met1", vth, LEVEL_B - 0.5, 0.23, 0.3)
    label("SNP", "met1", vth + PITCH, -LEVEL_B + 0.5, 0.23, 0.3)

    # code 7 nets round the right side of the trees down to the sink row
    for x, y, drop in [(column_x(14) + 0.44, -LINK_INNER, TAP7_DROP), (column_x(15) + 0.44, LINK_INNER, REP7_DROP)]:
        stack(x, y, "met3", "met4")
        box("met4", x - 0.3, y - 0.3, drop + 0.3, y + 0.3)
        box("met4", drop - 0.3, DROP_Y + (1.0 if drop == TAP7_DROP else 0.0), drop + 0.3, y)

    left_tap, right_tap = array()
    tracks()
    buffers()
    sink()
    supplies(left_tap, right_tap)


if __name__ == "__main__":
    build()
    write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/sylis_dac.gds")
