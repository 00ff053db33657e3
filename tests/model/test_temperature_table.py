"""Tests of the model's temperature table with the held code."""

import csv
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
SCRIPT = ROOT / "model" / "temperature_table.py"

CONFIG = """
[[corner]]
name = "tt_0c"
process = "tt"
vdd = 1.2
temp = 0

[[corner]]
name = "tt_27c"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "gain_cal"
figure = "model.gain_model_db"
at = { hold_temp = 27 }
"""

FIGURES = {
    "gain_cal": ("12.80", "12.70"),
    "gain_held": ("13.30", "12.70"),
    "gain_reset": ("13.60", "13.10"),
    "gain_transistors": ("12.93", "12.82"),
    "gain_transistors_held": ("13.41", "12.82"),
    "code": ("12", "14"),
    "code_held": ("14", "14"),
}


def run(tmp_path, figures=FIGURES, config=CONFIG):
    (tmp_path / "temperature.toml").write_text(config)
    lines = ["row,where,value,unit,netlist"]
    for row, values in figures.items():
        for corner, value in zip(("tt_0c", "tt_27c"), values):
            lines.append(f"{row},{corner} hold_temp=27.0,{value},dB,extracted")
    (tmp_path / "values.csv").write_text("\n".join(lines) + "\n")
    print(f"tabulating {len(lines) - 1} values")
    return subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "temperature.toml"),
                           str(tmp_path / "values.csv"), str(tmp_path / "table.csv")],
                          capture_output=True, text=True)


def test_table_holds_the_code_searched_at_27c(tmp_path):
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    with (tmp_path / "table.csv").open(newline="") as stream:
        rows = list(csv.DictReader(stream))
    assert [row["corner"] for row in rows] == ["tt_0c", "tt_27c"]
    assert rows[0]["gain_held_db"] == "13.30" and rows[0]["code_held"] == "14" and rows[0]["code"] == "12"
    assert rows[1]["gain_transistors_held_db"] == "12.82"
    assert {row["hold_temp_c"] for row in rows} == {"27"}


def test_held_code_unlike_the_search_at_27c_fails(tmp_path):
    done = run(tmp_path, dict(FIGURES, code_held=("13", "13")))
    assert done.returncode == 1
    assert "tt_27c searched code 14 but holds 13" in done.stderr


def test_two_held_codes_in_one_process_fail(tmp_path):
    done = run(tmp_path, dict(FIGURES, code_held=("15", "14")))
    assert done.returncode == 1
    assert "holds codes 14, 15" in done.stderr


def test_missing_figure_fails_but_writes_the_table(tmp_path):
    done = run(tmp_path, {row: values for row, values in FIGURES.items() if row != "gain_held"})
    assert done.returncode == 1
    assert "2 figures missing" in done.stderr
    assert (tmp_path / "table.csv").read_text().count("\n") == 3


def test_rows_without_one_hold_temperature_fail(tmp_path):
    done = run(tmp_path, config=CONFIG.replace("at = { hold_temp = 27 }\n", ""))
    assert done.returncode != 0
    assert "hold_temp" in done.stderr
