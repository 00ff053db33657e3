#!/usr/bin/env python3
"""Model output against input power at the four corners, in each band setting."""

import argparse
import csv
import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
TWO_TONE_LEVELS_DBM = [-50 + 2.5 * step for step in range(21)]
ONE_TONE_LEVELS_DBM = [-40 + 1.0 * step for step in range(41)]


def fail(message):
    print(f"model-linearity failed: {message}", file=sys.stderr)
    sys.exit(1)


def output_dbm(amplitude):
    """Power that an output amplitude would deliver into 50 ohm."""
    return 10 * math.log10(amplitude ** 2 / (2 * 50) / 1e-3)


def bench_parameters(folder):
    """Parameters of the calibrated instance that the model bench simulated."""
    deck = folder / "model_gain.sp"
    if not deck.is_file():
        fail(f"the model bench left no {deck}")
    found = re.findall(r"^ncal \S+ \S+ \S+ \S+ \S+ emelna (.+)$", deck.read_text(), re.M)
    if len(found) != 1:
        fail(f"no calibrated instance in {deck}")
    parameters = {}
    for pair in found[0].split():
        key, _, value = pair.partition("=")
        parameters[key] = float(value)
    return parameters


def one_db_point(levels, gains):
    """Input power at which the gain has moved 1 dB from its small-signal value,
    and whether it fell or rose, or None if it never does."""
    for index in range(1, len(levels)):
        change = abs(gains[index] - gains[0])
        if change >= 1:
            before = abs(gains[index - 1] - gains[0])
            level = levels[index - 1] + (levels[index] - levels[index - 1]) * (1 - before) / (change - before)
            return level, "compression" if gains[index] < gains[0] else "expansion"
    return None


def run_folder(runs, corner, band):
    """Run folder of the model bench at a corner and band, as signoff names it."""
    return runs / "spec" / "model" / (f"{corner}_band_1" if band else corner)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "model"))
    parser.add_argument("--cores", default="3")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--bands", default="0,1", help="band settings, 0 for 2.4 GHz and 1 for sub-GHz")
    parser.add_argument("--schematic", action="store_true", help="simulate lna_core from its schematic")
    arguments = parser.parse_args()
    out = Path(arguments.out).resolve()
    runs = out / "linearity-bench"
    corners = arguments.corners.split(",")
    bands = [int(band) for band in arguments.bands.split(",")]
    if any(band not in bench.TONES for band in bands):
        fail(f"bands {arguments.bands} are not all 0 or 1")

    # Take the model parameters of each corner and band from the model bench
    command = ["signoff", "sim", "signoff/emelna.toml", "model", "--corner", ",".join(corners),
               "--samples", "0", "-j", arguments.cores, "--out", str(runs)]
    if arguments.schematic:
        command.append("--schematic")
    print(" ".join(command[:4]) + f" at {', '.join(corners)}", flush=True)
    if subprocess.run(command, cwd=ROOT).returncode != 0:
        fail("signoff sim of the model bench failed")

    rows = []
    for band in bands:
        tones = bench.TONES[band]["tones"]
        for corner in corners:
            folder = run_folder(runs, corner, band)
            parameters = bench_parameters(folder)
            if int(parameters["band"]) != band:
                fail(f"{folder} holds the model of band {parameters['band']:g}, not {band}")
            header = folder / "header.spice"
            label = f"{corner} band {band}"
            work = out / "linearity" / (f"{corner}_band_{band}")
            work.mkdir(parents=True, exist_ok=True)

            # Sweep two tones for the third-order products
            print(f"{label}: two tones at {tones[0] / 1e6:g} and {tones[1] / 1e6:g} MHz from "
                  f"{TWO_TONE_LEVELS_DBM[0]:.0f} to {TWO_TONE_LEVELS_DBM[-1]:.1f} dBm per tone", flush=True)
            found = bench.model_tones(work, "two_tones", header, parameters, TWO_TONE_LEVELS_DBM, tones,
                                      tones + bench.third_order(tones), cores=int(arguments.cores))
            for pin_dbm, amplitudes in zip(TWO_TONE_LEVELS_DBM, found):
                rows.append([band, corner, f"{pin_dbm:.1f}", f"{output_dbm(min(amplitudes[:2])):.3f}",
                             f"{output_dbm(max(amplitudes[2:])):.3f}"])
            iip3 = bench.iip3_dbm(TWO_TONE_LEVELS_DBM[0], found[0][:2], found[0][2:])

            # Sweep one tone for the compression point
            print(f"{label}: one tone at {tones[0] / 1e6:g} MHz from {ONE_TONE_LEVELS_DBM[0]:.0f} to "
                  f"{ONE_TONE_LEVELS_DBM[-1]:.0f} dBm", flush=True)
            single = bench.model_tones(work, "one_tone", header, parameters, ONE_TONE_LEVELS_DBM, tones[:1],
                                       tones[:1], cores=int(arguments.cores))
            gains = [output_dbm(amplitudes[0]) - pin_dbm for pin_dbm, amplitudes in zip(ONE_TONE_LEVELS_DBM, single)]
            point = one_db_point(ONE_TONE_LEVELS_DBM, gains)
            top = f"{ONE_TONE_LEVELS_DBM[-1]:.0f} dBm"
            moved = f"1 dB {point[1]} at {point[0]:.2f} dBm" if point else f"gain within 1 dB up to {top}"
            p1db = f"{point[0]:.2f} dBm" if point and point[1] == "compression" else f"none up to {top}"
            print(f"{label}: small-signal gain {gains[0]:.2f} dB, {moved}, P1dB {p1db}, IIP3 {iip3:.2f} dBm",
                  flush=True)

    table = out / "linearity.csv"
    with table.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["band", "corner", "pin_dbm", "fundamental_dbm", "im3_dbm"])
        writer.writerows(rows)
    print(f"wrote {table}")


if __name__ == "__main__":
    main()
