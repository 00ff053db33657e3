#!/usr/bin/env python3
"""Table of the model gain against temperature."""

import csv
import sys
import tomllib
from pathlib import Path

COLUMNS = ("corner", "process", "vdd", "temp_c", "gain_cal_db", "gain_reset_db", "gain_transistors_db", "code")
FIGURES = {"gain_cal_db": "gain_cal", "gain_reset_db": "gain_reset", "gain_transistors_db": "gain_transistors",
           "code": "code"}


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: temperature_table.py CONFIG VALUES_CSV TABLE_CSV")
    config, values, table = (Path(argument) for argument in sys.argv[1:])
    corners = tomllib.loads(config.read_text())["corner"]

    # Read each row's figure at each corner
    found = {}
    if values.is_file():
        with values.open(newline="") as stream:
            for record in csv.DictReader(stream):
                found[(record["row"], record["where"])] = record["value"]
    else:
        print(f"no {values}", file=sys.stderr)

    # Write one line for each corner, with empty cells where a run gave nothing
    missing = 0
    table.parent.mkdir(parents=True, exist_ok=True)
    with table.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(COLUMNS)
        for corner in corners:
            cells = [corner["name"], corner["process"], corner["vdd"], corner["temp"]]
            for column in COLUMNS[4:]:
                value = found.get((FIGURES[column], corner["name"]), "")
                missing += value == ""
                if column == "code" and value:
                    value = str(round(float(value)))
                cells.append(value)
            writer.writerow(cells)
            print(",".join(str(cell) for cell in cells))
    print(f"wrote {table}")
    if missing:
        print(f"{missing} figures missing from {values}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
