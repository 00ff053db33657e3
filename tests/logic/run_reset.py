#!/usr/bin/env python3
# emelna_sar reset test on Icarus

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FIGURE = re.compile(r"^unknown_outputs = (\d+)$")


def fail(message):
    print(f"reset test: {message}", flush=True)
    sys.exit(1)


def main():
    # Work under signoff's run folder when there is one
    work_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    build_dir = work_dir / "reset"
    shutil.rmtree(build_dir, ignore_errors=True)
    build_dir.mkdir(parents=True)
    program = build_dir / "reset_tb.vvp"

    # Compile the design with its reset test
    print("reset test: compiling with Icarus", flush=True)
    compile_command = [
        "iverilog", "-g2012", "-Wall", "-s", "reset_tb", "-o", str(program),
        str(ROOT / "rtl" / "emelna_sar.sv"),
        str(Path(__file__).resolve().parent / "reset_tb.sv"),
    ]
    try:
        result = subprocess.run(compile_command, capture_output=True, text=True)
    except OSError as error:
        fail(f"cannot start iverilog ({error})")
    if result.returncode != 0:
        fail(f"compilation failed\n{result.stdout}{result.stderr}")

    # Simulate and pass on its lines
    try:
        result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    except OSError as error:
        fail(f"cannot start vvp ({error})")
    figures = []
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures.append(int(match.group(1)))
        elif line.strip():
            print(line, flush=True)
    if result.returncode != 0:
        fail(f"simulation failed\n{result.stderr}")
    if len(figures) != 1:
        fail("the simulation printed no unknown_outputs figure")

    print(f"unknown_outputs = {figures[0]}", flush=True)


if __name__ == "__main__":
    main()
