import sys

from amplifier import HEAD, build, capacitor_pair, input_pair, load_stack, supply_rail
from draw import PFET_REACH, SD, box, fingers, gate_contact, label, stack, write

# output capacitor side in um, equal to w and l of xcoutp and xcoutn
CAP_SIDE = 11.0

# load body in um, equal to l of xrloadp and xrloadn
LOAD_BODY = 57.5

# floorplan in um, mirrored about x = 0 wherever the two halves match
EDGE = LOAD_BODY / 2 + HEAD + 0.6 + 0.41
PAIR_W = 5.0
INN_LINE = 14.1
INP_LINE = 14.9
RING_Y = 15.8
AZ2_TRACK = 24.4
AZ2_B_TRACK = 25.2
PFET_Y = 26.3
PFET_W = 1.0
STACK_Y = 27.8
NTAP_Y = 28.5
CAP_Y = 30.0
SWITCH_X = 5.0


def inputs():
    # xminp takes INP on the outer gates and drives dn, xminn takes INN and drives dp
    input_pair(PAIR_W, INN_LINE, INP_LINE)
    label("INN", "met2", 0.0, INN_LINE, 0.37, 0.37)
    label("INP", "met3", 0.0, INP_LINE, 0.4, 0.4)


def loads():
    # 0.705 puts the centre of the side contact columns on the grid, so the snapped mcon keep their spacing
    inner, ring_top = load_stack(LOAD_BODY, RING_Y, NTAP_Y, CAP_Y, ring_gap=0.705)

    # The top of the ring carries a grounded met2 strap. Without it AZ2 couples about 0.1 fF more to
    # the upper load (dp) than to the lower one (dn).
    shield_y = ring_top + 0.205
    box("met2", -inner - 0.41, shield_y - 0.2, inner + 0.41, shield_y + 0.2)
    for x in [-inner - 0.205, 0.0, inner + 0.205]:
        stack(x, shield_y, "met1", "met2")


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
    supply_rail(NTAP_Y, EDGE - 0.6, well, PFET_Y - 0.6, well - 0.3)


def capacitors():
    capacitor_pair(CAP_Y, CAP_SIDE)


if __name__ == "__main__":
    build("sylis_stage2", "IB_ST2", EDGE, [inputs, loads, switches, capacitors])
    write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/sylis_stage2.gds")
