#!/usr/bin/env python3
"""Electrical characteristics table of the datasheet."""

import argparse
import csv
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_RUN = ROOT / "build" / "signoff" / "emelna"
DEFAULT_FLOW = ROOT / "build" / "flow" / "flow_report.txt"
DEFAULT_OUT = ROOT / "doc" / "datasheet" / "characteristics.rst"

# Label, rows whose values are pooled, unit, limit, source, digits
CHARACTERISTICS = [
    ("Gain at 2.4 GHz after the search", ["function_tt", "function", "gain"], "dB", "at least 10",
     "extracted", 2),
    ("Gain at 2.4 GHz at the reset code", ["uncal_floor", "uncal_floor_low_supply"], "dB", "none",
     "extracted", 2),
    ("Noise figure at 2.4 GHz", ["nf"], "dB", "at most 6", "extracted", 2),
    ("Worst S11, 2.35 to 2.45 GHz", ["s11"], "dB", "at most -7", "extracted", 1),
    ("Least Rollett K, 0.1 to 10 GHz", ["stability_k"], "", "above 1", "extracted", 2),
    ("Greatest abs(delta), 0.1 to 10 GHz", ["stability_delta"], "", "below 1", "extracted", 2),
    ("Time from EN to the final code", ["cal_time"], "us", "at most 10", "extracted", 2),
    ("Replica drop against its target", ["drop_error"], "mV", "at most 15", "extracted", 2),
    ("Analog supply power at 1.2 V, 27 C", ["power"], "mW", "at most 1.0", "extracted", 3),
    ("Gain at 2.4 GHz after tracking a step of the target", ["track_gain"], "dB", "at least 10", "extracted", 2),
    ("Replica drop against its target after tracking", ["track_drop_error"], "mV", "at most 15", "extracted", 2),
    ("Code after tracking against a search at the same target", ["track_code"], "codes", "at most 1",
     "extracted", 0),
    ("Main gate movement during steady checks", ["track_gate_step"], "mV", "at most 1", "extracted", 2),
    ("Supply current with PD high", ["pd_current"], "nA", "none (own row at most 1000)", "extracted", 2),
    ("Model gain against the transistors", ["model_gain"], "dB", "at most 1", "model", 2),
    ("IIP3 per tone, from the 50 ohm source", ["iip3"], "dBm", "at least -15 (stretch)", "model", 1),
    ("Comparator offset, magnitude", ["strongarm_offset"], "mV", "none (own row at most 2.3)",
     "schematic", 2),
    ("Comparator decision at 0.1 mV", ["strongarm_decision"], "ns", "none (own row at most 400)",
     "schematic", 0),
    ("Comparator input-referred noise, estimate", ["strongarm_noise"], "LSB", "none (own row at most 0.15)",
     "schematic", 3),
]
# Units that the table shows in place of the rows' uA
SCALES = {"nA": 1000.0}
# Label, goal, unit, limit, and the rows over whose runs the goal spans
GOALS = [
    ("Spread of the gain after the search", "calibrated_gain_spread_db", "dB", "at most 2.5",
     ["gain_peak", "gain_peak_low_supply"]),
    ("Spread of the gain at the reset code", "uncalibrated_gain_spread_db", "dB", "none, printed beside it",
     ["uncal_floor", "uncal_floor_low_supply"]),
]
TYPICAL = "tt"


class TableInputError(Exception):
    pass


def read_values(path):
    """Every value of every row, as (row, where, value)."""
    if not path.is_file():
        raise TableInputError(f"no {path}")
    values = []
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableInputError(f"{path} has no row, where and value columns")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise TableInputError(f"{path}: row {line['row']} at {line['where']} has the value {line['value']!r}") from None
            values.append((line["row"], line["where"], value))
    return values


def summarise(values, rows):
    """Least, typical and greatest value over the rows, with the typical one at tt alone."""
    pooled = [(where, value) for row, where, value in values if row in rows]
    if not pooled:
        raise TableInputError(f"no values for {', '.join(rows)}")
    numbers = [value for _, value in pooled]
    typical = [value for where, value in pooled if where == TYPICAL]
    if not typical:
        samples = [value for where, value in pooled if where.startswith(TYPICAL + " sample")]
        typical = [sum(samples) / len(samples)] if samples else []
    return min(numbers), (typical[0] if typical else None), max(numbers), len(pooled)


def read_flow(path):
    if not path.is_file():
        raise TableInputError(f"no {path}")
    figures = {}
    for line in path.read_text().splitlines():
        name, _, value = line.partition("=")
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            raise TableInputError(f"{path}: unreadable line {line!r}") from None
    for name in ("slow_setup_slack_ns", "fast_setup_slack_ns", "slow_hold_slack_ns", "fast_hold_slack_ns",
                 "slow_power_uw", "route_violations"):
        if name not in figures:
            raise TableInputError(f"{path} has no {name}")
    return figures


def runs(count):
    return f"{count} run" if count == 1 else f"{count} runs"


def number(value, digits):
    return "" if value is None else f"{value:.{digits}f}"


def render(values, goals, flow, run):
    lines = [
        ".. Generated by doc/datasheet_table.py from " + run + "; do not edit.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 34 9 9 9 7 17 15",
        "",
        "   * - Parameter",
        "     - Min",
        "     - Typ",
        "     - Max",
        "     - Unit",
        "     - Limit",
        "     - From",
    ]

    def add(label, low, typical, high, unit, limit, source):
        lines.extend([f"   * - {label}", f"     - {low}", f"     - {typical}", f"     - {high}",
                      f"     - {unit}", f"     - {limit}", f"     - {source}"])

    # Rows of the run
    for label, rows, unit, limit, source, digits in CHARACTERISTICS:
        low, typical, high, count = summarise(values, rows)
        scale = SCALES.get(unit, 1.0)
        low, high = low * scale, high * scale
        typical = None if typical is None else typical * scale
        add(label, number(low, digits), number(typical, digits), number(high, digits), unit, limit,
            f"{source}, {runs(count)}")

    # Spreads over every corner and sample
    for label, name, unit, limit, rows in GOALS:
        if name not in goals:
            raise TableInputError(f"the run's report has no {name}")
        count = summarise(values, rows)[3]
        add(label, "", "", number(goals[name], 2), unit, limit, f"extracted, {runs(count)}")

    # Logic through the flow
    add("Logic setup slack, slow and fast", number(min(flow["slow_setup_slack_ns"], flow["fast_setup_slack_ns"]), 2),
        "", "", "ns", "at least 0", "routed logic, flow")
    add("Logic hold slack, slow and fast", number(min(flow["slow_hold_slack_ns"], flow["fast_hold_slack_ns"]), 3),
        "", "", "ns", "at least 0", "routed logic, flow")
    add("Logic power at 1 MHz, slow library", "", number(flow["slow_power_uw"], 2), "", "uW", "none",
        "routed logic, flow")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's table of electrical characteristics.")
    parser.add_argument("run", nargs="?", default=str(DEFAULT_RUN), help="signoff run folder")
    parser.add_argument("--flow", default=str(DEFAULT_FLOW), help="the flow's report")
    parser.add_argument("--out", default=str(DEFAULT_OUT), help="RST file to write")
    args = parser.parse_args(argv)

    run = Path(args.run)
    try:
        print(f"datasheet_table: reading {run}", flush=True)
        values = read_values(run / "spec" / "values.csv")
        report = run / "report.json"
        if not report.is_file():
            raise TableInputError(f"no {report}")
        goals = json.loads(report.read_text()).get("figures", {})
        flow = read_flow(Path(args.flow))
        text = render(values, goals, flow, f"signoff run signoff/emelna.toml ({run.name})")
    except (TableInputError, json.JSONDecodeError) as error:
        print(f"datasheet_table: error: {error}", file=sys.stderr)
        return 1

    Path(args.out).write_text(text)
    print(f"datasheet_table: wrote {args.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
