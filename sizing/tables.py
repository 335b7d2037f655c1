#!/usr/bin/env python3
import os
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "sylis.limits.toml"
KIT_LIB = "sky130A/libs.tech/combined/sky130.lib.spice"

DEVICES = {
    "nfet_01v8": "n",
    "pfet_01v8": "p",
    "pfet_01v8_lvt": "p",
    "nfet_01v8_lvt": "n",
}
LENGTHS = [0.15, 0.35, 0.5, 0.75, 1.0, 2.0, 4.0]
# the lvt pfet has no model bin below 0.35 um
SHORTEST = {"pfet_01v8_lvt": 0.35}
WIDTH = 5.0
LOADS_FF = [5, 10, 20, 50, 100]
PARAMS = ["gm", "id", "gds", "cgg"]


def corners():
    with open(LIMITS, "rb") as handle:
        data = tomllib.load(handle)
    return data["corner"]


def kit_lib():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("tables: PDK_ROOT is not set")
    path = Path(pdk_root) / KIT_LIB
    if not path.is_file():
        sys.exit(f"tables: no model library at {path}")
    return path


def deck_head(title, corner, lib):
    return [f"{title} at {corner['name']}",
            f".lib {lib} {corner['process']}",
            f".temp {corner['temp']}"]


def device_line(inst, pins, device, length):
    ad = 0.29 * WIDTH
    pd = 2 * (WIDTH + 0.29)
    return (f"{inst} {pins} sky130_fd_pr__{device} w={WIDTH} l={length} "
            f"ad={ad:.3f} as={ad:.3f} pd={pd:.3f} ps={pd:.3f}")


def gmid_deck(corner, lib):
    vdd = corner["vdd"]
    lines = deck_head("gm/id tables", corner, lib) + [
             "vgn gn 0 0",
             f"bgp gp 0 v={vdd}-v(gn)",
             f"vdn dn 0 {vdd / 2}",
             f"vdp dp 0 {vdd / 2}",
             f"vdd vdd 0 {vdd}"]
    names = []
    for device, kind in DEVICES.items():
        for length in [x for x in LENGTHS if x >= SHORTEST.get(device, 0)]:
            tag = f"{device}_{str(length).replace('.', 'p')}"
            inst = f"x{tag}"
            if kind == "n":
                pins = "dn gn 0 0"
            else:
                pins = "dp gp vdd vdd"
            lines.append(device_line(inst, pins, device, length))
            names.append((tag, f"m.{inst}.msky130_fd_pr__{device}"))
    vectors = " ".join(f"@{model}[{param}]" for _, model in names for param in PARAMS)
    lines += [".control",
              "set num_threads=1",
              f"save {vectors}",
              f"dc vgn 0 {vdd} 0.01",
              f"wrdata gmid.txt {vectors}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", names


def switch_deck(corner, lib):
    """Switch resistance times width against the node it passes, gate at the on rail."""
    vdd = corner["vdd"]
    lines = deck_head("switch tables", corner, lib) + [
             f"vdd vdd 0 {vdd}",
             "vnode node 0 0",
             "bdrain drain 0 v=v(node)+0.01"]
    names = []
    for device, kind in DEVICES.items():
        length = SHORTEST.get(device, 0.15)
        inst = f"x{device}"
        gate, bulk = ("vdd", "0") if kind == "n" else ("0", "vdd")
        lines.append(device_line(inst, f"drain {gate} node {bulk}", device, length))
        names.append((device, length, f"@m.{inst}.msky130_fd_pr__{device}[id]"))
    vectors = " ".join(model for _, _, model in names)
    lines += [".control", "set num_threads=1", f"save {vectors}",
              f"dc vnode 0 {vdd - 0.01:.3f} 0.01", f"wrdata switch.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def parse_switch(path, names):
    table = []
    for line in path.read_text().split("\n"):
        if not line.strip():
            continue
        row = [float(x) for x in line.split()]
        values = row[1::2]
        if len(values) != len(names):
            sys.exit(f"tables: {path} has {len(values)} columns, expected {len(names)}")
        for (device, length, _), current in zip(names, values):
            resistance = 0.01 / abs(current) if current else float("inf")
            table.append((device, length, row[0], resistance * WIDTH))
    if not table:
        sys.exit(f"tables: {path} is empty")
    return table


def delay_deck(corner, lib):
    vdd = corner["vdd"]
    lines = deck_head("inverter delay", corner, lib) + [
             f"vdd vdd 0 {vdd}",
             f"vin in 0 pulse(0 {vdd} 1n 0.1n 0.1n 4n 10n)"]
    for load in LOADS_FF:
        lines += [f"xp{load} out{load} in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 "
                  "ad=0.58 as=0.58 pd=4.58 ps=4.58",
                  f"xn{load} out{load} in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 "
                  "ad=0.29 as=0.29 pd=2.58 ps=2.58",
                  f"cl{load} out{load} 0 {load}f"]
    half = vdd / 2
    lines += [".control", "set num_threads=1", "tran 5p 10n"]
    for load in LOADS_FF:
        lines += [f"meas tran tphl{load} trig v(in) val={half} rise=1 targ v(out{load}) val={half} fall=1",
                  f"meas tran tplh{load} trig v(in) val={half} fall=1 targ v(out{load}) val={half} rise=1",
                  f"echo \"delay {load} $&tphl{load} $&tplh{load}\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(deck, workdir):
    path = workdir / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir,
                            capture_output=True, text=True)
    failed = result.returncode != 0 or "rror" in result.stdout + result.stderr
    if failed:
        sys.exit(f"tables: ngspice failed in {workdir}\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def parse_gmid(path, names):
    rows = []
    for line in path.read_text().split("\n"):
        if line.strip():
            rows.append([float(x) for x in line.split()])
    if not rows:
        sys.exit(f"tables: {path} is empty")
    table = []
    for row in rows:
        # wrdata writes a sweep column before every vector
        values = row[1::2]
        if len(values) != len(names) * len(PARAMS):
            sys.exit(f"tables: {path} has {len(values)} columns, expected {len(names) * len(PARAMS)}")
        vgs = row[0]
        for index, (tag, _) in enumerate(names):
            gm, current, gds, cgg = values[index * 4:index * 4 + 4]
            table.append((tag, vgs, gm, abs(current), gds, abs(cgg)))
    return table


def write_tables(outdir):
    lib = kit_lib()
    outdir.mkdir(parents=True, exist_ok=True)
    for corner in corners():
        with tempfile.TemporaryDirectory(prefix="sylis_tables_") as scratch:
            workdir = Path(scratch)
            deck, names = gmid_deck(corner, lib)
            run(deck, workdir)
            table = parse_gmid(workdir / "gmid.txt", names)
            log = run(delay_deck(corner, lib), workdir)
            deck, switch_names = switch_deck(corner, lib)
            run(deck, workdir)
            switches = parse_switch(workdir / "switch.txt", switch_names)
        delays = []
        for line in log.split("\n"):
            if line.startswith("delay "):
                _, load, fall, rise = line.split()
                delays.append((int(load), float(fall), float(rise)))
        if len(delays) != len(LOADS_FF):
            sys.exit(f"tables: inverter delays missing at {corner['name']}")
        out = outdir / f"gmid_{corner['name']}.csv"
        with open(out, "w") as handle:
            handle.write(f"# generated by sizing/tables.py from ngspice at {corner['name']}: "
                         f"{corner['process']}, {corner['vdd']} V, {corner['temp']} C, "
                         f"w {WIDTH} um, |vds| {corner['vdd'] / 2} V\n")
            handle.write("device,l_um,vgs_v,gm_s,id_a,gds_s,cgg_f\n")
            for tag, vgs, gm, current, gds, cgg in table:
                device, length = tag.rsplit("_", 1)
                handle.write(f"{device},{length.replace('p', '.')},{vgs:.3f},{gm:.5e},"
                             f"{current:.5e},{gds:.5e},{cgg:.5e}\n")
        out = outdir / f"delay_{corner['name']}.csv"
        with open(out, "w") as handle:
            handle.write(f"# generated by sizing/tables.py from ngspice at {corner['name']}: "
                         "inverter nfet 1/0.15, pfet 2/0.15\n")
            handle.write("load_ff,tphl_s,tplh_s\n")
            for load, fall, rise in delays:
                handle.write(f"{load},{fall:.4e},{rise:.4e}\n")
        out = outdir / f"switch_{corner['name']}.csv"
        with open(out, "w") as handle:
            handle.write(f"# generated by sizing/tables.py from ngspice at {corner['name']}: "
                         "gate at the on rail, 10 mV across, resistance times width\n")
            handle.write("device,l_um,node_v,ron_w_ohm_um\n")
            for device, length, node, ron_w in switches:
                handle.write(f"{device},{length},{node:.3f},{ron_w:.5e}\n")
        print(f"tables: {corner['name']} written")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: tables.py OUTDIR")
    write_tables(Path(sys.argv[1]))
