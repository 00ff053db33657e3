# Datasheet plot readers

import json
import math
import re
import shutil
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
    SUBGHZ_BAND,
    PlotInputError,
    band_noise_figures,
    calib_runs,
    hold_temperature,
    open_port_response,
    read_search,
    read_specification,
    read_temperature,
    sampled_gains,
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

# Calibrated and reset-code gain of four runs, with one run repeated by a second row,
# and sub-GHz gains that the 2.4 GHz grouping must leave alone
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
    "function_subghz_tt,tt band=1,22.70,dB,schematic",
    "gain_subghz,tt band=1 sample 1,20.19,dB,schematic",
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


# Sub-GHz setting

BOLTZMANN = 1.380649e-23
CORNER_TEMPERATURES = {"tt": 27.0, "ss_cold": 0.0, "ss_hot": 70.0, "ff_hot": 70.0}
NF_2G4 = {"tt": 4.35, "ss_cold": 4.37, "ss_hot": 5.23, "ff_hot": 4.54}
NF_SUBGHZ = {"tt": (4.87, 4.50), "ss_cold": (4.75, 4.38), "ss_hot": (5.54, 5.13), "ff_hot": (5.03, 4.67)}


def subghz_gain_lines(samples=2):
    lines = []
    for index, corner in enumerate(CORNER_TEMPERATURES):
        for sample in range(1, samples + 1):
            gain = 20.0 + 0.3 * index + 0.1 * sample
            lines.append(f"gain_subghz,{corner} band=1 sample {sample},{gain:.2f},dB,schematic")
            lines.append(f"gain_subghz_peak,{corner} band=1 sample {sample},{gain:.2f},dB,schematic")
    return lines


def write_noise(folder, temp_c, figures_db):
    """Noisy and quiet noise runs with a gain of 2 that give these noise figures at their frequencies."""
    kelvin = temp_c + 273.15
    header = " frequency         onoise_spectrum   inoise_spectrum\n"
    total, quiet = header, header
    for hertz, nf_db in figures_db.items():
        source = 4 * BOLTZMANN * 50 * kelvin * 2 ** 2
        amplifier = source * 290 / kelvin * (10 ** (nf_db / 10) - 1)
        total += f" {hertz:.10e} {math.sqrt(source + amplifier):.12e} {math.sqrt(source + amplifier) / 2:.12e}\n"
        quiet += f" {hertz:.10e} {math.sqrt(amplifier):.12e} {math.sqrt(amplifier) / 2:.12e}\n"
    (folder / "noise_total.txt").write_text(total)
    (folder / "noise_quiet.txt").write_text(quiet)


def make_folder(path):
    path.mkdir(parents=True)
    (path / "cells.spice").write_text("* lna_core\n.subckt lna_core\n.ends lna_core\n")
    return path


def write_run(run):
    """A run folder of both band settings with rf at every corner and calib at two corners."""
    spec = run / "spec"
    lines = subghz_gain_lines()
    for corner, temp_c in CORNER_TEMPERATURES.items():
        for folder, figures in ((f"{corner}", {2.4e9: NF_2G4[corner]}),
                                (f"{corner}_band_1", dict(zip((868e6, 915e6), NF_SUBGHZ[corner])))):
            made = make_folder(spec / "rf" / folder)
            (made / "rf.s2p").write_text((CASE / "amplifier_wide.s2p").read_text())
            write_noise(made, temp_c, figures)
        lines.append(f"nf,{corner},{NF_2G4[corner]},dB,schematic")
        lines.append(f"nf_subghz,{corner} band=1,{max(NF_SUBGHZ[corner])},dB,schematic")
        for sample in (1, 2):
            make_folder(spec / "rf" / f"{corner}_band_1_sample_{sample}")

    # Calib runs of both settings
    for where, gain, reset in (("tt sample 1", 13.1, 13.5), ("ff_hot sample 1", 13.4, 12.1)):
        lines += [f"function,{where},{gain},dB,schematic", f"uncal_floor,{where},{reset},dB,schematic"]
        make_folder(spec / "calib" / where.replace(" ", "_"))
    lines.append("function_subghz_tt,tt band=1,21.0,dB,schematic")
    make_folder(spec / "calib" / "tt_band_1")

    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return run


def draw(run, out):
    return subprocess.run([sys.executable, str(SCRIPT), str(run), "--only", "rf,nf,calib", "--out", str(out)],
                          capture_output=True, text=True)


def test_rows_of_a_figure_are_split_by_band():
    specification = read_specification()
    assert specification.rows_of_figure("rf.nf_db", 0) == ["nf"]
    assert specification.rows_of_figure("rf.nf_db", 1) == ["nf_subghz"]
    assert specification.rows_of_figure("calib.gain_db", 1) == ["function_subghz_tt"]
    assert specification.first_row("rf.gain_db", 1) == "gain_subghz"
    with pytest.raises(PlotInputError, match="band = 0"):
        specification.first_row("rf.gain_db", 0)


def test_sub_ghz_gains_are_grouped_by_corner_and_sample(tmp_path):
    groups = sampled_gains(read_values(write_values(tmp_path, subghz_gain_lines()[::-1])), read_specification())
    assert list(groups) == ["tt", "ss_cold", "ss_hot", "ff_hot"]
    assert [(run.sample, run.gain_db) for run in groups["ss_hot"]] == [(1, 20.7), (2, 20.8)]
    assert groups["tt"][0].where == "tt band=1 sample 1"


@pytest.mark.parametrize("change, message", [
    (lambda lines: [line for line in lines if ",ss_hot band=1" not in line], "ss_hot band=1 in any sample"),
    (lambda lines: [line for line in lines if "ff_hot band=1 sample 1," not in line], "samples 2, not 1 to 1"),
    (lambda lines: lines + ["gain_subghz,tt band=1 sample 3,20.5,dB,schematic"], "other corners"),
    (lambda lines: lines + ["gain_subghz,tt band=1,20.5,dB,schematic"], "not a mismatch sample"),
    (lambda lines: lines + ["gain_subghz_peak,ss_cold band=1 sample 1,20.41,dB,schematic"], "two values"),
])
def test_broken_sub_ghz_gains_fail(tmp_path, change, message):
    lines = change(subghz_gain_lines())
    with pytest.raises(PlotInputError, match=message):
        sampled_gains(read_values(write_values(tmp_path, lines)), read_specification())


def test_sub_ghz_noise_figures_at_868_and_915_mhz(tmp_path):
    write_noise(tmp_path, 70.0, {868e6: 5.54, 915e6: 5.13})
    figures = band_noise_figures(tmp_path, SUBGHZ_BAND, 70.0)
    assert list(figures) == [868e6, 915e6]
    assert figures[868e6] == pytest.approx(5.54, abs=1e-9) and figures[915e6] == pytest.approx(5.13, abs=1e-9)


def test_sub_ghz_noise_without_915_mhz_fails(tmp_path):
    write_noise(tmp_path, 27.0, {868e6: 4.87})
    with pytest.raises(PlotInputError, match="no point at 0.915 GHz"):
        band_noise_figures(tmp_path, SUBGHZ_BAND, 27.0)


def write_report(run, **changes):
    figures = {"spec.nf": 5.23, "spec.nf_subghz": 5.54, "calibrated_gain_spread_db": 0.3,
               "uncalibrated_gain_spread_db": 1.4, "calibrated_gain_spread_subghz_db": 1.0}
    figures.update(changes)
    (run / "report.json").write_text(json.dumps({"verdict": "OPEN", "figures": figures}))


def test_command_draws_both_band_settings(tmp_path):
    run = write_run(tmp_path / "run")
    write_report(run)
    done = draw(run, tmp_path / "out")
    assert done.returncode == 0, done.stderr
    print(done.stdout)
    assert "8 runs at 915 MHz, calibrated spread 1.000 dB" in done.stdout
    assert "not compared" not in done.stdout
    for name in ("gain_s11.png", "noise_figure.png", "calibrated_gain.png"):
        assert (tmp_path / "out" / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("spoil, message", [
    (lambda run: shutil.rmtree(run / "spec" / "rf" / "ss_cold_band_1"), "no run folder .*ss_cold_band_1"),
    (lambda run: (run / "spec" / "rf" / "tt_band_1" / "rf.s2p").unlink(), "tt_band_1/rf.s2p"),
    (lambda run: (run / "spec" / "rf" / "ff_hot_band_1" / "noise_quiet.txt").unlink(), "ff_hot_band_1/noise_quiet.txt"),
    (lambda run: shutil.rmtree(run / "spec" / "calib" / "tt_band_1"), "no run folder .*tt_band_1"),
    (lambda run: drop_values(run, "nf_subghz,ss_hot band=1"), "no rf.nf_db at ss_hot band=1"),
    (lambda run: drop_values(run, "function_subghz_tt,"), "no calib.gain_db at tt band=1"),
    (lambda run: drop_values(run, "gain_subghz,ff_hot band=1 sample 2", "gain_subghz_peak,ff_hot band=1 sample 2"),
     "ff_hot band=1 has 1 samples"),
    (lambda run: replace_values(run, "nf_subghz,tt band=1,4.87", "nf_subghz,tt band=1,4.97"), "4.8700 dB at worst"),
    (lambda run: write_report(run, calibrated_gain_spread_subghz_db=0.9), "calibrated_gain_spread_subghz_db = 0.9"),
    (lambda run: write_report(run, **{"spec.nf_subghz": 5.13}), "spec.nf_subghz = 5.13"),
])
def test_command_fails_on_a_missing_or_unlike_band_1_run(tmp_path, spoil, message):
    run = write_run(tmp_path / "run")
    spoil(run)
    done = draw(run, tmp_path / "out")
    print(done.stderr)
    assert done.returncode == 1
    assert re.search(message, done.stderr)
    assert not list((tmp_path / "out").glob("*.png"))


def drop_values(run, *starts):
    path = run / "spec" / "values.csv"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(line for line in lines if not line.startswith(starts)))


def replace_values(run, old, new):
    path = run / "spec" / "values.csv"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
