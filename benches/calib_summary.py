#!/usr/bin/env python3
"""Calibration bench summary."""

import re
import sys
from pathlib import Path

FIGURES = ("reset_code", "final_code", "gain_uncal_db", "gain_db", "drop_error_mv", "cal_time_us", "power_mw")
LINE = re.compile(r"^\s*([a-z_]+)\s*=\s*(\S+)\s*$")


def read_figures(log):
    found = {}
    for line in log.read_text().splitlines():
        match = LINE.match(line)
        if match and match.group(1) in FIGURES:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SystemExit(f"calib summary: unreadable {match.group(1)} in {log}: {match.group(2)}")
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise SystemExit(f"calib summary: {log} has no {', '.join(missing)}")
    return found


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: calib_summary.py RUN_FOLDER")
    folder = Path(sys.argv[1])
    log = folder / "run.log"
    if not log.is_file():
        raise SystemExit(f"calib summary: no {log}")
    figures = read_figures(log)

    # Print the short result
    print()
    print("| Figure | Reset code | After the search |")
    print("|---|---|---|")
    print(f"| Code | {figures['reset_code']:.0f} | {figures['final_code']:.0f} |")
    print(f"| Gain at 2.4 GHz | {figures['gain_uncal_db']:.2f} dB | {figures['gain_db']:.2f} dB |")
    print(f"| Drop error | | {figures['drop_error_mv']:.2f} mV |")
    print(f"| Time from EN to DONE | | {figures['cal_time_us']:.2f} us |")
    print(f"| Supply power | | {figures['power_mw']:.3f} mW |")
    print(f"\nRun folder: {folder}")


if __name__ == "__main__":
    main()
