#!/usr/bin/env python3
"""Write a gate-level Yosys netlist of sg13g2 standard cells as a SPICE subcircuit."""

import argparse
import re
import sys

INSTANCE = re.compile(r"^\s*(sg13g2_\w+)\s+(\S+)\s*\((.*?)\);", re.S | re.M)
PIN = re.compile(r"\.(\w+)\(([^()]*)\)")
MODULE = re.compile(r"^\s*module\s+(\w+)\s*\(([^)]*)\);", re.M)
DECLARATION = re.compile(r"^\s*(input|output|inout)\s+(?:\[(\d+):(\d+)\]\s+)?(\w+)\s*;", re.M)
WIRE_PER_PIN_FF = 1.0
WIRE_BASE_FF = 2.0


def read_cell_pins(path):
    pins = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt":
                pins[fields[1]] = fields[2:]
    return pins


def net_name(verilog_net):
    net = verilog_net.strip().lstrip("\\")
    bit = re.fullmatch(r"(\w+)\[(\d+)\]", net)
    if bit:
        base, index = bit.groups()
        if base.startswith("_"):
            return f"n{base.strip('_')}_{index}"
        return f"{base}{index}"
    if re.fullmatch(r"_\d+_", net):
        return "n" + net.strip("_")
    if re.fullmatch(r"\w+", net):
        return net
    raise ValueError(f"net {verilog_net!r} is not a single bit")


def module_ports(text, top):
    headers = dict(MODULE.findall(text))
    if top not in headers:
        raise ValueError(f"module {top} not found")
    widths = {name: (msb, lsb) for _, msb, lsb, name in DECLARATION.findall(text)}
    ports = []
    for name in (field.strip() for field in headers[top].split(",")):
        if name not in widths:
            raise ValueError(f"port {name} has no direction")
        msb, lsb = widths[name]
        if msb:
            low, high = sorted((int(msb), int(lsb)))
            ports += [f"{name}{i}" for i in range(low, high + 1)]
        else:
            ports.append(name)
    return ports


def convert(text, cell_pins, top, supply, ground):
    if re.search(r"^\s*assign\b", text, re.M):
        raise ValueError("netlist has assign statements; run opt_clean -purge and hilomap first")
    ports = module_ports(text, top)
    lines = []
    fanout = {}
    for index, (cell, _, body) in enumerate(INSTANCE.findall(text)):
        if cell not in cell_pins:
            raise ValueError(f"cell {cell} is not in the SPICE library")
        connected = {pin: net_name(net) for pin, net in PIN.findall(body)}
        nodes = []
        for pin in cell_pins[cell]:
            if pin == "VDD":
                nodes.append(supply)
            elif pin == "VSS":
                nodes.append(ground)
            elif pin in connected:
                nodes.append(connected.pop(pin))
                fanout[nodes[-1]] = fanout.get(nodes[-1], 0) + 1
            else:
                raise ValueError(f"{cell} pin {pin} is unconnected")
        if connected:
            raise ValueError(f"{cell} has no pins {sorted(connected)}")
        lines.append(f"x{index} {' '.join(nodes)} {cell}")
    if not lines:
        raise ValueError("no standard cell instances found")
    unused = [port for port in ports if port not in fanout]
    if unused:
        raise ValueError(f"ports {unused} reach no cell")

    wires = []
    for net in sorted(fanout):
        load = WIRE_BASE_FF + WIRE_PER_PIN_FF * fanout[net]
        wires.append(f"xw_{net} {net} {ground} cparasitic c={load:g}f")
    return ports + [supply, ground], lines, wires


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="gate-level Verilog from yosys write_verilog -noattr")
    parser.add_argument("--cells", required=True, help="the kit's standard-cell SPICE netlist")
    parser.add_argument("--top", default="dwa")
    parser.add_argument("--command", default="make -f rtl/dwa.mk dwa",
                        help="command named in the header")
    parser.add_argument("--source", default="rtl/dwa.sv")
    arguments = parser.parse_args()

    with open(arguments.netlist) as handle:
        text = handle.read()
    try:
        ports, lines, wires = convert(text, read_cell_pins(arguments.cells), arguments.top, "vdd", "vss")
    except ValueError as error:
        sys.exit(f"dwa_spice: {error}")

    print(f"* {arguments.top}, generated from {arguments.source} by '{arguments.command}' (yosys to sg13g2 standard cells)")
    print("* do not edit: change the rtl and regenerate")
    print(f"* {len(lines)} cells")
    print()
    print(f".subckt {arguments.top} {' '.join(ports)}")
    print("\n".join(lines))
    print()
    print("* wire loads, 2 fF plus 1 fF per pin")
    print("\n".join(wires))
    print(f".ends {arguments.top}")


if __name__ == "__main__":
    main()
