#!/usr/bin/env python3
# Gate-level search against the cycle model

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "logic"))
from test_emelna_sar import SearchModel  # noqa: E402

WAVEFORMS = "logic_gates.txt"
INPUTS = ["v(en)", "v(pd)", "v(cmp)", "v(track)"]
CODE = ["v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)"]
FLAGS = ["v(done)", "v(half)", "v(probe_low)", "v(probe_high)", "v(strobe)"]

# Inputs are read just ahead of each rising edge. Outputs are read 100 ns
# after it, the budget that the SDC gives them, and again before the next edge,
# where CLK is low and STROBE shows the strobe enable.
INPUT_LEAD = 50e-9
OUTPUT_DELAY = 100e-9
OUTPUT_LEAD = 50e-9


def fail(message):
    print(f"logic gates: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def read_waveforms(path):
    try:
        lines = path.read_text().splitlines()
        names = lines[0].split()
        values = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except (OSError, IndexError, ValueError) as error:
        fail(f"cannot read {path} ({error})")
    if values.ndim != 2 or values.shape[1] != len(names) or len(values) < 2:
        fail(f"{path} holds no waveforms")
    return {name: values[:, index] for index, name in enumerate(names)}


def rising_edges(time, clock, threshold):
    above = clock > threshold
    edges = []
    for index in np.flatnonzero(~above[:-1] & above[1:]):
        fraction = (threshold - clock[index]) / (clock[index + 1] - clock[index])
        edges.append(time[index] + fraction * (time[index + 1] - time[index]))
    return edges


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    waves = read_waveforms(folder / WAVEFORMS)
    missing = [name for name in ["time", "v(vdd)", "v(clk)"] + INPUTS + CODE + FLAGS if name not in waves]
    if missing:
        fail(f"{folder / WAVEFORMS} has no {', '.join(missing)}")
    time = waves["time"]
    supply = float(np.median(waves["v(vdd)"]))

    def level(name, at, strict):
        value = float(np.interp(at, time, waves[name]))
        if not strict:
            return int(value > supply / 2)
        if value > 0.9 * supply:
            return 1
        if value < 0.1 * supply:
            return 0
        return None

    def outputs(at):
        bits = [level(name, at, True) for name in CODE]
        flags = [level(name, at, True) for name in FLAGS]
        if None in bits or None in flags:
            return None
        return (int("".join(str(bit) for bit in bits), 2), *flags)

    # Follow the model through every rising edge of CLK
    edges = rising_edges(time, waves["v(clk)"], supply / 2)
    if len(edges) < 35:
        fail(f"only {len(edges)} rising edges of CLK")
    model = SearchModel()
    checks = failures = 0
    finished = False
    print(f"logic gates: {len(edges)} rising edges at {supply:.3f} V", flush=True)
    for index, edge in enumerate(edges):
        enable, power_down, compare, track = (level(name, edge - INPUT_LEAD, False) for name in INPUTS)
        if power_down:
            model.reset()
        else:
            model.clock(enable, compare, track)
        finished = finished or model.done == 1

        # STROBE is high with CLK and low in a low half that takes a decision
        end = edges[index + 1] if index + 1 < len(edges) else time[-1]
        for at, strobe in ((edge + OUTPUT_DELAY, 1), (end - OUTPUT_LEAD, 1 - model.strobe)):
            expected = model.levels() + (strobe,)
            checks += 1
            actual = outputs(at)
            if actual != expected:
                failures += 1
                print(f"logic gates: at {at * 1e6:.2f} us got {actual}, expected {expected}", flush=True)

    # A stimulus that never finishes a search checks too little
    if not finished:
        failures += 1
        print("logic gates: the stimulus never finished a search", flush=True)
    if model.moves == 0:
        failures += 1
        print("logic gates: the stimulus never moved the code in a check", flush=True)

    print(f"checks = {checks}", flush=True)
    print(f"failures = {failures}", flush=True)


if __name__ == "__main__":
    main()
