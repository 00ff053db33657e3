#!/usr/bin/env python3
"""Wiring loads between the drawn blocks, from the macro's extraction."""

import collections
import sys
from pathlib import Path

# Nets between the blocks of emelna_core, each with the ports that the
# blocks' own extractions give it
NETS = {
    "FILT": [("lna_core", "FILT"), ("bias_filter", "FILT")],
    "VB": [("lna_core", "VB"), ("lna_core", "IDAC"), ("bias_filter", "VB")],
    "DREP": [("lna_core", "DREP"), ("strongarm", "INN"), ("track_probe", "DREP")],
    "VTGT": [("strongarm", "INP")],
    "GREF": [("lna_core", "GREF"), ("track_probe", "GREF")],
    "CMP": [("strongarm", "CMP")],
    "STROBE": [("strongarm", "CLK")],
    "PROBE_LOW": [("track_probe", "PROBE_LOW")],
    "PROBE_HIGH": [("track_probe", "PROBE_HIGH")],
}


def net_capacitance(path):
    """Sum every capacitor on each net of an extracted netlist, in farads."""
    total = collections.Counter()
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Cc":
            value = float(words[3])
            total[words[1].lower()] += value
            total[words[2].lower()] += value
    return total


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: block_wiring.py EXTRACTED_FOLDER OUT.spice")
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])

    # Read the macro and each block as extracted on their own
    print(f"block_wiring: reading {folder}", flush=True)
    cells = {name: net_capacitance(folder / f"{name}.spice")
             for name in ["emelna_macro", "lna_core", "bias_filter", "strongarm", "track_probe"]}

    # Take each block's own share out of the macro's figure
    lines = ["* Wiring between the drawn blocks, from the macro's extraction",
             f"* Written by layout/block_wiring.py from {folder}/emelna_macro.spice",
             "* and the blocks' own extractions. Each net's load is the macro's",
             "* capacitance on it less the blocks' own, all taken to VSS.",
             ".subckt block_wiring VSS " + " ".join(NETS)]
    for net, ports in NETS.items():
        inside = sum(cells[cell][port.lower()] for cell, port in ports)
        wiring = cells["emelna_macro"][net.lower()] - inside
        if wiring < 0:
            raise SystemExit(f"block_wiring: {net} has less capacitance in the macro than in its blocks")
        lines.append(f"cwire_{net.lower()} {net} VSS {wiring * 1e15:.1f}f")
        print(f"block_wiring: {net} {wiring * 1e15:.1f} fF", flush=True)
    lines.append(".ends")

    # Report the macro's RFOUT stub, which spice/core_wiring.spice carries
    stub = cells["emelna_macro"]["rfout"] - cells["lna_core"]["rfout"]
    print(f"block_wiring: RFOUT stub {stub * 1e15:.1f} fF, carried in spice/core_wiring.spice", flush=True)
    output.write_text("\n".join(lines) + "\n")
    print(f"block_wiring: wrote {output}", flush=True)


if __name__ == "__main__":
    main()
