import os
from pathlib import Path

import gdstk

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20), "polyres": (66, 13),
    "capm": (89, 44), "boundary": (235, 4),
}
PINS = {"li": (67, 16, 5), "met1": (68, 16, 5), "met2": (69, 16, 5), "met3": (70, 16, 5), "met4": (71, 16, 5)}

GRID = 0.005
SD = 0.29

# A pfet's poly contact must clear its p+ diffusion by 0.235 um (licon.9 with psdm.5a).
PFET_REACH = 0.32

KIT_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"

cell = None
kit = {}
kit_library = []


def begin(name):
    global cell
    cell = gdstk.Cell(name)
    kit.clear()
    return cell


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


# passives

# cap_mim_m3_1: capm over a met3 bottom plate, met4 top plate through via3
def mim(x0, y0, x1, y1):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    box("capm", x0, y0, x1, y1)
    box("met3", x0 - 0.3, y0 - 0.3, x1 + 0.3, y1 + 0.3)
    box("met4", x0 + 0.2, y0 + 0.2, x1 - 0.2, y1 - 0.2)
    for cut_x in spread(x0, x1):
        for cut_y in spread(y0, y1):
            centred("via3", cut_x, cut_y, 0.2, 0.2)


def spread(low, high, pitch=0.8):
    count = int((high - low - 0.8) / pitch) + 1
    start = low + (high - low - (count - 1) * pitch) / 2
    return [start + index * pitch for index in range(count)]


# res_high_po body from left to right, a contacted head past each end
def poly_resistor(left, right, y, width, head=2.08):
    half = width / 2
    box("poly", left - head, y - half, right + head, y + half)
    box("polyres", left, y - half, right, y + half)
    for start in [left - 2.0, right]:
        box("licon", start, y - 0.095, start + 2.0, y + 0.095)
    for start, end in [(left - head, left + 0.08), (right - 0.08, right + head)]:
        box("li", start, y - half, end, y + half)


# kit cells, placed as references to the kit's own layout

def place(name, x, y, rotation=0, mirror=False):
    if name not in kit:
        if not kit_library:
            kit_library.append(gdstk.read_gds(os.path.expandvars(KIT_CELLS)))
        found = {item.name: item for item in kit_library[0].cells}
        if name not in found:
            raise SystemExit(f"{name} is not in the kit's standard cell GDS")
        kit[name] = found[name]
    cell.add(gdstk.Reference(kit[name], (snap(x), snap(y)), rotation=rotation, x_reflection=mirror))
    return kit[name]


def write(target):
    low, high = cell.bounding_box()
    box("boundary", low[0], low[1], high[0], high[1])
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(cell.name, unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    library.write_gds(target)
