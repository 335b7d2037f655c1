import sys

from amplifier import DRAIN_N_BUS, DRAIN_P_BUS, OUT_RISER, build, capacitor_pair, input_pair, load_stack, supply_rail
from draw import PFET_REACH, SD, box, centred, fingers, gate_contact, implant, label, stack, write

# input capacitor side in um, equal to w and l of xcinp and xcinn
CAP_SIDE = 27.4

# load body in um, equal to l of xrloadp and xrloadn
LOAD_BODY = 37.5

# floorplan in um, mirrored about x = 0 wherever the two halves match
EDGE = 31.6
PAIR_W = 7.5
GN_LINE = 16.3
GP_LINE = 17.1
RING_Y = 18.0
AZ1_TRACK = 25.5
NFET_Y = 26.6
STACK_Y = 27.3
WELL_Y = 27.4
PFET_Y = 27.6
SAZ_B_TRACK = 32.6
CMP_B_TRACK = 33.3
AZ1_B_TRACK = 35.0
NTAP_Y = 35.6
CAP_Y = 37.5
FEEDBACK_X = -8.0
COMPARE_X = -2.0


def inputs():
    # xminp takes gp on the outer gates and drives OUTN, xminn takes gn and drives OUTP
    input_pair(PAIR_W, GN_LINE, GP_LINE)
    label("OUTN", "met2", -OUT_RISER + 1.0, DRAIN_N_BUS)
    label("OUTP", "met2", OUT_RISER - 1.0, DRAIN_P_BUS)

    # gn and gp out to the feedback switches
    box("met2", -0.185, GN_LINE - 0.2, -FEEDBACK_X - 0.32 + 0.2, GN_LINE + 0.2)
    stack(-FEEDBACK_X - 0.32, GN_LINE, "met2", "met4")
    box("met3", FEEDBACK_X + 0.32 - 0.2, GP_LINE - 0.2, 0.0, GP_LINE + 0.2)
    stack(FEEDBACK_X + 0.32, GP_LINE, "met3", "met4")


def loads():
    load_stack(LOAD_BODY, RING_Y, NTAP_Y, STACK_Y)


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
        stack(sign * OUT_RISER, STACK_Y, "met2", "met3")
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
    well = -FEEDBACK_X + 0.175 + SD + 0.4
    supply_rail(NTAP_Y, 29.7, well, WELL_Y, well - 0.2)


def capacitors():
    capacitor_pair(CAP_Y, CAP_SIDE)


if __name__ == "__main__":
    build("sylis_preamp", "IB_PRE", EDGE, [inputs, loads, switches, capacitors])
    write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/sylis_preamp.gds")
