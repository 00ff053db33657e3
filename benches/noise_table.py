#!/usr/bin/env python3
"""Noise contributions of the rf bench at 2.4 GHz, grouped by block."""

import math
import re
import sys
from pathlib import Path

# ngspice prints each device's output noise density, and each of its sources below it
TOTAL = re.compile(r"^onoise[._](?:([a-z])\.)?(\S+?) = (\S+)$")
PART = re.compile(r"(_thermal|_1overf|_shot|\.(id|rd|rs|rg|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|1overf|flicker))$")
SPECTRUM = re.compile(r"^onoise_spectrum = (\S+)$", re.M)
GROUPS = ("source", "Lg loss", "Ls loss", "input-loop estimate", "M1", "M2", "R_D", "R_D bypass", "R_iso", "the rest")


def read_core(cells):
    """Map each instance of lna_core to its nets and device."""
    devices = {}
    inside = False
    for line in cells.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == "lna_core"
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0][0] in "xX":
            names = [word for word in words[1:] if "=" not in word]
            devices[words[0].lower()] = ([net.lower() for net in names[:-1]], names[-1].lower())
    if not devices:
        raise SystemExit(f"noise table: no lna_core in {cells}")
    return devices


def core_group(nets, device):
    """Name the block of one lna_core device from its nets."""
    # The extraction names the amplifier's inner node DX after its instance
    nets = ["dx" if net == "xamp_dx" else net for net in nets]
    if "nfet" in device and len(nets) == 4:
        drain, gate, source = nets[:3]
        if gate == "g" and {drain, source} == {"dm", "rfs"}:
            return "M1"
        if gate == "vc" and {drain, source} == {"rfout", "dm"}:
            return "M2"
    if "pfet" in device and len(nets) == 4:
        drain, gate, source = nets[:3]
        if gate == "band" and {drain, source} == {"vdd", "dx"}:
            return "R_D bypass"
    if "res_" in device and len(nets) >= 2:
        # R_D is one resistor, or R_D1 and R_D2 in series through DX
        if set(nets[:2]) in ({"vdd", "rfout"}, {"dx", "rfout"}, {"vdd", "dx"}):
            return "R_D"
        if set(nets[:2]) == {"filt", "g"}:
            return "R_iso"
    return "the rest"


def group_of(path, core):
    """Name the block of one noisy device from its instance path."""
    parts = path.split(".")
    if parts[0] == "rsource":
        return "source"
    if parts[:2] == ["xboard", "rlg"]:
        return "Lg loss"
    if parts[:2] == ["xboard", "rls"]:
        return "Ls loss"
    if parts[:2] == ["xboard", "rinput_loop"]:
        return "input-loop estimate"
    if parts[0] == "xcore" and len(parts) > 1:
        if parts[1] not in core:
            raise SystemExit(f"noise table: {parts[1]} is not an instance of lna_core")
        return core_group(*core[parts[1]])
    return "the rest"


def contributions(log, core):
    """Sum the output noise power of each block."""
    text = log.read_text()
    spectrum = SPECTRUM.findall(text)
    if len(spectrum) < 1:
        raise SystemExit(f"noise table: no onoise_spectrum in {log}")
    total = float(spectrum[0]) ** 2
    power = dict.fromkeys(GROUPS, 0.0)
    for line in text.splitlines():

        # Take the first noise run only, with the source noisy
        if line.startswith("onoise_spectrum"):
            break
        match = TOTAL.match(line.strip())
        if not match or PART.search(match.group(2)):
            continue
        try:
            density = float(match.group(3))
        except ValueError:
            raise SystemExit(f"noise table: unreadable line in {log}: {line}")
        power[group_of(match.group(2), core)] += density ** 2
    found = sum(power.values())
    if abs(found - total) > 0.02 * total:
        raise SystemExit(f"noise table: the devices add up to {found:.4g} V2/Hz against {total:.4g}")
    return power, total


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: noise_table.py RF_RUN_FOLDER")
    folder = Path(sys.argv[1])
    for name in ("noise.log", "cells.spice"):
        if not (folder / name).is_file():
            raise SystemExit(f"noise table: no {folder / name}")
    power, total = contributions(folder / "noise.log", read_core(folder / "cells.spice"))

    # Print each block's share of the output noise
    print(f"Output noise at 2.4 GHz from {folder}")
    print("| Block | Share of the output noise |")
    print("|---|---|")
    for group in GROUPS:
        print(f"| {group} | {100 * power[group] / total:.1f}% |")


if __name__ == "__main__":
    main()
