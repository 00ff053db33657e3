#!/usr/bin/env python3
"""Table of the model gain against temperature."""

import csv
import sys
import tomllib
from pathlib import Path

COLUMNS = ("corner", "process", "vdd", "temp_c", "gain_cal_db", "gain_held_db", "gain_reset_db",
           "gain_transistors_db", "gain_transistors_held_db", "code", "code_held", "hold_temp_c")
FIGURES = {"gain_cal_db": "gain_cal", "gain_held_db": "gain_held", "gain_reset_db": "gain_reset",
           "gain_transistors_db": "gain_transistors", "gain_transistors_held_db": "gain_transistors_held",
           "code": "code", "code_held": "code_held"}
CODES = ("code", "code_held")


def read_values(values):
    """Each row's figure at each corner, whatever settings the run carried ('tt_0c hold_temp=27')."""
    found = {}
    with values.open(newline="") as stream:
        for record in csv.DictReader(stream):
            key = (record["row"], record["where"].split()[0])
            if key in found and found[key] != record["value"]:
                raise ValueError(f"{values}: two values of {key[0]} at {key[1]}")
            found[key] = record["value"]
    return found


def hold_temperature(config):
    """The one hold_temp that every row of the model bench carries."""
    settings = {str(row.get("at", {}).get("hold_temp")) for row in config["spec"]}
    if len(settings) != 1 or "None" in settings:
        raise ValueError(f"the rows carry hold_temp {', '.join(sorted(settings))}, not one value each")
    return float(settings.pop())


def check_held_codes(lines, hold_temp):
    """Problems with the held code: it must be one code per process, and the searched code at hold_temp."""
    problems = []
    groups = {}
    for line in lines:
        groups.setdefault((line["process"], line["vdd"]), []).append(line)
    for (process, vdd), members in groups.items():
        held = {line["code_held"] for line in members if line["code_held"]}
        if len(held) > 1:
            problems.append(f"{process} at {vdd} V holds codes {', '.join(sorted(held))}, not one")
        at_hold = [line for line in members if float(line["temp_c"]) == hold_temp]
        if not at_hold:
            problems.append(f"{process} at {vdd} V has no corner at {hold_temp:g} C")
        for line in at_hold:
            if line["code_held"] != line["code"]:
                problems.append(f"{line['corner']} searched code {line['code']} but holds {line['code_held']}")
    return problems


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: temperature_table.py CONFIG VALUES_CSV TABLE_CSV")
    config_path, values, table = (Path(argument) for argument in sys.argv[1:])
    config = tomllib.loads(config_path.read_text())
    failed = False

    # Read each row's figure at each corner
    try:
        hold_temp = hold_temperature(config)
        found = read_values(values) if values.is_file() else {}
    except ValueError as error:
        sys.exit(f"temperature_table: {error}")
    if not values.is_file():
        print(f"no {values}", file=sys.stderr)

    # Write one line for each corner, with empty cells where a run gave nothing
    missing = 0
    lines = []
    table.parent.mkdir(parents=True, exist_ok=True)
    with table.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(COLUMNS)
        for corner in config["corner"]:
            line = {"corner": corner["name"], "process": corner["process"], "vdd": corner["vdd"],
                    "temp_c": corner["temp"]}
            for column in COLUMNS[4:-1]:
                value = found.get((FIGURES[column], corner["name"]), "")
                missing += value == ""
                if column in CODES and value:
                    value = str(round(float(value)))
                line[column] = value
            line["hold_temp_c"] = f"{hold_temp:g}"
            lines.append(line)
            writer.writerow([line[column] for column in COLUMNS])
            print(",".join(str(line[column]) for column in COLUMNS))
    print(f"wrote {table}")

    # Check the held code against the search at the hold temperature
    for problem in check_held_codes(lines, hold_temp):
        print(f"temperature_table: {problem}", file=sys.stderr)
        failed = True
    if missing:
        print(f"{missing} figures missing from {values}", file=sys.stderr)
        failed = True
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
