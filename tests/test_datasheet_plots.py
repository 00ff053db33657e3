# Datasheet plot readers

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "datasheet_plots"
SCRIPT = ROOT / "doc" / "datasheet_plots.py"
sys.path.insert(0, str(SCRIPT.parent))

from datasheet_plots import (  # noqa: E402
    PlotInputError,
    calib_runs,
    hold_temperature,
    open_port_response,
    read_search,
    read_specification,
    read_temperature,
    temperature_series,
    read_values,
    to_db,
)

SEARCH_HEADER = " time v(en) v(done) code_sum v(vtgt) v(xdut.drep)\n"
SEARCH_ROWS = (
    " 0.0e+00 0.0 0.0 16.0 1.05 1.20\n"
    " 5.0e-06 1.2 0.0 8.0 1.05 1.08\n"
    " 1.1e-05 1.2 1.2 14.0 1.05 1.0515\n"
)

# Calibrated and reset-code gain of four runs, with one run repeated by a second row
VALUES = [
    "function,tt sample 1,13.10,dB,schematic",
    "function,tt sample 2,12.60,dB,schematic",
    "function,ff_hot sample 1,13.40,dB,schematic",
    "gain,ff_hot vdd=1.08 sample 1,12.44,dB,schematic",
    "gain_peak,tt sample 2,12.60,dB,schematic",
    "function_tt,tt,13.13,dB,schematic",
    "uncal_floor,tt sample 1,13.50,dB,schematic",
    "uncal_floor,tt sample 2,13.90,dB,schematic",
    "uncal_floor,ff_hot sample 1,12.10,dB,schematic",
    "uncal_floor_low_supply,ff_hot vdd=1.08 sample 1,11.49,dB,schematic",
    "nf,tt,4.76,dB,schematic",
]


def write_values(folder, lines):
    path = folder / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


def test_open_port_gain_and_reflection_of_an_ideal_amplifier():
    response = open_port_response(CASE / "amplifier.s2p")

    # Port 1 sees 5 nH and 150 ohm, port 2 gives -4 times the voltage across the 150 ohm
    input_impedance = 150 + 2j * np.pi * response.frequencies * 5e-9
    np.testing.assert_allclose(response.gain, 2 * -4 * 150 / (input_impedance + 50), rtol=1e-9)
    np.testing.assert_allclose(response.reflection, (input_impedance - 50) / (input_impedance + 50), rtol=1e-9)

    # |2 A R / (R + 50 + j w L)| at 2.4 GHz, worked by hand
    at = int(np.argmin(abs(response.frequencies - 2.4e9)))
    assert to_db(response.gain[at]) == pytest.approx(14.9853, abs=1e-3)
    assert response.gain[at].real < 0 and response.gain[at].imag > 0


def test_calib_runs_are_grouped_by_corner_in_either_order(tmp_path):
    specification = read_specification()
    results = []
    for lines in (VALUES, VALUES[::-1]):
        results.append(calib_runs(read_values(write_values(tmp_path, lines)), specification))
    assert results[0] == results[1]

    groups, left_out = results[0]
    assert left_out == ["tt"]
    assert [(run.sample, run.gain_db, run.reset_gain_db) for run in groups["tt"]] == [(1, 13.10, 13.50), (2, 12.60, 13.90)]
    assert [(run.vdd, run.gain_db, run.reset_gain_db) for run in groups["ff_hot"]] == [(None, 13.40, 12.10), (1.08, 12.44, 11.49)]
    assert groups["ss_cold"] == [] and groups["ss_hot"] == []


def test_two_values_for_one_run_fail(tmp_path):
    lines = VALUES + ["gain_peak,tt sample 1,13.20,dB,schematic"]
    with pytest.raises(PlotInputError, match="two values"):
        calib_runs(read_values(write_values(tmp_path, lines)), read_specification())


def test_a_run_without_its_reset_gain_fails(tmp_path):
    lines = [line for line in VALUES if not line.startswith("uncal_floor,tt sample 2")]
    with pytest.raises(PlotInputError, match="tt sample 2"):
        calib_runs(read_values(write_values(tmp_path, lines)), read_specification())


def test_garbled_gain_fails(tmp_path):
    lines = [line.replace("12.60", "12.6o") for line in VALUES]
    with pytest.raises(PlotInputError, match="not a number"):
        calib_runs(read_values(write_values(tmp_path, lines)), read_specification())


def test_search_transient_columns(tmp_path):
    path = tmp_path / "search.txt"
    path.write_text(SEARCH_HEADER + SEARCH_ROWS)
    data = read_search(path)
    assert list(data["code_sum"]) == [16.0, 8.0, 14.0]
    assert data["v(xdut.drep)"][-1] == 1.0515
    assert data["time"][1] == 5e-6


@pytest.mark.parametrize("text", [
    "",
    SEARCH_HEADER,
    SEARCH_HEADER.replace("code_sum", "code") + SEARCH_ROWS,
    SEARCH_HEADER + SEARCH_ROWS.replace("1.08", "nan"),
    SEARCH_HEADER + SEARCH_ROWS.replace(" 1.0515", ""),
    SEARCH_HEADER + SEARCH_ROWS.rstrip("\n"),
    SEARCH_HEADER + SEARCH_ROWS.replace("5.0e-06", "2.0e-05"),
])
def test_broken_search_transient_fails(tmp_path, text):
    path = tmp_path / "search.txt"
    path.write_text(text)
    with pytest.raises(PlotInputError):
        read_search(path)


def test_model_temperature_rows():
    points = read_temperature(CASE / "temperature.csv")
    assert len(points) == 6
    assert points[0].corner == "tt_0c" and points[0].temp_c == 0 and points[0].gain_transistors_db == 13.18
    assert math.isnan(points[1].gain_transistors_db) and math.isnan(points[1].gain_transistors_held_db)
    assert points[-1].code == 15 and points[-1].code_held == 13
    assert points[-1].gain_held_db == 12.10 and points[-1].gain_transistors_held_db == 12.12


def test_model_temperature_series_are_processes_and_supplies():
    series = temperature_series(read_temperature(CASE / "temperature.csv"))
    assert list(series) == [("tt", 1.2), ("ss", 1.08)]
    assert [point.temp_c for point in series[("ss", 1.08)]] == [0, 27, 70]


def test_model_temperature_holds_the_codes_searched_at_27c():
    assert hold_temperature(temperature_series(read_temperature(CASE / "temperature.csv"))) == 27


@pytest.mark.parametrize("old, new, message", [
    ("15,13,27", "15,12,27", "holds codes"),
    ("13,13,27", "13,12,27", "holds codes"),
    ("12.94,13.55,14.31,,,11,13,27", "12.94,13.55,14.31,,,11,13,25", "temperatures"),
])
def test_model_temperature_with_unlike_held_codes_fails(tmp_path, old, new, message):
    text = (CASE / "temperature.csv").read_text()
    assert old in text
    path = tmp_path / "temperature.csv"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(PlotInputError, match=message):
        hold_temperature(temperature_series(read_temperature(path)))


def test_model_temperature_held_code_unlike_the_search_at_27c_fails(tmp_path):
    text = (CASE / "temperature.csv").read_text()
    path = tmp_path / "temperature.csv"
    path.write_text(text.replace("13.16,13.57,,,14,14,27", "13.16,13.57,,,15,14,27"))
    with pytest.raises(PlotInputError, match="searched code 15 but holds 14"):
        hold_temperature(temperature_series(read_temperature(path)))


@pytest.mark.parametrize("old, new", [
    ("gain_reset_db,", ""),
    ("12.90", "12.9.0"),
    (",16,14,27\n", ",32,14,27\n"),
    (",16,14,27\n", ",16,33,27\n"),
    ("13.62,", ","),
    (",27\n", ",x\n"),
    ("gain_held_db,", ""),
    ("ss_27c,ss,1.08,27", "ss_27c,ss,1.08,0"),
    ("ss_27c,ss,", "ss_27c,,"),
])
def test_broken_model_temperature_fails(tmp_path, old, new):
    text = (CASE / "temperature.csv").read_text()
    assert old in text
    path = tmp_path / "temperature.csv"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(PlotInputError):
        read_temperature(path)


def test_missing_and_garbled_touchstone_fail(tmp_path):
    with pytest.raises(PlotInputError):
        open_port_response(tmp_path / "rf.s2p")
    garbled = tmp_path / "rf.s2p"
    garbled.write_text((CASE / "amplifier.s2p").read_text().replace("5.449150811769e-01", "5.44915O811769e-01"))
    with pytest.raises(PlotInputError):
        open_port_response(garbled)


def test_command_fails_on_a_missing_run_folder(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none"), "--out", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "no run folder" in done.stderr
    assert not list(tmp_path.glob("*.png"))


def test_command_draws_the_model_plot_alone(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none"), str(CASE / "temperature.csv"),
                           "--only", "temperature", "--out", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    drawn = tmp_path / "gain_temperature.png"
    assert drawn.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert drawn.stat().st_size < 100_000
