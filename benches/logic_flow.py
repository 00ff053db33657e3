#!/usr/bin/env python3
# Figures of the routed search logic

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
REPORT = ROOT / "build" / "flow" / "flow_report.txt"
FINAL_DATABASE = Path("results") / "sky130hd" / "emelna_sar" / "base" / "6_final.odb"
CORNERS = ("slow", "fast")
LINE = re.compile(r"^(\w+) = (\S+)$")


class ReportError(Exception):
    pass


def read_report(path):
    if not path.is_file():
        raise ReportError(f"no flow report {path}; run make flow")
    if not (path.parent / FINAL_DATABASE).is_file():
        raise ReportError(f"no routed database {path.parent / FINAL_DATABASE}; the flow did not finish")

    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise ReportError(f"{path}, line {number}: cannot read '{line.strip()}'")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ReportError(f"{path}, line {number}: {name} is not a number ('{text}')") from None
        if not math.isfinite(value):
            raise ReportError(f"{path}, line {number}: {name} is {text}")
        if name in figures:
            raise ReportError(f"{path}, line {number}: {name} is given twice")
        figures[name] = value
    return figures


def summarise(figures):
    def figure(name):
        if name not in figures:
            raise ReportError(f"the flow report has no {name}")
        return figures[name]

    def count(name):
        value = figure(name)
        if value != int(value) or value < 0:
            raise ReportError(f"{name} is {value}, not a count")
        return int(value)

    # Power at the slow corner, whose 1.28 V lies nearest the real supply
    return {
        "route_violations": count("route_violations"),
        "setup_slack_ns": min(figure(f"{corner}_setup_slack_ns") for corner in CORNERS),
        "hold_slack_ns": min(figure(f"{corner}_hold_slack_ns") for corner in CORNERS),
        "track_flops": count("track_flops"),
        "enable_flops": count("enable_flops"),
        "strobe_gate_setup_ns": min(figure(f"{corner}_strobe_gate_setup_ns") for corner in CORNERS),
        "strobe_gate_hold_ns": min(figure(f"{corner}_strobe_gate_hold_ns") for corner in CORNERS),
        "logic_power_uw": figure("slow_power_uw"),
    }


def main(arguments):
    path = Path(arguments[0]) if arguments else REPORT
    print(f"logic flow: reading {path}", flush=True)
    try:
        summary = summarise(read_report(path))
    except ReportError as error:
        print(f"logic flow: {error}", file=sys.stderr, flush=True)
        return 1
    for name, value in summary.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
