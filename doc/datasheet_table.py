#!/usr/bin/env python3
"""Electrical characteristics table of the datasheet."""

import argparse
import csv
import json
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_RUN = ROOT / "build" / "signoff" / "emelna"
DEFAULT_FLOW = ROOT / "build" / "flow" / "flow_report.txt"
DEFAULT_OUT = ROOT / "doc" / "datasheet" / "characteristics.rst"
LIMITS = ROOT / "signoff" / "emelna.limits.toml"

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
    ("Gain at 915 MHz after the search, sub-GHz setting", ["function_subghz_tt"], "dB", "at least 10",
     "extracted", 2),
    ("Gain at 915 MHz after the trim search of the rf bench, sub-GHz setting", ["gain_subghz"], "dB",
     "at least 10", "extracted", 2),
    ("Noise figure, worse of 868 and 915 MHz, sub-GHz setting", ["nf_subghz"], "dB", "at most 6", "extracted", 2),
    ("Worst S11, 863 to 928 MHz, sub-GHz setting", ["s11_subghz"], "dB", "at most -7", "extracted", 1),
    ("Least Rollett K, 0.1 to 10 GHz, sub-GHz setting", ["stability_k_subghz"], "", "above 1", "extracted", 2),
    ("Greatest abs(delta), 0.1 to 10 GHz, sub-GHz setting", ["stability_delta_subghz"], "", "below 1",
     "extracted", 2),
    ("Analog supply power at 1.2 V, 27 C, sub-GHz setting", ["power_subghz"], "mW", "at most 0.6", "extracted", 3),
    ("Model gain against the transistors", ["model_gain"], "dB", "at most 1", "model", 2),
    ("Model gain at 915 MHz against the transistors, sub-GHz setting", ["model_gain_subghz"], "dB", "at most 1",
     "model", 2),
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
    ("Spread of the gain at 915 MHz after the trim search, sub-GHz setting", "calibrated_gain_spread_subghz_db",
     "dB", "at most 2.5", ["gain_subghz"]),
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


def without_band(where):
    """A run's name without its band setting ('tt band=1 sample 2' gives 'tt sample 2')."""
    return " ".join(word for word in where.split() if not word.startswith("band="))


def summarise(values, rows):
    """Least, typical and greatest value over the rows, with the typical one at tt alone.

    A sub-GHz run at tt counts as typical, since its band is the row's own setting.
    """
    pooled = [(without_band(where), value) for row, where, value in values if row in rows]
    if not pooled:
        raise TableInputError(f"no values for {', '.join(rows)}")
    numbers = [value for _, value in pooled]
    typical = [value for where, value in pooled if where == TYPICAL]
    if not typical:
        samples = [value for where, value in pooled if where.startswith(TYPICAL + " sample")]
        typical = [sum(samples) / len(samples)] if samples else []
    return min(numbers), (typical[0] if typical else None), max(numbers), len(pooled)


def read_row_corners(path=LIMITS):
    """Corners that each row of the specification runs at."""
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableInputError(f"cannot read {path}: {error}") from None
    corners = [corner["name"] for corner in data.get("corner", [])]
    return {row["name"]: row.get("corners", corners) for row in data.get("spec", [])}


def check_corners(values, rows, row_corners):
    """Fail on a row of the specification that lacks a value at one of its corners.

    Rows of the project's own configuration are not in the specification and are left to their bench.
    """
    for row in rows:
        if row not in row_corners:
            continue
        seen = {where.split()[0] for name, where, _ in values if name == row}
        if not seen:
            raise TableInputError(f"no values for {row}")
        missing = [corner for corner in row_corners[row] if corner not in seen]
        if missing:
            raise TableInputError(f"row {row} has no value at {', '.join(missing)}")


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
        row_corners = read_row_corners()
        for _, rows, *_ in CHARACTERISTICS:
            check_corners(values, rows, row_corners)
        for *_, rows in GOALS:
            check_corners(values, rows, row_corners)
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
