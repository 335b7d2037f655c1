import sys
from pathlib import Path

import gdstk

# input capacitor side in um, equal to w and l of xcinp and xcinn
CAP_SIDE = 27.4

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20), "polyres": (66, 13),
    "capm": (89, 44), "boundary": (235, 4),
}
PINS = {"li": (67, 16, 5), "met1": (68, 16, 5), "met2": (69, 16, 5), "met3": (70, 16, 5)}

GRID = 0.005
SD = 0.29

# A pfet's poly contact must clear its p+ diffusion by 0.235 um (licon.9 with psdm.5a).
PFET_REACH = 0.32

cell = gdstk.Cell("sylis_preamp")


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    number, kind = LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=kind))


def centred(layer, x, y, width, height):
    x, y = snap(x), snap(y)
    box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def label(text, layer, x, y, width=0.3, height=0.3):
    number, pin, kind = PINS[layer]
    box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    cell.add(gdstk.rectangle((snap(x - width / 2), snap(y - height / 2)), (snap(x + width / 2), snap(y + height / 2)),
                             layer=number, datatype=pin))
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=kind))


# via stacks

PAD = {"li": (0.33, 0.17), "met1": (0.32, 0.32), "met2": (0.37, 0.37), "met3": (0.5, 0.5), "met4": (0.5, 0.5)}
CUT = {"li": ("mcon", 0.17), "met1": ("via", 0.15), "met2": ("via2", 0.2), "met3": ("via3", 0.2)}
ORDER = ["li", "met1", "met2", "met3", "met4"]


def stack(x, y, low, high):
    levels = ORDER[ORDER.index(low):ORDER.index(high) + 1]
    for level in levels:
        centred(level, x, y, *PAD[level])
    for level in levels[:-1]:
        cut, side = CUT[level]
        centred(cut, x, y, side, side)


def column(cut, side, pitch, x, y0, y1):
    count = max(1, int((y1 - y0 - side) / pitch + 1e-6) + 1)
    start = (y0 + y1) / 2 - (count - 1) * pitch / 2
    for index in range(count):
        centred(cut, x, start + index * pitch, side, side)


def row(cut, side, pitch, y, x0, x1):
    count = max(1, int((x1 - x0 - side) / pitch + 1e-6) + 1)
    start = (x0 + x1) / 2 - (count - 1) * pitch / 2
    for index in range(count):
        centred(cut, start + index * pitch, y, side, side)


# transistor rows

def fingers(x0, y0, width, gates, strips):
    x, strip_x, gate_x = x0, [], []
    for index, length in enumerate(gates):
        strip_x.append(x + strips[index] / 2)
        x += strips[index]
        gate_x.append(x + length / 2)
        x += length
    strip_x.append(x + strips[-1] / 2)
    x += strips[-1]
    box("diff", x0, y0, x, y0 + width)
    for centre, length in zip(gate_x, gates):
        box("poly", centre - length / 2, y0 - 0.13, centre + length / 2, y0 + width + 0.13)
    for centre in strip_x:
        contacts(centre, y0, y0 + width)
    return strip_x, gate_x, x


def contacts(x, y0, y1):
    column("licon", 0.17, 0.34, x, y0 + 0.06, y1 - 0.06)
    # li and met1 reach past the last licon, and past the diffusion on a narrow strip
    low, high = (y0 + y1) / 2 - 0.165, (y0 + y1) / 2 + 0.165
    count = max(1, int((y1 - y0 - 0.12 - 0.17) / 0.34 + 1e-6) + 1)
    low = min(low, (y0 + y1) / 2 - (count - 1) * 0.17 - 0.165)
    high = max(high, (y0 + y1) / 2 + (count - 1) * 0.17 + 0.165)
    box("li", x - 0.085, low, x + 0.085, high)
    column("mcon", 0.17, 0.36, x, low + 0.06, high - 0.06)
    box("met1", x - 0.115, low, x + 0.115, high)
    return low, high


def gate_contact(x, edge, length, up=True, reach=0.275):
    sign = 1 if up else -1
    centre = edge + sign * reach
    if length >= 0.33:
        box("poly", x - length / 2, edge, x + length / 2, centre + sign * 0.165)
    else:
        box("poly", x - length / 2, edge, x + length / 2, edge + sign * 0.13)
        box("poly", x - 0.135, edge + sign * 0.11, x + 0.135, centre + sign * 0.165)
    centred("licon", x, centre, 0.17, 0.17)
    centred("npc", x, centre, 0.37, 0.37)
    centred("li", x, centre, max(length, 0.33), 0.17)
    return centre


def implant(layer, x0, y0, x1, y1, margin=0.125):
    box(layer, x0 - margin, y0 - margin, x1 + margin, y1 + margin)


def tap_strip(x0, y0, x1, y1, kind):
    box("tap", x0, y0, x1, y1)
    implant(kind, x0, y0, x1, y1)
    if x1 - x0 > y1 - y0:
        row("licon", 0.17, 0.34, (y0 + y1) / 2, x0 + 0.12, x1 - 0.12)
        row("mcon", 0.17, 0.36, (y0 + y1) / 2, x0 + 0.12, x1 - 0.12)
    else:
        column("licon", 0.17, 0.34, (x0 + x1) / 2, y0 + 0.12, y1 - 0.12)
        column("mcon", 0.17, 0.36, (x0 + x1) / 2, y0 + 0.12, y1 - 0.12)
    box("li", x0, y0, x1, y1)
    box("met1", x0, y0, x1, y1)


# floorplan in um, mirrored about x = 0 wherever the two halves match
EDGE = 31.6
RAIL_Y = 0.0
TAIL_Y = 2.0
TAIL_BUS = 5.2
OUTP_BUS = 6.0
OUTN_BUS = 6.8
PAIR_Y = 7.8
GN_LINE = 16.3
GP_LINE = 17.1
RING_Y = 18.0
RES_PITCH = 1.4
AZ1_TRACK = 25.5
NFET_Y = 26.6
STACK_Y = 27.3
WELL_Y = 27.4
PFET_Y = 27.6
SAZ_B_TRACK = 32.6
CMP_B_TRACK = 33.3
AZ1_B_TRACK = 35.0
NTAP_Y = 35.6
CAP_GAP = 2.0
CAP_Y = 37.5
FEEDBACK_X = -8.0
COMPARE_X = -2.0
OUT_RISER = 9.2


def bottom_rail():
    tap_strip(-EDGE, RAIL_Y, EDGE, RAIL_Y + 0.41, "psdm")
    box("met1", -EDGE, RAIL_Y - 0.2, EDGE, RAIL_Y + 0.61)
    label("VSS", "met1", -EDGE + 1.0, RAIL_Y + 0.2)


def tail_mirror():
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
    label("IB_PRE", "met1", strips[14] + 0.6, bar)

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
    return strips[2], strips[10]


def input_pair():
    # dummy, A A B B B B A A, dummy
    # A is xminp (gp, OUTN), B is xminn (gn, OUTP)
    pitch = 0.5 + SD
    x0 = -5 * pitch - SD / 2
    strips, gate_x, right = fingers(x0, PAIR_Y, 7.5, [0.5] * 10, [SD] * 11)
    top = PAIR_Y + 7.5
    box("nsdm", x0 - 0.125, PAIR_Y - 0.125, right + 0.125, top + 0.125)

    # sources to the tail bus, drains to the output buses
    for index in [0, 1, 3, 5, 7, 9, 10]:
        box("met1", strips[index] - 0.115, TAIL_BUS - 0.2, strips[index] + 0.115, PAIR_Y + 0.5)
        stack(strips[index], TAIL_BUS, "met1", "met2")
    for index, bus in [(2, OUTN_BUS), (8, OUTN_BUS), (4, OUTP_BUS), (6, OUTP_BUS)]:
        box("met1", strips[index] - 0.115, bus - 0.2, strips[index] + 0.115, PAIR_Y + 0.5)
        stack(strips[index], bus, "met1", "met2")
    box("met2", strips[0] - 0.2, TAIL_BUS - 0.2, strips[10] + 0.2, TAIL_BUS + 0.2)
    box("met2", -OUT_RISER - 0.2, OUTN_BUS - 0.2, strips[8] + 0.2, OUTN_BUS + 0.2)
    box("met2", strips[4] - 0.2, OUTP_BUS - 0.2, OUT_RISER + 0.2, OUTP_BUS + 0.2)
    label("OUTN", "met2", -OUT_RISER + 1.0, OUTN_BUS)
    label("OUTP", "met2", OUT_RISER - 1.0, OUTP_BUS)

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

    # gn from the centre bar, gp from both outer bars
    lift = bar + 0.4
    centred("li", 0.0, bar + 0.2, 0.33, 0.4)
    stack(0.0, lift, "li", "met2")
    box("met2", -0.185, lift, 0.185, GN_LINE + 0.2)
    box("met2", -0.185, GN_LINE - 0.2, -FEEDBACK_X - 0.32 + 0.2, GN_LINE + 0.2)
    stack(-FEEDBACK_X - 0.32, GN_LINE, "met2", "met4")
    for x in [strips[2], strips[8]]:
        centred("li", x, bar + 0.2, 0.33, 0.4)
        stack(x, lift, "li", "met1")
        box("met1", x - 0.16, lift, x + 0.16, GP_LINE)
        stack(x, GP_LINE, "met1", "met3")
    box("met3", FEEDBACK_X + 0.32 - 0.2, GP_LINE - 0.2, strips[8] + 0.2, GP_LINE + 0.2)
    stack(FEEDBACK_X + 0.32, GP_LINE, "met3", "met4")


def loads():
    body = 57.0
    head = 2.08
    rows = [RING_Y + 1.5 + index * RES_PITCH for index in range(4)]
    left, right = -body / 2, body / 2
    for y in rows:
        box("poly", left - head, y - 0.345, right + head, y + 0.345)
        box("polyres", left, y - 0.345, right, y + 0.345)
        for start in [left - 2.0, right]:
            box("licon", start, y - 0.095, start + 2.0, y + 0.095)
        for start, end in [(left - head, left + 0.08), (right - 0.08, right + head)]:
            box("li", start, y - 0.345, end, y + 0.345)
    box("rpm", left - head - 0.2, rows[0] - 0.635, right + head + 0.2, rows[-1] + 0.635)
    box("npc", left - head - 0.095, rows[0] - 0.44, right + head + 0.095, rows[-1] + 0.44)

    # guard ring
    inner = right + head + 0.6
    ring_top = rows[-1] + 0.345 + 0.7
    tap_strip(-inner - 0.41, RING_Y, inner + 0.41, RING_Y + 0.41, "psdm")
    tap_strip(-inner - 0.41, ring_top, inner + 0.41, ring_top + 0.41, "psdm")
    for x in [-inner - 0.41, inner]:
        tap_strip(x, RING_Y + 0.41, x + 0.41, ring_top, "psdm")
        box("met1", x, RAIL_Y, x + 0.41, RING_Y + 0.41)
    box("psdm", -inner - 0.535, RING_Y - 0.125, inner + 0.535, ring_top + 0.535)

    # dummies at both ends of the stack, heads on the ring
    for y in [rows[0], rows[-1]]:
        box("li", -inner, y - 0.345, left - 0.08, y + 0.345)
        box("li", right + 0.08, y - 0.345, inner, y + 0.345)

    # heads with mcon and met1
    heads = {}
    for y in rows[1:3]:
        for centre in [left - head / 2 - 0.04, right + head / 2 + 0.04]:
            row("mcon", 0.17, 0.36, y - 0.18, centre - 1.0, centre + 1.0)
            row("mcon", 0.17, 0.36, y + 0.18, centre - 1.0, centre + 1.0)
            box("met1", centre - 1.05, y - 0.295, centre + 1.05, y + 0.295)
            heads[(y, centre > 0)] = centre

    # xrloadn has OUTN at its left end, xrloadp has OUTP at its right end
    outn_y, outp_y = rows[1], rows[2]
    stack(heads[(outn_y, False)], outn_y, "met1", "met2")
    box("met2", heads[(outn_y, False)], outn_y - 0.2, -OUT_RISER, outn_y + 0.2)
    stack(heads[(outp_y, True)], outp_y, "met1", "met2")
    box("met2", OUT_RISER, outp_y - 0.2, heads[(outp_y, True)], outp_y + 0.2)
    for side, y in [(True, outn_y), (False, outp_y)]:
        x = heads[(y, side)]
        stack(x, y, "met1", "met3")
        box("met3", x - 0.2, y, x + 0.2, NTAP_Y + 0.2)
        stack(x, NTAP_Y + 0.2, "met1", "met3")
    for x, low in [(-OUT_RISER, OUTN_BUS), (OUT_RISER, OUTP_BUS)]:
        stack(x, low, "met2", "met3")
        box("met3", x - 0.2, low, x + 0.2, STACK_Y)
        stack(x, STACK_Y, "met2", "met3")
        stack(x, outn_y if x < 0 else outp_y, "met2", "met3")


def switches():
    # feedback nfets, strips widened to line up with the pfet above
    nfet_strip = 0.49
    for sign in [-1, 1]:
        x = sign * -FEEDBACK_X
        strips, gate_x, right = fingers(x - 0.075 - nfet_strip, NFET_Y, 0.42, [0.15], [nfet_strip, nfet_strip])
        box("nsdm", x - 0.075 - nfet_strip - 0.125, NFET_Y - 0.125, right + 0.125, NFET_Y + 0.545)
        centre = gate_contact(x, NFET_Y, 0.15, up=False)
        stack(x, centre, "li", "met2")
        box("met2", x - 0.185, AZ1_TRACK, x + 0.185, centre)
    box("met2", FEEDBACK_X - 0.185, AZ1_TRACK - 0.2, -FEEDBACK_X + 0.185, AZ1_TRACK + 0.2)
    label("AZ1", "met2", 0.0, AZ1_TRACK)

    # feedback pfets, lvt
    for sign in [-1, 1]:
        x = sign * -FEEDBACK_X
        strips, gate_x, right = fingers(x - 0.175 - SD, PFET_Y, 6.5, [0.35], [SD, SD])
        implant("psdm", strips[0] - SD / 2, PFET_Y, right, PFET_Y + 6.5)
        implant("lvtn", strips[0] - SD / 2, PFET_Y, right, PFET_Y + 6.5, 0.18)
        centre = gate_contact(x, PFET_Y + 6.5, 0.35, reach=PFET_REACH)
        stack(x, centre, "li", "met1")
        box("met1", x - 0.16, centre, x + 0.16, AZ1_B_TRACK)
        stack(x, AZ1_B_TRACK, "met1", "met2")
        outer, inner = (strips[0], strips[1]) if sign < 0 else (strips[1], strips[0])

        # drain to the output riser, source to the storage node
        for strip in strips:
            box("met1", strip - 0.115, NFET_Y + 0.1, strip + 0.115, PFET_Y + 0.5)
        stack(outer, STACK_Y, "met1", "met2")
        box("met2", sign * OUT_RISER, STACK_Y - 0.185, outer, STACK_Y + 0.185)
        stack(inner, STACK_Y, "met1", "met4")
        box("met4", inner - 0.3, GP_LINE if sign < 0 else GN_LINE, inner + 0.3, CAP_Y + 1.0)
    box("met2", -EDGE, AZ1_B_TRACK - 0.2, EDGE, AZ1_B_TRACK + 0.2)
    label("AZ1_B", "met2", -EDGE + 1.0, AZ1_B_TRACK)

    # compare switches
    for sign in [-1, 1]:
        x = sign * -COMPARE_X
        strips, gate_x, right = fingers(x - 0.075 - SD, PFET_Y, 4.0, [0.15], [SD, SD])
        implant("psdm", strips[0] - SD / 2, PFET_Y, right, PFET_Y + 4.0)
        centre = gate_contact(x, PFET_Y + 4.0, 0.15, reach=PFET_REACH)
        stack(x, centre, "li", "met1")
        box("met1", x - 0.16, centre, x + 0.16, CMP_B_TRACK)
        stack(x, CMP_B_TRACK, "met1", "met2")
        outer, inner = (strips[0], strips[1]) if sign < 0 else (strips[1], strips[0])
        box("met1", outer - 0.115, STACK_Y - 0.4, outer + 0.115, PFET_Y + 0.5)
        label("VTH" if sign < 0 else "SNP", "met1", outer, STACK_Y - 0.3, 0.23, 0.3)
        box("met1", inner - 0.115, STACK_Y - 0.16, inner + 0.115, PFET_Y + 0.5)
    box("met2", COMPARE_X - 0.185, CMP_B_TRACK - 0.2, -COMPARE_X + 0.185, CMP_B_TRACK + 0.2)
    label("CMP_B", "met2", 0.0, CMP_B_TRACK)

    # sense switches share the SENSE_P strip
    strips, gate_x, right = fingers(-0.22 - 0.075 - SD, PFET_Y, 4.0, [0.15, 0.15], [SD, SD, SD])
    implant("psdm", strips[0] - SD / 2, PFET_Y, right, PFET_Y + 4.0)
    edge = PFET_Y + 4.0
    centre = edge + PFET_REACH
    box("poly", -0.295, edge + 0.11, 0.295, centre + 0.165)
    centred("licon", 0.0, centre, 0.17, 0.17)
    centred("npc", 0.0, centre, 0.37, 0.37)
    stack(0.0, centre, "li", "met1")
    box("met1", -0.16, centre, 0.16, SAZ_B_TRACK)
    stack(0.0, SAZ_B_TRACK, "met1", "met2")
    box("met2", -1.0, SAZ_B_TRACK - 0.2, 1.0, SAZ_B_TRACK + 0.2)
    label("SAZ_B", "met2", 0.0, SAZ_B_TRACK)
    box("met1", -0.115, STACK_Y - 0.4, 0.115, PFET_Y + 0.5)
    label("SENSE_P", "met1", 0.0, STACK_Y - 0.3, 0.23, 0.3)

    # compare and sense drains of each plate on one met1 bar, up to the bottom plate on met3
    for sign in [-1, 1]:
        compare_drain = sign * (-COMPARE_X - 0.22)
        sense_drain = sign * 0.44
        box("met1", min(compare_drain, sense_drain) - 0.115, STACK_Y - 0.16,
            max(compare_drain, sense_drain) + 0.115, STACK_Y + 0.16)
        box("met1", sense_drain - 0.115, STACK_Y - 0.16, sense_drain + 0.115, PFET_Y + 0.5)
        x = sign * 1.1
        stack(x, STACK_Y, "met1", "met3")
        box("met3", x - 0.2, STACK_Y, x + 0.2, CAP_Y)

    # n-well with its tap and the supply rail
    box("nwell", FEEDBACK_X - 0.175 - SD - 0.4, WELL_Y, -FEEDBACK_X + 0.175 + SD + 0.4, NTAP_Y + 0.41 + 0.3)
    tap_strip(FEEDBACK_X - 0.175 - SD - 0.2, NTAP_Y, -FEEDBACK_X + 0.175 + SD + 0.2, NTAP_Y + 0.41, "nsdm")
    box("met1", -29.7, NTAP_Y, 29.7, NTAP_Y + 0.41)
    label("VDD", "met1", -20.0, NTAP_Y + 0.2)


def capacitors():
    for sign in [-1, 1]:
        inner, outer = sign * CAP_GAP / 2, sign * (CAP_GAP / 2 + CAP_SIDE)
        box("capm", inner, CAP_Y, outer, CAP_Y + CAP_SIDE)
        box("met3", inner - sign * 0.3, CAP_Y - 0.3, outer + sign * 0.3, CAP_Y + CAP_SIDE + 0.3)
        box("met4", inner + sign * 0.2, CAP_Y + 0.2, outer - sign * 0.2, CAP_Y + CAP_SIDE - 0.2)
        count = int((CAP_SIDE - 0.8) / 0.8) + 1
        start = (CAP_SIDE - (count - 1) * 0.8) / 2
        for i in range(count):
            for j in range(count):
                x = min(inner, outer) + start + i * 0.8
                centred("via3", x, CAP_Y + start + j * 0.8, 0.2, 0.2)


def build():
    bottom_rail()
    tail_mirror()
    input_pair()
    loads()
    switches()
    capacitors()
    low, high = cell.bounding_box()
    box("boundary", low[0], low[1], high[0], high[1])


if __name__ == "__main__":
    build()
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/sylis_preamp.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("sylis_preamp", unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(target)
