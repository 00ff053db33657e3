#!/usr/bin/env python3
# emelna_sar d_cosim smoke run

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "tests" / "cases" / "cosim_smoke.sp"
LIBRARY = ROOT / "build" / "cosim" / "emelna_sar_cosim.so"
FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$")

# The deck's drop crosses 150 mV between codes 19 and 20
EXPECTED = {"reset_code": 16, "final_code": 19, "final_done": 1, "final_half": 1, "strobe_falls": 5}
DONE_DELAY_US = (7.0, 9.0)


def fail(message):
    print(f"cosim smoke: {message}", flush=True)
    sys.exit(1)


def main():
    if not LIBRARY.is_file():
        fail(f"no {LIBRARY.relative_to(ROOT)}, run make cosim")

    # Run the deck from the project root, where its library path points
    print(f"cosim smoke: running {DECK.relative_to(ROOT)}", flush=True)
    log_dir = ROOT / "build" / "logic"
    log_dir.mkdir(parents=True, exist_ok=True)
    try:
        result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        fail(f"cannot start ngspice ({error})")
    (log_dir / "cosim_smoke.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"ngspice exited with {result.returncode}")
    if "d_cosim failed" in result.stdout + result.stderr:
        fail("d_cosim did not load the library")

    # Collect the echoed figures
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in [*EXPECTED, "done_delay_us"] if name not in figures]
    if missing:
        fail(f"missing figures: {', '.join(missing)}")

    # Compare with the known answer
    errors = 0
    for name, expected in EXPECTED.items():
        if figures[name] != expected:
            print(f"cosim smoke: {name} is {figures[name]:g}, expected {expected}", flush=True)
            errors += 1
    low, high = DONE_DELAY_US
    if not low < figures["done_delay_us"] <= high:
        print(f"cosim smoke: DONE came {figures['done_delay_us']:.3f} us after EN", flush=True)
        errors += 1

    for name in [*EXPECTED, "done_time_us", "done_delay_us"]:
        if name in figures:
            print(f"{name} = {figures[name]:g}", flush=True)
    if errors:
        fail(f"{errors} figures differ from the known answer")


if __name__ == "__main__":
    main()
