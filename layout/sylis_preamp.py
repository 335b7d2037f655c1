import sys

from amplifier import RAIL_Y, TAIL_BUS, bottom_rail, tail_mirror
from draw import PFET_REACH, SD, begin, box, centred, fingers, gate_contact, implant, label, mim, poly_resistor, row, \
    stack, tap_strip, write

# input capacitor side in um, equal to w and l of xcinp and xcinn
CAP_SIDE = 27.4

# floorplan in um, mirrored about x = 0 wherever the two halves match
EDGE = 31.6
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
        poly_resistor(left, right, y, 0.69, head)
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
        mim(sign * CAP_GAP / 2, CAP_Y, sign * (CAP_GAP / 2 + CAP_SIDE), CAP_Y + CAP_SIDE)


def build():
    begin("sylis_preamp")
    bottom_rail(EDGE)
    tail_mirror("IB_PRE")
    input_pair()
    loads()
    switches()
    capacitors()


if __name__ == "__main__":
    build()
    write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/sylis_preamp.gds")
