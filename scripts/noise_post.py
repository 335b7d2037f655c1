#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
import tomllib
from pathlib import Path

BOLTZMANN = 1.380649e-23
# cap_mim_m3_1 area capacitance in F/um^2 at the kit's cap corners
MIM_DENSITY = {"nom": 2.0e-15, "high": 2.23e-15, "low": 1.78e-15}
TAU = 4e-9
FIGURE = re.compile(r"^(sampled_uv|density_nv)\s*=\s*(\S+)\s*$")
CAPACITOR = re.compile(r"^xcinp\s.*\bw=([0-9.eE+-]+)\s+l=([0-9.eE+-]+)")
# each macro's preamplifier netlist and the limits file that holds its corners
MACROS = {"sylis": ("sylis_preamp", "sylis.limits.toml"), "sylis_gnd": ("sylis_gpreamp", "sylis_gnd.limits.toml")}


class NoiseError(Exception):
    pass


def read_figures(lines):
    found = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise NoiseError(f"unreadable figure: {line.strip()}")
    for name in ("sampled_uv", "density_nv"):
        if name not in found:
            raise NoiseError(f"{name} missing from the run log")
        if not found[name] > 0:
            raise NoiseError(f"{name} is not positive: {found[name]}")
    return found["sampled_uv"], found["density_nv"]


def input_capacitance(netlist_text, cap_corner):
    if cap_corner not in MIM_DENSITY:
        raise NoiseError(f"unknown cap corner {cap_corner}")
    for line in netlist_text.split("\n"):
        match = CAPACITOR.match(line.strip())
        if match:
            return MIM_DENSITY[cap_corner] * float(match.group(1)) * float(match.group(2))
    raise NoiseError("no xcinp capacitor in the preamplifier netlist")


def ktc_uv(capacitance, temp_c):
    # two capacitors, differential
    return math.sqrt(2 * BOLTZMANN * (temp_c + 273.15) / capacitance) * 1e6


def compare_uv(density_nv, tau=TAU):
    # noise bandwidth of two equal real poles
    bandwidth = 1 / (8 * tau)
    return density_nv * 1e-3 * math.sqrt(bandwidth)


def total_uv(sampled, ktc, compare):
    # the sampled gate noise already holds the switch kT/C, so take the larger
    return math.sqrt(max(sampled, ktc) ** 2 + compare ** 2)


def cap_corner(name, limits):
    with open(limits, "rb") as handle:
        data = tomllib.load(handle)
    for corner in data.get("corner", []):
        if corner["name"] == name:
            return corner.get("cap", "nom")
    raise NoiseError(f"corner {name} is not in {limits}")


def main():
    parser = argparse.ArgumentParser(description="input noise from the noise bench's figures")
    parser.add_argument("--macro", choices=sorted(MACROS), default="sylis")
    arguments = parser.parse_args()
    preamp, limits = MACROS[arguments.macro]
    root = Path(__file__).resolve().parent.parent
    try:
        folder = os.environ["SIGNOFF_DIR"]
        corner = os.environ["SIGNOFF_CORNER"]
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        sys.exit(f"noise_post: {missing} is not set")
    log = Path(folder) / "run.log"
    netlist = root / "spice" / f"{preamp}.spice"
    try:
        for path in (log, netlist):
            if not path.is_file():
                raise NoiseError(f"no {path}")
        sampled, density = read_figures(log.read_text(errors="replace").split("\n"))
        capacitance = input_capacitance(netlist.read_text(),
                                        cap_corner(corner, root / "signoff" / limits))
    except NoiseError as error:
        sys.exit(f"noise_post: {error}")
    ktc = ktc_uv(capacitance, temp_c)
    compare = compare_uv(density)
    print(f"ktc_uv = {ktc:.4g}")
    print(f"compare_uv = {compare:.4g}")
    print(f"input_noise_uv = {total_uv(sampled, ktc, compare):.4g}")


if __name__ == "__main__":
    main()
