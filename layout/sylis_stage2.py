import sys

from amplifier import RAIL_Y, TAIL_BUS, bottom_rail, tail_mirror
from draw import PFET_REACH, SD, begin, box, fingers, gate_contact, label, mim, poly_resistor, row, stack, \
    tap_strip, write

# output capacitor side in um, equal to w and l of xcoutp and xcoutn
CAP_SIDE = 11.0

# load body in um, equal to l of xrloadp and xrloadn
LOAD_BODY = 76.0
HEAD = 2.08

# floorplan in um, mirrored about x = 0 wherever the two halves match
EDGE = LOAD_BODY / 2 + HEAD + 0.6 + 0.41
DP_BUS = 6.0
DN_BUS = 6.8
PAIR_Y = 7.8
PAIR_W = 5.0
INN_LINE = 14.1
INP_LINE = 14.9
RING_Y = 15.8
RES_PITCH = 1.4
AZ2_TRACK = 24.4
AZ2_B_TRACK = 25.2
PFET_Y = 26.3
PFET_W = 1.0
STACK_Y = 27.8
NTAP_Y = 28.5
CAP_GAP = 2.0
CAP_Y = 30.0
SWITCH_X = 5.0
OUT_RISER = 9.2


def input_pair():
    # dummy, A A B B B B A A, dummy
    # A is xminp (INP, dn), B is xminn (INN, dp)
    pitch = 0.5 + SD
    x0 = -5 * pitch - SD / 2
    strips, gate_x, right = fingers(x0, PAIR_Y, PAIR_W, [0.5] * 10, [SD] * 11)
    top = PAIR_Y + PAIR_W
    box("nsdm", x0 - 0.125, PAIR_Y - 0.125, right + 0.125, top + 0.125)

    # sources to the tail bus, drains to the dp and dn buses
    for index in [0, 1, 3, 5, 7, 9, 10]:
        box("met1", strips[index] - 0.115, TAIL_BUS - 0.2, strips[index] + 0.115, PAIR_Y + 0.5)
        stack(strips[index], TAIL_BUS, "met1", "met2")
    for index, bus in [(2, DN_BUS), (8, DN_BUS), (4, DP_BUS), (6, DP_BUS)]:
        box("met1", strips[index] - 0.115, bus - 0.2, strips[index] + 0.115, PAIR_Y + 0.5)
        stack(strips[index], bus, "met1", "met2")
    box("met2", strips[0] - 0.2, TAIL_BUS - 0.2, strips[10] + 0.2, TAIL_BUS + 0.2)
    box("met2", -OUT_RISER - 0.2, DN_BUS - 0.2, strips[8] + 0.2, DN_BUS + 0.2)
    box("met2", strips[4] - 0.2, DP_BUS - 0.2, OUT_RISER + 0.2, DP_BUS + 0.2)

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

    # INN from the centre bar, INP from both outer bars
    lift = bar + 0.4
    box("li", -0.165, bar, 0.165, lift)
    stack(0.0, lift, "li", "met2")
    box("met2", -0.185, lift, 0.185, INN_LINE)
    label("INN", "met2", 0.0, INN_LINE, 0.37, 0.37)
    for x in [strips[2], strips[8]]:
        box("li", x - 0.165, bar, x + 0.165, lift)
        stack(x, lift, "li", "met1")
        box("met1", x - 0.16, lift, x + 0.16, INP_LINE)
        stack(x, INP_LINE, "met1", "met3")
    box("met3", strips[2] - 0.2, INP_LINE - 0.2, strips[8] + 0.2, INP_LINE + 0.2)
    label("INP", "met3", 0.0, INP_LINE, 0.4, 0.4)


def loads():
    rows = [RING_Y + 1.5 + index * RES_PITCH for index in range(4)]
    left, right = -LOAD_BODY / 2, LOAD_BODY / 2
    for y in rows:
        poly_resistor(left, right, y, 0.69, HEAD)
    box("rpm", left - HEAD - 0.2, rows[0] - 0.635, right + HEAD + 0.2, rows[-1] + 0.635)
    box("npc", left - HEAD - 0.095, rows[0] - 0.44, right + HEAD + 0.095, rows[-1] + 0.44)

    # guard ring
    inner = right + HEAD + 0.6
    # 0.705 puts the centre of the side contact columns on the grid, so the snapped mcon keep their spacing
    ring_top = rows[-1] + 0.345 + 0.705
    tap_strip(-inner - 0.41, RING_Y, inner + 0.41, RING_Y + 0.41, "psdm")
    tap_strip(-inner - 0.41, ring_top, inner + 0.41, ring_top + 0.41, "psdm")
    for x in [-inner - 0.41, inner]:
        tap_strip(x, RING_Y + 0.41, x + 0.41, ring_top, "psdm")
        box("met1", x, RAIL_Y, x + 0.41, RING_Y + 0.41)
    box("psdm", -inner - 0.535, RING_Y - 0.125, inner + 0.535, ring_top + 0.535)

    # The top of the ring carries a grounded met2 strap. Without it AZ2 couples about 0.1 fF more to
    # the upper load (dp) than to the lower one (dn).
    shield_y = ring_top + 0.205
    box("met2", -inner - 0.41, shield_y - 0.2, inner + 0.41, shield_y + 0.2)
    for x in [-inner - 0.205, 0.0, inner + 0.205]:
        stack(x, shield_y, "met1", "met2")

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

    # xrloadn has dn at its left end, xrloadp has dp at its right end, vdd up to the tap rail
    dn_y, dp_y = rows[1], rows[2]
    for x, y in [(heads[(dn_y, False)], dn_y), (heads[(dp_y, True)], dp_y)]:
        stack(x, y, "met1", "met2")
        box("met2", x, y - 0.2, OUT_RISER if x > 0 else -OUT_RISER, y + 0.2)
    for x, y in [(heads[(dn_y, True)], dn_y), (heads[(dp_y, False)], dp_y)]:
        stack(x, y, "met1", "met3")
        box("met3", x - 0.2, y, x + 0.2, NTAP_Y + 0.2)
        stack(x, NTAP_Y + 0.2, "met1", "met3")

    # dp and dn rise on met3 from the pair to the bottom plates
    for x, low, y in [(-OUT_RISER, DN_BUS, dn_y), (OUT_RISER, DP_BUS, dp_y)]:
        stack(x, low, "met2", "met3")
        stack(x, y, "met2", "met3")
        box("met3", x - 0.2, low, x + 0.2, CAP_Y)


def switches():
    # reset pfets, drain inward to the top plate, source outward to the supply rail
    for sign in [-1, 1]:
        x = sign * SWITCH_X
        strips, gate_x, right = fingers(x - 0.25 - SD, PFET_Y, PFET_W, [0.5], [SD, SD])
        box("psdm", strips[0] - SD / 2 - 0.125, PFET_Y - 0.125, right + 0.125, PFET_Y + PFET_W + 0.125)
        centre = gate_contact(x, PFET_Y, 0.5, up=False, reach=PFET_REACH)
        stack(x, centre, "li", "met2")
        box("met2", x - 0.185, AZ2_B_TRACK, x + 0.185, centre)
        outer, inner = (strips[0], strips[1]) if sign < 0 else (strips[1], strips[0])
        box("met1", inner - 0.115, PFET_Y + 0.5, inner + 0.115, STACK_Y)
        stack(inner, STACK_Y, "met1", "met4")
        box("met4", inner - 0.3, STACK_Y, inner + 0.3, CAP_Y + 1.0)
        label("OUTN" if sign < 0 else "OUTP", "met4", inner, CAP_Y - 0.6)
        box("met1", outer - 0.115, PFET_Y + 0.5, outer + 0.115, NTAP_Y)

    # AZ2 drives no device here. It is still a port, drawn across the full width beside AZ2_B, and couples alike
    # to the two halves.
    for name, y in [("AZ2", AZ2_TRACK), ("AZ2_B", AZ2_B_TRACK)]:
        box("met2", -EDGE, y - 0.2, EDGE, y + 0.2)
        label(name, "met2", -EDGE + 1.0, y)

    # n-well with its tap and the supply rail
    well = SWITCH_X + 0.25 + SD + 0.6
    box("nwell", -well, PFET_Y - 0.6, well, NTAP_Y + 0.41 + 0.3)
    tap_strip(-well + 0.3, NTAP_Y, well - 0.3, NTAP_Y + 0.41, "nsdm")
    box("met1", -EDGE + 0.6, NTAP_Y, EDGE - 0.6, NTAP_Y + 0.41)
    label("VDD", "met1", -20.0, NTAP_Y + 0.2)


def capacitors():
    for sign in [-1, 1]:
        mim(sign * CAP_GAP / 2, CAP_Y, sign * (CAP_GAP / 2 + CAP_SIDE), CAP_Y + CAP_SIDE)


def build():
    begin("sylis_stage2")
    bottom_rail(EDGE)
    tail_mirror("IB_ST2")
    input_pair()
    loads()
    switches()
    capacitors()


if __name__ == "__main__":
    build()
    write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/sylis_stage2.gds")
