#!/usr/bin/env python3
import argparse
import json
import re
import sys

POWER = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}


def kit_ports(spice_path):
    ports = {}
    with open(spice_path) as handle:
        for line in handle:
            match = re.match(r"\.subckt\s+(\S+)\s+(.*)", line, re.IGNORECASE)
            if match:
                ports[match.group(1)] = match.group(2).split()
    return ports


def liberty_outputs(liberty_path):
    outputs = set()
    cell = pin = None
    with open(liberty_path) as handle:
        for line in handle:
            match = re.match(r'\s*cell\s*\(\s*"?([^")]+)"?\s*\)', line)
            if match:
                cell = match.group(1)
                continue
            match = re.match(r'\s*pin\s*\(\s*"?([^")]+)"?\s*\)', line)
            if match:
                pin = match.group(1)
                continue
            match = re.match(r"\s*direction\s*:\s*\"?(\w+)", line)
            if match and cell and pin and match.group(1) == "output":
                outputs.add((cell, pin))
    return outputs


def net_names(module):
    names = {}
    for name, port in module["ports"].items():
        for index, bit in enumerate(port["bits"]):
            names[bit] = name if len(port["bits"]) == 1 else f"{name}_{index}"
    for name, net in sorted(module["netnames"].items(), key=lambda item: item[1]["hide_name"]):
        clean = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")
        for index, bit in enumerate(net["bits"]):
            if bit in names or isinstance(bit, str):
                continue
            if net["hide_name"]:
                names[bit] = f"net{bit}"
            else:
                names[bit] = clean if len(net["bits"]) == 1 else f"{clean}_{index}"
    return names


def convert(netlist, top, ports, outputs, subckt, order):
    module = netlist["modules"][top]
    names = net_names(module)
    missing = [name for name in order if name not in module["ports"]]
    if missing:
        sys.exit(f"error: {top} has no port {', '.join(missing)}")

    lines = [f".subckt {subckt} {' '.join(order)} VDD VSS"]
    for number, (instance, cell) in enumerate(sorted(module["cells"].items()), start=1):
        kind = cell["type"]
        if kind not in ports:
            sys.exit(f"error: cell {kind} is not in the kit's SPICE")
        nodes = []
        for pin in ports[kind]:
            if pin in POWER:
                nodes.append(POWER[pin])
                continue
            bits = cell["connections"].get(pin)
            if bits is None and (kind, pin) in outputs:
                nodes.append(f"open{number}_{pin.lower()}")
                continue
            if bits is None or len(bits) != 1:
                sys.exit(f"error: {instance} ({kind}) pin {pin} is not connected")
            bit = bits[0]
            if bit in ("0", "1"):
                sys.exit(f"error: {instance} ({kind}) pin {pin} is tied to a constant")
            nodes.append(names[bit])
        lines.append(f"xcell{number} {' '.join(nodes)} {kind}")
    lines.append(f".ends {subckt}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Yosys JSON netlist of kit cells as a SPICE subcircuit")
    parser.add_argument("netlist", help="Yosys write_json output")
    parser.add_argument("kit_spice", help="the kit's standard-cell SPICE")
    parser.add_argument("liberty", help="the Liberty used in synthesis")
    parser.add_argument("output")
    parser.add_argument("--top", default="sylis_seq")
    parser.add_argument("--subckt", default="sylis_seq_cells")
    parser.add_argument("--ports", default="clk pd biasok dec phase lclk flag ready")
    args = parser.parse_args()

    with open(args.netlist) as handle:
        netlist = json.load(handle)
    text = convert(netlist, args.top, kit_ports(args.kit_spice), liberty_outputs(args.liberty),
                   args.subckt, args.ports.split())
    with open(args.output, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main()
