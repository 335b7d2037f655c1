#!/usr/bin/env python3
import fnmatch
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"

COLUMNS = {
    "gmid": ["device", "l_um", "vgs_v", "gm_s", "id_a", "gds_s", "cgg_f"],
    "switch": ["device", "l_um", "node_v", "ron_w_ohm_um"],
    "delay": ["load_ff", "tphl_s", "tplh_s"],
}
CORNER = {"gmid": "tt", "switch": "ss_cold", "delay": "tt"}

# res_high_po as the kit subcircuit builds it at the nominal corner
SHEET = 325.0
HEAD = 345.83
HEAD_WIDTH = 0.1558
BODY_LENGTH = 0.247
MIM = 2e-15

RULES = [
    # gm/id targets
    dict(kind="gmid", cell="sylis_preamp", instances=["xminp", "xminn"],
         device="nfet_01v8", length=0.5, gmid=18.5, current=30e-6),
    dict(kind="gmid", cell="sylis_stage2", instances=["xminp", "xminn"],
         device="nfet_01v8", length=0.5, gmid=18, current=25e-6),
    dict(kind="gmid", cell="sylis_bias", instances=["xmn1"],
         device="nfet_01v8", length=1, gmid=25, span=(24, 26), current=1e-6),
    # the eight units share the 1 uA of their branch
    dict(kind="gmid", cell="sylis_bias", instances=["xmn2_*"], count=8,
         device="nfet_01v8", length=1, gmid=25, span=(24, 26), current=1e-6 / 8),

    # mirrors
    dict(kind="mirror", cell="sylis_preamp", instances=["xmtail"],
         device="nfet_01v8", length=1, current=60e-6),
    dict(kind="mirror", cell="sylis_preamp", instances=["xmbias"],
         device="nfet_01v8", length=1, current=6e-6),
    dict(kind="mirror", cell="sylis_stage2", instances=["xmtail"],
         device="nfet_01v8", length=1, current=50e-6),
    dict(kind="mirror", cell="sylis_bias", instances=["xmp1", "xmp2", "xmib_*", "xmhrp"],
         device="pfet_01v8", length=4, current=1e-6),
    dict(kind="mirror", cell="sylis_dac", instances=["xmdiode", "xmsink"],
         device="nfet_01v8", length=8, current=1e-6),

    # switches
    dict(kind="switch", cell="sylis_preamp", instances=["xmfbpp", "xmfbpn"],
         device="pfet_01v8_lvt", length=0.35, node=1.19, ron=2e3),
    # plate time constant under 1 ns with the 1 pF input capacitor
    dict(kind="switch", cell="sylis_preamp", instances=["xmsensep", "xmsensen", "xmcmpp", "xmcmpn"],
         device="pfet_01v8", length=0.15, node="top", ron=1e-9 / 1e-12),
    dict(kind="switch", cell="sylis_dac", instances=["xms[0-2]_[0-7]", "xmr[0-2]_[0-7]"], count=28,
         device="pfet_01v8", length=0.15, node="top", ron=1e3),
    dict(kind="switch", cell="sylis_stage2", instances=["xmrstp", "xmrstn"],
         device="pfet_01v8", length=0.5, node="top", ron=None, reason="leakage"),

    # resistors
    dict(kind="resistor", cell="sylis_preamp", instances=["xrloadp", "xrloadn"], ohms=18.3e3, width=0.69),
    dict(kind="resistor", cell="sylis_stage2", instances=["xrloadp", "xrloadn"], ohms=27.7e3, width=0.69),
    dict(kind="resistor", cell="sylis_dac", instances=["xru*", "xrr*"], count=14, ohms=1e3, width=1.41),
    dict(kind="resistor", cell="sylis_bias", instances=["xrref*"], count=72, ohms=1e3, width=1.41),

    # capacitors
    dict(kind="capacitor", cell="sylis_preamp", instances=["xcinp", "xcinn"], farads=1e-12),
    dict(kind="capacitor", cell="sylis_stage2", instances=["xcoutp", "xcoutn"], farads=0.25e-12),

    # the ground macro's own cells, from the pfet tables
    # the preamplifier's pair at l 0.75 for less gate and drain load at the same gain
    dict(kind="gmid", cell="sylis_gpreamp", instances=["xminp", "xminn"],
         device="pfet_01v8_lvt", length=0.75, gmid=13.5, current=30e-6),
    dict(kind="gmid", cell="sylis_gstage2", instances=["xminp", "xminn"],
         device="pfet_01v8_lvt", length=1, gmid=12, current=15e-6),
    dict(kind="mirror", cell="sylis_gpreamp", instances=["xmtail"],
         device="pfet_01v8", length=1, current=60e-6),
    dict(kind="mirror", cell="sylis_gpreamp", instances=["xmpdiode"],
         device="pfet_01v8", length=1, current=6e-6),
    dict(kind="mirror", cell="sylis_gstage2", instances=["xmtail"],
         device="pfet_01v8", length=1, current=30e-6),
    dict(kind="mirror", cell="sylis_gdac", instances=["xmdiode", "xmturn"],
         device="nfet_01v8", length=8, current=1e-6),
    dict(kind="mirror", cell="sylis_gdac", instances=["xmpdiode", "xmsource"],
         device="pfet_01v8", length=8, current=1e-6),
    # the nmos of the feedback gate carries the stored level at ss, -40 c, 0.55 v, and 0.1 v above
    dict(kind="switch", cell="sylis_gpreamp", instances=["xmfbp", "xmfbn"],
         device="nfet_01v8", length=0.15, node=0.65, ron=2e3),
    # plate time constant under 1 ns with the 1.5 pF input capacitor, plates near ground
    dict(kind="switch", cell="sylis_gpreamp", instances=["xmsensep", "xmsensen", "xmcmpp", "xmcmpn"],
         device="nfet_01v8", length=0.15, node=0.0, ron=1e-9 / 1.5e-12),
    dict(kind="resistor", cell="sylis_gpreamp", instances=["xrloadp", "xrloadn"], ohms=27.5e3, width=0.69),
    dict(kind="resistor", cell="sylis_gstage2", instances=["xrloadp", "xrloadn"], ohms=46.7e3, width=0.69),
    dict(kind="resistor", cell="sylis_gdac", instances=["xru*", "xrr*"], count=14, ohms=1e3, width=1.41),
    dict(kind="capacitor", cell="sylis_gpreamp", instances=["xcinp", "xcinn"], farads=1.5e-12),
    dict(kind="capacitor", cell="sylis_gstage2", instances=["xcoutp", "xcoutn"], farads=0.5e-12),

    # phase drivers
    dict(kind="delay", cell="sylis_phase", instances=["xsense_driver_*", "xcompare_driver_*"],
         load=30e-15, delay=0.1e-9),
    dict(kind="delay", cell="sylis_phase", instances=["xlclk_driver_*"], load=40e-15, delay=0.15e-9),
    dict(kind="delay", cell="sylis_phase", instances=["xaz1_driver_*", "xaz1_b_driver_*"],
         load=15e-15, delay=0.1e-9),
    dict(kind="delay", cell="sylis_phase", instances=["xaz2_driver_*", "xaz2_b_driver_*"],
         load=10e-15, delay=0.1e-9),
    dict(kind="length", cell="sylis_phase", instances=["*"], below=0.5, length=0.2, reason="leakage"),
]


class SizingError(Exception):
    pass


# tables

def read_table(path, kind):
    if not path.is_file():
        raise SizingError(f"{path} is missing, run make tables")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# generated by sizing/tables.py"):
        raise SizingError(f"{path} does not start with the line of sizing/tables.py")
    if len(lines) < 2 or lines[1].split(",") != COLUMNS[kind]:
        raise SizingError(f"{path} has no column line {','.join(COLUMNS[kind])}")
    labels = 1 if kind in ("gmid", "switch") else 0
    rows = []
    for number, line in enumerate(lines[2:], 3):
        fields = line.split(",")
        try:
            if len(fields) != len(COLUMNS[kind]):
                raise ValueError
            values = [float(field) for field in fields[labels:]]
            if not all(math.isfinite(value) for value in values):
                raise ValueError
        except ValueError:
            raise SizingError(f"{path}:{number}: garbled row '{line}'") from None
        rows.append(fields[:labels] + values)
    if not rows:
        raise SizingError(f"{path} has no rows")
    return lines[0], rows


def header_number(path, header, pattern):
    found = re.search(pattern, header)
    if not found:
        raise SizingError(f"{path}: header line does not match '{pattern}'")
    return [float(group) for group in found.groups()]


def group_curves(path, rows, columns):
    curves = {}
    for device, length, *values in rows:
        curves.setdefault((device, round(length, 3)), []).append(values)
    for (device, length), values in curves.items():
        curve = curves[(device, length)] = np.array(values)[:, columns].T
        if np.any(np.diff(curve[0]) <= 0) or np.any(curve[1:] <= 0):
            raise SizingError(f"{path}: {device} at l {length:g} is out of order or not positive")
    return curves


class Tables:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.cache = {}

    def get(self, kind, corner):
        if (kind, corner) not in self.cache:
            path = self.folder / f"{kind}_{corner}.csv"
            header, rows = read_table(path, kind)
            if kind == "gmid":
                (width,) = header_number(path, header, r"w ([0-9.]+) um")
                table = {"width": width, "curves": group_curves(path, rows, [0, 1, 2])}
            elif kind == "switch":
                table = group_curves(path, rows, [0, 1])
            else:
                sizes = header_number(path, header, r"nfet ([0-9.]+)/([0-9.]+), pfet ([0-9.]+)/([0-9.]+)")
                data = np.array(rows)
                if np.any(np.diff(data[:, 0]) <= 0):
                    raise SizingError(f"{path}: loads are not increasing")
                table = {"n": sizes[0], "p": sizes[2], "length": sizes[1],
                         "load": data[:, 0] * 1e-15, "delay": np.maximum(data[:, 1], data[:, 2])}
            self.cache[(kind, corner)] = table
        return self.cache[(kind, corner)]

    def curve(self, corner, device, length):
        table = self.get("gmid", corner)
        curves = table["curves"]
        key = (device, round(length, 3))
        note = ""
        if key in curves:
            scale = 1.0
        else:
            longest = max((size for name, size in curves if name == device), default=None)
            if longest is None or length < longest:
                raise SizingError(f"gmid_{corner}.csv has no {device} at l {length:g}")
            # beyond the table the longest curve is scaled by w/l, which holds for long devices
            key = (device, longest)
            scale = longest / length
            note = f"l {length:g} from the l {longest:g} curve by w/l"
        _, gm, current = curves[key]
        ratio = gm / current
        # use only the monotonic branch up to the top of the sweep, because leakage
        # puts bumps into the far subthreshold end
        start = len(ratio) - 1
        while start > 0 and ratio[start - 1] > ratio[start]:
            start -= 1
        if len(ratio) - start < 2:
            raise SizingError(f"gmid_{corner}.csv: {device} at l {length:g} has no usable gm/id range")
        density = current[start:] / table["width"] * scale
        return ratio[start:], density, note


def density_at(ratio, density, gmid):
    if not ratio[-1] <= gmid <= ratio[0]:
        raise SizingError(f"gm/id {gmid:g} is outside the table range {ratio[-1]:.1f} to {ratio[0]:.1f}")
    return math.exp(np.interp(gmid, ratio[::-1], np.log(density[::-1])))


def gmid_at(ratio, density, value):
    if not density[0] <= value <= density[-1]:
        raise SizingError(f"{value * 1e6:.3g} uA/um is outside the table range")
    return float(np.interp(math.log(value), np.log(density), ratio))


# netlists

def read_netlist(path, cell):
    if not path.is_file():
        raise SizingError(f"netlist {path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        line = line.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    devices = {}
    inside = found = False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            found = found or inside
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or not head.startswith("x"):
            continue
        params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        positional = [word for word in words[1:] if "=" not in word]
        if not positional:
            raise SizingError(f"{path}: {head} names no subcircuit")
        model = positional[-1].lower()
        if not model.startswith("sky130_fd_pr__"):
            continue
        try:
            devices[head] = {"model": model.removeprefix("sky130_fd_pr__"),
                             "w": float(params["w"]), "l": float(params["l"]),
                             "nf": int(params.get("nf", 1))}
        except (KeyError, ValueError):
            raise SizingError(f"{path}: {head} has no readable w, l and nf") from None
    if not found:
        raise SizingError(f"{path} holds no subcircuit {cell}")
    return devices


def select(rule, devices, path):
    names = []
    for pattern in rule["instances"]:
        matched = [name for name in devices if fnmatch.fnmatchcase(name, pattern)]
        if "below" in rule:
            matched = [name for name in matched
                       if "fet" in devices[name]["model"] and devices[name]["l"] < rule["below"]]
        if not matched:
            raise SizingError(f"{path}: no instance {pattern} for the {rule['kind']} rule")
        names += [name for name in matched if name not in names]
    if "count" in rule and len(names) != rule["count"]:
        raise SizingError(f"{path}: {len(names)} instances match {rule['instances']}, "
                          f"the rule expects {rule['count']}")
    return names


def expected_model(rule):
    if "device" in rule:
        return rule["device"]
    return {"resistor": "res_high_po", "capacitor": "cap_mim_m3_1"}.get(rule["kind"])


# rules

def micro(current):
    return f"{current * 1e6:g} uA"


def size_gmid(rule, device, tables):
    corner = rule.get("corner", CORNER["gmid"])
    ratio, density, note = tables.curve(corner, rule["device"], rule["length"])
    width = rule["current"] / density_at(ratio, density, rule["gmid"])
    notes = [f"gm/id {rule['gmid']:g} at {micro(rule['current'])}",
             f"netlist gives {gmid_at(ratio, density, rule['current'] / device['w']):.1f}"]
    if "span" in rule:
        low, high = (rule["current"] / density_at(ratio, density, value) for value in rule["span"])
        notes.append(f"{rule['span'][0]:g} to {rule['span'][1]:g} needs w {low:.3g} to {high:.3g}")
    if device["nf"] > 1:
        notes.append(f"total w of {device['nf']} fingers")
    return "w", width, device["w"], corner, notes + [note]


def check_mirror(rule, device, tables):
    corner = rule.get("corner", CORNER["gmid"])
    ratio, density, note = tables.curve(corner, rule["device"], rule["length"])
    value = gmid_at(ratio, density, rule["current"] / device["w"])
    notes = [f"w {device['w']:g} l {device['l']:g} at {micro(rule['current'])}",
             f"vdsat about {2 / value:.2f} V", note]
    return "gm/id", value, None, corner, notes


def size_switch(rule, device, tables):
    corner = rule.get("corner", CORNER["switch"])
    curves = tables.get("switch", corner)
    key = (rule["device"], round(rule["length"], 3))
    if key not in curves:
        if rule["ron"] is not None:
            raise SizingError(f"switch_{corner}.csv has no {rule['device']} at l {rule['length']:g}")
        polarity = device["model"][:4]
        held = ", ".join(f"{name} at l {size:g}" for name, size in curves if name.startswith(polarity))
        return "l", rule["length"], device["l"], corner, [f"choice for {rule['reason']}",
                                                          f"no ron, the switch table holds {held} only"]
    node, ron_w = curves[key]
    level = node[-1] if rule["node"] == "top" else rule["node"]
    if not node[0] <= level <= node[-1]:
        raise SizingError(f"switch_{corner}.csv: node {level:g} V is outside the sweep")
    product = float(np.interp(level, node, ron_w))
    ron = product / device["w"]
    if rule["ron"] is None:
        return "l", rule["length"], device["l"], corner, [f"choice for {rule['reason']}",
                                                          f"ron {ron:.0f} ohm at {level:.2f} V"]
    notes = [f"ron at most {rule['ron']:.0f} ohm at {level:.2f} V", f"netlist gives {ron:.0f} ohm"]
    return "w", product / rule["ron"], device["w"], corner, notes


def resistance(width, length):
    effective = width - 0.001 - 0.0672 * max(0.69 - width, 0)
    head = HEAD / (effective + HEAD_WIDTH)
    return head, effective, head + SHEET * (length + BODY_LENGTH) / effective


def size_resistor(rule, device, tables):
    head, effective, _ = resistance(rule["width"], 0)
    length = (rule["ohms"] - head) / SHEET * effective - BODY_LENGTH
    _, _, actual = resistance(device["w"], device["l"])
    notes = [f"{rule['ohms'] / 1e3:g} kohm at w {rule['width']:g}",
             f"netlist gives {actual / 1e3:.3f} kohm", "kit model estimate"]
    if device["w"] != rule["width"]:
        notes.append(f"netlist w {device['w']:g}")
    return "l", length, device["l"], "nom", notes


def size_capacitor(rule, device, tables):
    area = rule["farads"] / MIM
    actual = device["w"] * device["l"]
    notes = [f"{rule['farads'] * 1e12:g} pF", f"netlist gives {actual * MIM * 1e12:.3f} pF", "area term only"]
    return "w*l", area, actual, "nom", notes


def size_driver(rule, device, tables):
    corner = rule.get("corner", CORNER["delay"])
    table = tables.get("delay", corner)
    if device["model"] not in ("nfet_01v8", "pfet_01v8"):
        raise SizingError(f"delay rule on {device['model']}, the table holds nfet_01v8 and pfet_01v8")
    reference = table[device["model"][0]]
    loads, delays = table["load"], table["delay"]
    if np.any(np.diff(delays) <= 0) or not delays[0] <= rule["delay"] <= delays[-1]:
        raise SizingError(f"delay_{corner}.csv does not cover {rule['delay'] * 1e12:g} ps")
    equivalent = float(np.interp(rule["delay"], delays, loads))
    width = reference * rule["load"] / equivalent
    actual = float(np.interp(rule["load"] * reference / device["w"], loads, delays))
    notes = [f"{rule['delay'] * 1e12:g} ps into {rule['load'] * 1e15:g} fF",
             f"netlist gives {actual * 1e12:.0f} ps", f"table inverter at l {table['length']:g}"]
    return "w", width, device["w"], corner, notes


def check_length(rule, device, tables):
    return "l", rule["length"], device["l"], None, [f"choice for {rule['reason']}"]


KINDS = {"gmid": size_gmid, "mirror": check_mirror, "switch": size_switch, "resistor": size_resistor,
         "capacitor": size_capacitor, "delay": size_driver, "length": check_length}


def derive(rules, tables, spice=SPICE):
    netlists = {}
    rows = []
    for rule in rules:
        cell = rule["cell"]
        path = Path(spice) / f"{cell}.spice"
        if cell not in netlists:
            netlists[cell] = read_netlist(path, cell)
        devices = netlists[cell]
        model = expected_model(rule)
        for name in select(rule, devices, path):
            device = devices[name]
            if model and device["model"] != model:
                raise SizingError(f"{path}: {name} is {device['model']}, the rule is for {model}")
            try:
                param, derived, netlist, corner, notes = KINDS[rule["kind"]](rule, device, tables)
            except SizingError as error:
                raise SizingError(f"{cell} {name}: {error}") from None
            if "length" in rule and rule["kind"] != "length" and device["l"] != rule["length"]:
                notes.append(f"netlist l {device['l']:g}")
            rows.append({"rule": rule, "cell": cell, "instance": name, "param": param,
                         "derived": derived, "netlist": netlist, "corner": corner or "-",
                         "note": ", ".join(note for note in notes if note)})
    return rows


# report

def number(value):
    return "-" if value is None else f"{value:.4g}"


def label(names):
    if len(names) <= 4:
        return ", ".join(names)
    return f"{names[0]} .. {names[-1]} ({len(names)})"


def report(rows, folder):
    groups = {}
    for row in rows:
        key = (id(row["rule"]), row["param"], number(row["derived"]), number(row["netlist"]), row["note"])
        groups.setdefault(key, (row, []))[1].append(row["instance"])
    print(f"sylis sizing from {folder}, gm/id at {CORNER['gmid']}, switches at {CORNER['switch']}, "
          f"delays at {CORNER['delay']}, passives nominal")
    print("w and l in um, w*l in um2, ratio is netlist over derived")
    lines = [("cell", "instance", "param", "derived", "netlist", "ratio", "corner", "note")]
    for row, names in groups.values():
        ratio = None
        if row["netlist"] is not None:
            ratio = row["netlist"] / row["derived"]
        lines.append((row["cell"], label(names), row["param"], number(row["derived"]),
                      number(row["netlist"]), "-" if ratio is None else f"{ratio:.2f}",
                      row["corner"], row["note"]))
    widths = [max(len(line[column]) for line in lines) for column in range(7)]
    for line in lines:
        cells = [text.rjust(width) if column in (3, 4, 5) else text.ljust(width)
                 for column, (text, width) in enumerate(zip(line, widths))]
        print("  ".join(cells + [line[7]]).rstrip())


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: derive.py TABLES")
    try:
        rows = derive(RULES, Tables(argv[1]))
    except SizingError as error:
        sys.exit(f"derive: {error}")
    report(rows, argv[1])


if __name__ == "__main__":
    main(sys.argv)
