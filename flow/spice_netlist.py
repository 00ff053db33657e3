#!/usr/bin/env python3
# Routed emelna_sar as the kit's cell SPICE

import re
import sys
from pathlib import Path

PORTS = ["CLK", "EN", "PD", "TRACK", "CMP", "CODE[4]", "CODE[3]", "CODE[2]", "CODE[1]", "CODE[0]", "DONE", "HALF",
         "STROBE", "PROBE_LOW", "PROBE_HIGH"]
SUPPLY_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CONSTANTS = {"1'b0": "VSS", "1'b1": "VDD"}


def fail(message):
    print(f"spice netlist: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def node(name):
    name = name.strip().lstrip("\\").strip()
    if name in CONSTANTS:
        return CONSTANTS[name]
    return re.sub(r"[^A-Za-z0-9_]", "_", re.sub(r"\[(\d+)\]$", r"\1", name))


def read_verilog(path):
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", path.read_text(), flags=re.S)
    body = re.search(r"\bmodule\s+emelna_sar\b.*?;(.*)\bendmodule\b", text, re.S)
    if not body:
        fail(f"no module emelna_sar in {path}")

    ports = set()
    instances = []
    for statement in body.group(1).split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        declaration = re.match(r"^(input|output|inout)\s+(\[(\d+):(\d+)\]\s+)?(\S+)$", statement)
        if declaration:
            name = declaration.group(5)
            if declaration.group(2):
                high, low = int(declaration.group(3)), int(declaration.group(4))
                for bit in range(min(high, low), max(high, low) + 1):
                    ports.add(f"{name}[{bit}]")
            else:
                ports.add(name)
            continue
        if statement.startswith("wire "):
            continue
        if statement.startswith("assign "):
            fail(f"cannot map the assignment '{statement}'")
        instance = re.match(r"^(\S+)\s+(\\\S+|\S+)\s*\((.*)\)$", statement)
        if not instance:
            fail(f"cannot read '{statement}'")
        pins = dict(re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", instance.group(3)))
        instances.append((instance.group(1), instance.group(2), pins))
    return ports, instances


def read_cells(path):
    cells = {}
    lines = path.read_text().splitlines()
    index = 0
    while index < len(lines):
        words = lines[index].split()
        if words and words[0].lower() == ".subckt":
            start = index
            while not lines[index].lower().startswith(".ends"):
                index += 1
            cells[words[1]] = (words[2:], lines[start:index + 1])
        index += 1
    return cells


def read_net_capacitance(path):
    names = {}
    capacitance = {}
    unit = 1e-12
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == "*C_UNIT":
            unit = float(words[1]) * {"PF": 1e-12, "FF": 1e-15}[words[2].upper()]
        elif len(words) == 2 and re.fullmatch(r"\*\d+", words[0]):
            names[words[0]] = words[1].replace("\\", "")
        elif len(words) >= 3 and words[0] == "*D_NET":
            name = names.get(words[1], words[1]).replace("\\", "")
            capacitance[node(name)] = float(words[2]) * unit
    return capacitance


def main():
    arguments = sys.argv[1:]
    wiring = "--no-wiring" not in arguments
    arguments = [argument for argument in arguments if argument != "--no-wiring"]
    if len(arguments) != 4:
        fail("usage: spice_netlist.py [--no-wiring] ROUTED.v ROUTED.spef KIT_CELLS.spice OUT.spice")
    verilog, spef, kit, output = (Path(argument) for argument in arguments)

    print(f"spice netlist: reading {verilog}", flush=True)
    ports, instances = read_verilog(verilog)
    if ports != set(PORTS):
        fail(f"ports {sorted(ports)} differ from {PORTS}")
    cells = read_cells(kit)
    capacitance = read_net_capacitance(spef)

    # Connect each instance by the kit's pin order
    lines = [f".subckt emelna_sar VDD VSS {' '.join(node(port) for port in PORTS)}"]
    used = set()
    connected = set()
    floating = 0
    for index, (master, name, pins) in enumerate(instances):
        if master not in cells:
            fail(f"the kit's cell SPICE has no {master} (instance {name})")
        used.add(master)
        nodes = []
        for pin in cells[master][0]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif pins.get(pin):
                nodes.append(node(pins[pin]))
                connected.add(nodes[-1])
            else:
                floating += 1
                nodes.append(f"open_{floating}")
        lines.append(f"x{index} {' '.join(nodes)} {master}")

    # Add the routed wiring of each net as one capacitor to VSS
    # The copy for layout-versus-schematic leaves the wiring out, because its
    # layout carries the real wires.
    strays = sorted(set(capacitance) - connected)
    if strays:
        fail(f"the SPEF names nets that no cell pin reaches: {', '.join(strays)}")
    if not wiring:
        capacitance = {}
    for index, (net, value) in enumerate(sorted(capacitance.items())):
        lines.append(f"cwire{index} {net} VSS {value:.4g}")
    lines.append(".ends")

    # Copy the kit's cells that are used, so that plain ngspice runs the file
    for master in sorted(used):
        lines.append("")
        lines.extend(cells[master][1])

    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("* emelna_sar, routed, on sky130_fd_sc_hd\n" + "\n".join(lines) + "\n")
    print(f"spice netlist: {len(instances)} cells of {len(used)} kinds, "
          f"{len(capacitance)} wired nets, {floating} open pins, written to {output}", flush=True)


if __name__ == "__main__":
    main()
