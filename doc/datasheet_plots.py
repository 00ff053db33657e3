#!/usr/bin/env python3
"""Datasheet plots."""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from emelna_rf import RfReadError, read_touchstone  # noqa: E402
from emelna_rf.__main__ import BANDS as READER_BANDS  # noqa: E402
from emelna_rf.noise import noise_figure, read_noise  # noqa: E402
from emelna_rf.textfile import read_complete_text, read_numbers  # noqa: E402

LIMITS = ROOT / "signoff" / "emelna.limits.toml"
DEFAULT_RUN = ROOT / "build" / "signoff" / "emelna"
DEFAULT_MODEL = ROOT / "build" / "model" / "temperature.csv"
DEFAULT_SEARCH = ROOT / "build" / "datasheet" / "search"
DEFAULT_OUT = ROOT / "doc" / "datasheet"

REFERENCE_OHMS = 50.0
SEARCH_CORNER = "tt"
# Run folder of make search-transient: the corner with its --at setting
SEARCH_FOLDER = "tt_write_search_1.0"
SEARCH_COLUMNS = ("time", "v(en)", "v(done)", "code_sum", "v(vtgt)", "v(xdut.drep)")
TEMPERATURE_COLUMNS = (
    "corner", "process", "vdd", "temp_c", "gain_cal_db", "gain_held_db", "gain_reset_db",
    "gain_transistors_db", "gain_transistors_held_db", "code", "code_held", "hold_temp_c",
)
TEMPERATURE_OPTIONAL = ("gain_transistors_db", "gain_transistors_held_db")
CALIB_FIGURES = {"calib.gain_db": "gain_db", "calib.gain_uncal_db": "reset_gain_db"}
SPREAD_FIGURES = {"gain_db": "calibrated_gain_spread_db", "reset_gain_db": "uncalibrated_gain_spread_db"}
SUBGHZ_SPREAD_FIGURE = "calibrated_gain_spread_subghz_db"
SPREAD_TOLERANCE_DB = 5e-4
# The rf bench prints its noise figure to six digits
NOISE_TOLERANCE_DB = 5e-4
CORNER_COLOURS = ("#222222", "#1f77b4", "#d62728", "#9467bd", "#2ca02c", "#ff7f0e", "#8c564b", "#e377c2")
CORNER_DASHES = ("-", (0, (5, 2)), "-", (0, (6, 2, 1.5, 2)))
LIMIT_COLOUR = "#c0392b"
CAPTION_COLOUR = "#555555"

PLOTS = ("rf", "nf", "calib", "search", "temperature")
FILE_NAMES = {
    "rf": "gain_s11.png",
    "nf": "noise_figure.png",
    "calib": "calibrated_gain.png",
    "search": "search.png",
    "temperature": "gain_temperature.png",
}
WHERE = re.compile(r"^(?P<corner>[A-Za-z0-9_]+)(?P<settings>(?: [A-Za-z0-9_]+=\S+)*)(?: sample (?P<sample>\d+))?$")
CORE_LINE = re.compile(r"^\* lna_core(?P<extracted>, extracted by Magic)?\s*$", re.M)

plt.rcParams.update({
    "font.size": 10,
    "axes.titlesize": 11,
    "axes.labelsize": 10,
    "legend.fontsize": 8.5,
    "xtick.labelsize": 9,
    "ytick.labelsize": 9,
    "axes.grid": True,
    "grid.alpha": 0.3,
    "savefig.dpi": 100,
})


class PlotInputError(Exception):
    """An input that cannot give a trustworthy plot."""


def progress(message):
    print(f"datasheet_plots: {message}", flush=True)


def shown(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def complete_text(path, what):
    try:
        return read_complete_text(path, what)
    except RfReadError as error:
        raise PlotInputError(str(error)) from None


def utf8_text(path, what):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise PlotInputError(f"cannot read {what} {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise PlotInputError(f"{what} {path} is not UTF-8 text") from None
    if not text.strip():
        raise PlotInputError(f"{what} {path} is empty")
    return text


def finite_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotInputError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotInputError(f"{where}: {text!r} is not a finite number")
    return value


# Band settings

@dataclass(frozen=True)
class Band:
    setting: int
    title: str
    plot_hz: tuple
    shaded_hz: tuple
    shaded_label: str
    s11_hz: tuple
    gain_hz: float
    noise_hz: tuple
    gain_figure: str

    def where(self, corner):
        """The run of a corner in this setting, as values.csv names it."""
        return corner if self.setting == 0 else f"{corner} band={self.setting}"


def hertz_text(hertz):
    return f"{hertz / 1e9:g} GHz" if hertz >= 1e9 else f"{hertz / 1e6:g} MHz"


# The 2.4 GHz gain limit is a row of the whole circuit (calib), the sub-GHz one a row of the rf bench
BANDS = (
    Band(0, "2.4 GHz setting (BAND = 0)", (1e9, 4e9), (2.405e9, 2.480e9), "802.15.4 channels, 2.405 to 2.480 GHz",
         READER_BANDS["2.4g"]["s11_hz"], 2.4e9, READER_BANDS["2.4g"]["noise_hz"], "calib.gain_db"),
    Band(1, "Sub-GHz setting (BAND = 1)", (0.7e9, 1.1e9), READER_BANDS["subghz"]["s11_hz"],
         "802.15.4 sub-GHz bands, 863 to 928 MHz", READER_BANDS["subghz"]["s11_hz"], 915e6,
         READER_BANDS["subghz"]["noise_hz"], "rf.gain_db"),
)
MAIN_BAND, SUBGHZ_BAND = BANDS


# Specification

@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp_c: float

    @property
    def label(self):
        return f"{self.name} ({self.vdd:g} V, {self.temp_c:g} C)"


@dataclass(frozen=True)
class Specification:
    corners: tuple
    rows: dict

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise PlotInputError(f"corner {name!r} is not one of the specification's ({self.corner_names()})")

    def corner_names(self):
        return ", ".join(corner.name for corner in self.corners)

    def index(self, name):
        names = [corner.name for corner in self.corners]
        return names.index(name) if name in names else len(names)

    def colour(self, name):
        return CORNER_COLOURS[self.index(name) % len(CORNER_COLOURS)]

    def process_colour(self, process):
        """Colour of the first corner of the specification that runs at this process."""
        for corner in self.corners:
            if corner.name == process or corner.name.startswith(process + "_"):
                return self.colour(corner.name)
        return self.colour(process)

    def dashes(self, name):
        return CORNER_DASHES[self.index(name) % len(CORNER_DASHES)]

    def rows_of_figure(self, figure, band=0):
        """Rows that judge a figure in one band setting (a row without band in its at is BAND = 0)."""
        return [name for name, row in self.rows.items() if row.get("figure") == figure and row_band(row) == band]

    def first_row(self, figure, band=0):
        rows = self.rows_of_figure(figure, band)
        if not rows:
            raise PlotInputError(f"no row of the specification judges {figure} at band = {band}")
        return rows[0]

    def row_corners(self, rows):
        """Corners that any of the rows runs at, in the specification's order."""
        named = set()
        for row in rows:
            named.update(self.rows[row].get("corners") or [corner.name for corner in self.corners])
        return [corner.name for corner in self.corners if corner.name in named]

    def bound(self, row, key):
        value = self.rows.get(row, {}).get(key)
        if not isinstance(value, (int, float)):
            raise PlotInputError(f"the specification's row {row} has no {key} bound")
        return float(value)


def row_band(row):
    at = row.get("at", {})
    band = at.get("band", 0) if isinstance(at, dict) else 0
    if band not in (0, 1):
        raise PlotInputError(f"the specification's row {row.get('name')} sets band = {band!r}, which no plot knows")
    return int(band)


def read_specification(path=LIMITS):
    text = utf8_text(path, "limits file")
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise PlotInputError(f"limits file {path}: {error}") from None

    # Collect the corners in their written order
    corners = []
    for table in data.get("corner", []):
        try:
            corners.append(Corner(str(table["name"]), float(table["vdd"]), float(table["temp"])))
        except (KeyError, TypeError, ValueError):
            raise PlotInputError(f"limits file {path}: a corner lacks a name, vdd or temp") from None
    if not corners:
        raise PlotInputError(f"limits file {path} names no corner")

    rows = {str(table.get("name")): table for table in data.get("spec", [])}
    return Specification(tuple(corners), rows)


# S-parameters with port 2 open

@dataclass(frozen=True)
class OpenPortResponse:
    frequencies: np.ndarray
    gain: np.ndarray
    reflection: np.ndarray


def open_port_response(path):
    """Voltage gain into the open port 2 and S11 with port 2 open, from 50 ohm S-parameters."""
    try:
        network = read_touchstone(path)
    except RfReadError as error:
        raise PlotInputError(str(error)) from None

    # Convert to Z, which leaves port 2 open
    with np.errstate(all="ignore"):
        impedance = network.z
    if not np.all(np.isfinite(impedance)):
        raise PlotInputError(f"{path}: the Z-parameters are not finite, so port 2 cannot be left open")
    z11, z21 = impedance[:, 0, 0], impedance[:, 1, 0]

    # Refer the gain to the open-circuit voltage of a matched 50 ohm source
    gain = 2 * z21 / (z11 + REFERENCE_OHMS)
    reflection = (z11 - REFERENCE_OHMS) / (z11 + REFERENCE_OHMS)
    return OpenPortResponse(np.asarray(network.f, dtype=float), gain, reflection)


def to_db(values):
    return 20 * np.log10(np.maximum(np.abs(values), 1e-15))


# signoff's values

@dataclass(frozen=True)
class Value:
    row: str
    where: str
    text: str
    origin: str

    def number(self):
        return finite_number(self.text, f"{self.origin} ({self.row} at {self.where})")


@dataclass(frozen=True)
class GainRun:
    corner: str
    where: str
    sample: int
    gain_db: float


@dataclass(frozen=True)
class CalibRun:
    corner: str
    where: str
    sample: int
    vdd: float | None
    gain_db: float
    reset_gain_db: float


def read_values(path):
    text = utf8_text(path, "values file")
    records = list(csv.reader(text.splitlines()))
    header = records[0]
    for column in ("row", "where", "value"):
        if column not in header:
            raise PlotInputError(f"{path} line 1: no column {column!r} in {','.join(header)!r}")
    row_column, where_column, value_column = (header.index(name) for name in ("row", "where", "value"))

    # Check every record before any is used
    values = []
    for number, record in enumerate(records[1:], start=2):
        if not record:
            continue
        if len(record) != len(header):
            raise PlotInputError(f"{path} line {number}: {len(record)} fields where the header has {len(header)}")
        values.append(Value(record[row_column], record[where_column], record[value_column], f"{path} line {number}"))
    if not values:
        raise PlotInputError(f"{path}: no values")
    return values


def parse_where(where):
    """Corner, settings and sample of a run, as values.csv names it ('ff_hot vdd=1.08 sample 7')."""
    match = WHERE.match(where)
    if not match:
        raise PlotInputError(f"cannot read the run {where!r}")
    settings = dict(item.split("=", 1) for item in match.group("settings").split())
    sample = match.group("sample")
    return match.group("corner"), settings, None if sample is None else int(sample)


def run_folder_name(where):
    return where.replace("=", "_").replace(" ", "_")


def calib_runs(values, specification):
    """Calibrated and reset-code gain of every mismatch sample of calib, grouped by corner.

    Runs that hold no sample, or change more than the supply, are returned apart as left out.
    """
    fields = {}
    for figure, field in CALIB_FIGURES.items():
        rows = specification.rows_of_figure(figure, MAIN_BAND.setting)
        if not rows:
            raise PlotInputError(f"no row of the specification judges {figure}")
        fields.update((row, field) for row in rows)

    # Collect both figures of each run, which several rows repeat
    found = {}
    for value in values:
        field = fields.get(value.row)
        if field is None:
            continue
        number = value.number()
        figures = found.setdefault(value.where, {})
        if field in figures and figures[field] != number:
            raise PlotInputError(f"{value.origin}: {value.where} has two values of {field}, {figures[field]} and {number}")
        figures[field] = number
    if not found:
        raise PlotInputError("no calib gain in the values")

    # Group the sampled runs by corner
    groups = {corner.name: [] for corner in specification.corners}
    left_out = []
    for where, figures in found.items():
        corner, settings, sample = parse_where(where)
        specification.corner(corner)
        if sample is None or set(settings) - {"vdd"}:
            left_out.append(where)
            continue
        missing = [field for field in CALIB_FIGURES.values() if field not in figures]
        if missing:
            raise PlotInputError(f"{where} has no {' or '.join(missing)}")
        vdd = finite_number(settings["vdd"], where) if "vdd" in settings else None
        groups[corner].append(CalibRun(corner, where, sample, vdd, figures["gain_db"], figures["reset_gain_db"]))

    for runs in groups.values():
        runs.sort(key=lambda run: (run.vdd is not None, run.vdd or 0.0, run.sample))
    if not any(groups.values()):
        raise PlotInputError("no sampled calib run in the values")
    return groups, sorted(left_out)


def band_values(values, rows, figure):
    """Each run's value of a figure over the rows that judge it, which must agree where rows share a run."""
    found = {}
    for value in values:
        if value.row not in rows:
            continue
        number = value.number()
        if value.where in found and found[value.where] != number:
            raise PlotInputError(f"{value.origin}: two values of {figure} at {value.where}")
        found[value.where] = number
    return found


def corner_figures(values, specification, figure, band=MAIN_BAND):
    """One value of a figure at each corner that its rows name, in one band setting."""
    rows = specification.rows_of_figure(figure, band.setting)
    if not rows:
        raise PlotInputError(f"no row of the specification judges {figure} at band = {band.setting}")
    found = band_values(values, rows, figure)

    corners = specification.row_corners(rows)
    missing = [band.where(corner) for corner in corners if band.where(corner) not in found]
    if missing:
        raise PlotInputError(f"no {figure} at {', '.join(missing)}")
    return {corner: found[band.where(corner)] for corner in corners}, rows


def sampled_gains(values, specification, band=SUBGHZ_BAND):
    """Calibrated gain of every mismatch sample in a band setting, grouped by corner.

    Every corner that the rows name must hold the same samples, numbered from 1 without a gap.
    """
    rows = specification.rows_of_figure(band.gain_figure, band.setting)
    if not rows:
        raise PlotInputError(f"no row of the specification judges {band.gain_figure} at band = {band.setting}")
    found = band_values(values, rows, band.gain_figure)

    # Group the runs by corner
    groups = {corner: [] for corner in specification.row_corners(rows)}
    for where, number in found.items():
        corner, settings, sample = parse_where(where)
        if sample is None or set(settings) != {"band"} or finite_number(settings["band"], where) != band.setting:
            raise PlotInputError(f"{band.gain_figure} at {where} is not a mismatch sample of band = {band.setting}")
        if corner not in groups:
            raise PlotInputError(f"{band.gain_figure} at {where}, a corner that its rows do not name")
        groups[corner].append(GainRun(corner, where, sample, number))

    # Check that no corner lacks a sample
    expected = None
    for corner, runs in groups.items():
        runs.sort(key=lambda run: run.sample)
        samples = [run.sample for run in runs]
        if not samples:
            raise PlotInputError(f"no {band.gain_figure} at {band.where(corner)} in any sample")
        if samples != list(range(1, len(samples) + 1)):
            raise PlotInputError(f"{band.gain_figure} at {band.where(corner)} has samples "
                                 f"{', '.join(map(str, samples))}, not 1 to {len(samples)}")
        if expected is not None and samples != expected:
            raise PlotInputError(f"{band.where(corner)} has {len(samples)} samples of {band.gain_figure}, "
                                 f"other corners {len(expected)}")
        expected = samples
    return groups


def read_report_figures(run):
    path = Path(run) / "report.json"
    if not path.is_file():
        return None
    try:
        figures = json.loads(utf8_text(path, "report"))["figures"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise PlotInputError(f"{path} holds no readable figures") from None
    if not isinstance(figures, dict):
        raise PlotInputError(f"{path} holds no readable figures")
    return figures


def check_report_figure(figures, name, value):
    if figures is None:
        progress(f"no report.json, so {name} is not compared")
        return
    if name not in figures:
        raise PlotInputError(f"report.json has no figure {name}")
    reported = figures[name]
    if not isinstance(reported, (int, float)) or abs(reported - value) > SPREAD_TOLERANCE_DB:
        raise PlotInputError(f"report.json gives {name} = {reported}, but the values read give {value:.4f}")


# Run folders

def core_view(folders):
    """Whether lna_core was simulated from its extracted layout or its schematic in every folder."""
    views = {}
    for folder in folders:
        cells = Path(folder) / "cells.spice"
        match = CORE_LINE.search(utf8_text(cells, "cell netlist"))
        if not match:
            raise PlotInputError(f"{cells} does not say how lna_core was netlisted")
        views.setdefault("extracted layout" if match.group("extracted") else "schematic", []).append(folder)
    if not views:
        raise PlotInputError("no run folder to tell how lna_core was netlisted")
    if len(views) > 1:
        detail = "; ".join(f"{view} in {shown(found[0])}" for view, found in views.items())
        raise PlotInputError(f"the run mixes netlists of lna_core ({detail})")
    return next(iter(views))


def run_caption(run, view):
    run = Path(run)
    report = run / "report.json"
    stamp_source = report if report.is_file() else run
    kind = "signoff run" if report.is_file() else "signoff sim"
    stamp = datetime.fromtimestamp(stamp_source.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return f"{kind} in {shown(run)}, {stamp}, lna_core simulated from its {view}"


def model_caption(path):
    stamp = datetime.fromtimestamp(Path(path).stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return f"Verilog-A model, {shown(path)}, {stamp}"


# Search transient

def read_search(path):
    """Columns of the search transient written by the calib deck, by name."""
    text = complete_text(path, "search transient")
    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]

    header = tuple(lines[0][1].split())
    if header != SEARCH_COLUMNS:
        raise PlotInputError(f"{path} line {lines[0][0]}: header {' '.join(header)!r}, expected {' '.join(SEARCH_COLUMNS)!r}")

    # Read the samples
    rows = []
    for number, line in lines[1:]:
        try:
            rows.append(read_numbers(line, len(SEARCH_COLUMNS), f"{path} line {number}"))
        except RfReadError as error:
            raise PlotInputError(str(error)) from None
    if len(rows) < 2:
        raise PlotInputError(f"{path}: fewer than two time points")

    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise PlotInputError(f"{path}: time falls from one line to the next")
    return {name: data[:, index] for index, name in enumerate(SEARCH_COLUMNS)}


# Model against temperature

@dataclass(frozen=True)
class ModelPoint:
    corner: str
    process: str
    vdd: float
    temp_c: float
    gain_cal_db: float
    gain_held_db: float
    gain_reset_db: float
    gain_transistors_db: float
    gain_transistors_held_db: float
    code: int
    code_held: int
    hold_temp_c: float


def read_temperature(path):
    """Rows of the model's temperature sweep. The transistor gains are NaN where no transistor run was made."""
    text = utf8_text(path, "model temperature file")
    records = list(csv.reader(text.splitlines()))
    header = tuple(field.strip() for field in records[0])
    if header != TEMPERATURE_COLUMNS:
        raise PlotInputError(f"{path} line 1: header {','.join(header)!r}, expected {','.join(TEMPERATURE_COLUMNS)!r}")

    points = []
    seen = set()
    for number, record in enumerate(records[1:], start=2):
        if not record:
            continue
        where = f"{path} line {number}"
        if len(record) != len(header):
            raise PlotInputError(f"{where}: {len(record)} fields where {len(header)} are needed")
        fields = dict(zip(header, (field.strip() for field in record)))
        if not fields["corner"]:
            raise PlotInputError(f"{where}: no corner")

        # Read the numbers, allowing only the transistor gains to be blank
        numbers = {}
        for name in TEMPERATURE_COLUMNS[2:]:
            if name in TEMPERATURE_OPTIONAL and not fields[name]:
                numbers[name] = math.nan
            else:
                numbers[name] = finite_number(fields[name], f"{where}, {name}")
        for name in ("code", "code_held"):
            if numbers[name] != int(numbers[name]) or not 0 <= numbers[name] <= 31:
                raise PlotInputError(f"{where}: {name} {fields[name]} is not a 5-bit code")

        if not fields["process"]:
            raise PlotInputError(f"{where}: no process")
        key = (fields["process"], numbers["vdd"], numbers["temp_c"])
        if key in seen:
            raise PlotInputError(f"{where}: a second row for {fields['process']} at {numbers['vdd']:g} V and {numbers['temp_c']:g} C")
        seen.add(key)
        points.append(ModelPoint(fields["corner"], fields["process"], numbers["vdd"], numbers["temp_c"],
                                 numbers["gain_cal_db"], numbers["gain_held_db"], numbers["gain_reset_db"],
                                 numbers["gain_transistors_db"], numbers["gain_transistors_held_db"],
                                 int(numbers["code"]), int(numbers["code_held"]), numbers["hold_temp_c"]))
    if not points:
        raise PlotInputError(f"{path}: no data rows")
    return points


def hold_temperature(series):
    """The one temperature whose searched code each process holds, after checking the held codes."""
    temperatures = {point.hold_temp_c for points in series.values() for point in points}
    if len(temperatures) != 1:
        raise PlotInputError(f"the codes are held from {len(temperatures)} temperatures, not one")
    hold_temp = temperatures.pop()
    for (process, vdd), points in series.items():
        held = sorted({point.code_held for point in points})
        if len(held) != 1:
            raise PlotInputError(f"{process} at {vdd:g} V holds codes {held}, not one")
        for point in points:
            if point.temp_c == hold_temp and point.code != point.code_held:
                raise PlotInputError(f"{point.corner} searched code {point.code} but holds {point.code_held}")
    return hold_temp


def temperature_series(points):
    """Points of each process and supply, in order of temperature. The corner
    names of the record (tt_0c, tt_17p5c, ...) name one temperature each."""
    series = {}
    for point in points:
        series.setdefault((point.process, point.vdd), []).append(point)
    for members in series.values():
        members.sort(key=lambda point: point.temp_c)
    return series


# Drawing

def add_caption(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7.5, color=CAPTION_COLOUR, ha="left", va="bottom")


def save(figure, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
    progress(f"wrote {shown(path)} ({path.stat().st_size / 1000:.0f} kB)")


def mark_band(axis, band):
    axis.axvspan(band.shaded_hz[0] / 1e9, band.shaded_hz[1] / 1e9, color="#f5c542", alpha=0.35, lw=0)
    if band.setting == SUBGHZ_BAND.setting:
        for hertz in band.noise_hz:
            axis.axvline(hertz / 1e9, color="#777777", lw=0.9, ls=":", zorder=1)


def draw_rf(job, specification, path):
    figure, axes = plt.subplots(2, 2, figsize=(12, 5.8), sharex="col", gridspec_kw={"width_ratios": [1.5, 1]})

    for column, band in enumerate(BANDS):
        gain_axis, reflection_axis = axes[0, column], axes[1, column]
        low, high = band.plot_hz

        # Draw each corner over the plotted span
        for corner in specification.corners:
            response = job["responses"][band.setting][corner.name]
            keep = (response.frequencies >= low) & (response.frequencies <= high)
            gigahertz = response.frequencies[keep] / 1e9
            dashes = specification.dashes(corner.name)
            style = {"color": specification.colour(corner.name), "ls": dashes, "lw": 1.5,
                     "zorder": 2 if dashes == "-" else 3}
            gain_axis.plot(gigahertz, to_db(response.gain[keep]), label=corner.label, **style)
            reflection_axis.plot(gigahertz, to_db(response.reflection[keep]), **style)

        # Mark the band and the limits
        for axis in (gain_axis, reflection_axis):
            mark_band(axis, band)
        gain_limit = job["gain_limits"][band.setting]
        reflection_limit = job["reflection_limits"][band.setting]
        gain_axis.plot(band.gain_hz / 1e9, gain_limit, color=LIMIT_COLOUR, marker="^", ms=9, ls="none", zorder=5)
        reflection_axis.plot([band.s11_hz[0] / 1e9, band.s11_hz[1] / 1e9], [reflection_limit, reflection_limit],
                             color=LIMIT_COLOUR, lw=2.5, zorder=5)

        gain_axis.set_title(band.title)
        gain_axis.set_ylabel("Gain (dB)")
        reflection_axis.set_ylabel("S11 (dB)")
        reflection_axis.set_xlabel("Frequency (GHz)")
        reflection_axis.set_xlim(low / 1e9, high / 1e9)

        # Explain the markings of the band
        marks = [
            plt.Rectangle((0, 0), 1, 1, color="#f5c542", alpha=0.35, lw=0),
            Line2D([], [], color=LIMIT_COLOUR, marker="^", ms=8, ls="none"),
            Line2D([], [], color=LIMIT_COLOUR, lw=2.5),
        ]
        mark_labels = [
            band.shaded_label,
            f"gain limit, at least {gain_limit:g} dB at {hertz_text(band.gain_hz)}",
            f"S11 limit, at most {reflection_limit:g} dB from {hertz_text(band.s11_hz[0])} to {hertz_text(band.s11_hz[1])}",
        ]
        if band.setting == SUBGHZ_BAND.setting:
            marks.append(Line2D([], [], color="#777777", lw=0.9, ls=":"))
            mark_labels.append(" and ".join(hertz_text(hertz) for hertz in band.noise_hz))
        # Let matplotlib place the marks where the sub-GHz board's curves leave room
        location = "lower right" if band.setting == MAIN_BAND.setting else "best"
        reflection_axis.legend(marks, mark_labels, loc=location, fontsize=7.5, framealpha=0.9)

    axes[0, 0].legend(loc="lower center", ncol=2, framealpha=0.9)
    figure.suptitle("Gain into 150 fF and S11, output open, rf bench at its trimmed code", fontsize=11)
    add_caption(figure, job["caption"])
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path)


def draw_nf(job, specification, path):
    figure, (main_axis, subghz_axis) = plt.subplots(1, 2, figsize=(12, 4.4), gridspec_kw={"width_ratios": [1, 1.4]})
    names = [corner.name for corner in specification.corners]
    labels = [corner.label.replace(" (", "\n(") for corner in specification.corners]
    positions = np.arange(len(names))
    limits = job["limits"]
    top = max(max(limits.values()), max(job["nf"].values()),
              max(value for figures in job["nf_subghz"].values() for value in figures.values())) * 1.18

    # Draw one bar per corner at 2.4 GHz
    values = [job["nf"][name] for name in names]
    bars = main_axis.bar(positions, values, width=0.6, color=[specification.colour(name) for name in names])
    for bar, value in zip(bars, values):
        main_axis.text(bar.get_x() + bar.get_width() / 2, value + 0.08, f"{value:.2f}", ha="center", va="bottom",
                       fontsize=9)
    main_axis.set_title(f"{MAIN_BAND.title}, at {hertz_text(MAIN_BAND.noise_hz[0])}")

    # Draw a pair of bars per corner, one for each sub-GHz frequency
    width = 0.8 / len(SUBGHZ_BAND.noise_hz)
    hatches = ("", "//", "..")
    for index, hertz in enumerate(SUBGHZ_BAND.noise_hz):
        offsets = positions + (index - (len(SUBGHZ_BAND.noise_hz) - 1) / 2) * width
        values = [job["nf_subghz"][name][hertz] for name in names]
        bars = subghz_axis.bar(offsets, values, width=width * 0.92, color=[specification.colour(name) for name in names],
                               alpha=1.0 if index == 0 else 0.6, hatch=hatches[index % len(hatches)], edgecolor="white")
        for bar, value in zip(bars, values):
            subghz_axis.text(bar.get_x() + bar.get_width() / 2, value + 0.08, f"{value:.2f}", ha="center",
                             va="bottom", fontsize=8)
    subghz_axis.set_title(f"{SUBGHZ_BAND.title}, at " + " and ".join(hertz_text(hertz) for hertz in SUBGHZ_BAND.noise_hz))

    # Name the frequency of each bar of the pair
    pairs = [plt.Rectangle((0, 0), 1, 1, fc="#444444", alpha=1.0 if index == 0 else 0.6,
                           hatch=hatches[index % len(hatches)], ec="white")
             for index in range(len(SUBGHZ_BAND.noise_hz))]
    pair_labels = [hertz_text(hertz) for hertz in SUBGHZ_BAND.noise_hz]

    for band, axis in zip(BANDS, (main_axis, subghz_axis)):
        limit = limits[band.setting]
        line = axis.axhline(limit, color=LIMIT_COLOUR, lw=1.8, ls="--")
        axis.set_xticks(positions, labels)
        axis.set_ylim(0, top)
        axis.set_ylabel("Noise figure (dB)")
        axis.grid(axis="x", visible=False)
        handles, texts = [line], [f"limit, {limit:g} dB"]
        if band.setting == SUBGHZ_BAND.setting:
            handles, texts = pairs + handles, pair_labels + texts
        axis.legend(handles, texts, loc="upper right", ncol=len(handles), framealpha=0.9)

    figure.suptitle("Noise figure, rf bench at its trimmed code, source at 290 K", fontsize=11)
    add_caption(figure, job["caption"])
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, path)


def draw_main_calib(job, specification, axis):
    groups = job["groups"]
    supplies = sorted({run.vdd for runs in groups.values() for run in runs if run.vdd is not None})
    shapes = {None: "o"}
    shapes.update((vdd, marker) for vdd, marker in zip(supplies, ("^", "s", "D", "v")))

    # Place each supply's runs in its own pair of columns: reset code left, calibrated right
    for index, corner in enumerate(specification.corners):
        runs = groups[corner.name]
        slots = sorted({run.vdd for run in runs}, key=lambda vdd: (vdd is not None, vdd or 0.0))
        colour = specification.colour(corner.name)
        for slot_index, vdd in enumerate(slots):
            centre = index + (slot_index - (len(slots) - 1) / 2) * 0.42
            members = [run for run in runs if run.vdd == vdd]
            jitter = np.linspace(-0.035, 0.035, len(members)) if len(members) > 1 else [0.0]
            for offset, run in zip(jitter, members):
                reset_x, calibrated_x = centre - 0.1 + offset, centre + 0.1 + offset
                axis.plot([reset_x, calibrated_x], [run.reset_gain_db, run.gain_db], color=colour, lw=0.6, alpha=0.45)
                axis.plot(reset_x, run.reset_gain_db, marker=shapes[vdd], ms=5.5, mfc="white", mec=colour, ls="none")
                axis.plot(calibrated_x, run.gain_db, marker=shapes[vdd], ms=5.5, mfc=colour, mec=colour, ls="none")

    limit = job["limit"]
    axis.axhline(limit, color=LIMIT_COLOUR, lw=1.8, ls="--")
    low = min(limit, min(run.reset_gain_db for runs in groups.values() for run in runs)) - 0.5
    high = max(max(run.reset_gain_db, run.gain_db) for runs in groups.values() for run in runs) + 1.6
    axis.set_ylim(low, high)
    axis.set_ylabel(f"Gain at {hertz_text(MAIN_BAND.gain_hz)} (dB)")
    axis.set_title(f"{MAIN_BAND.title}, calib bench, {job['count']} mismatch runs")

    # Print the spreads
    axis.text(0.01, 0.97,
              f"after the search: {job['spread']:.2f} dB spread ({job['lowest']:.2f} to {job['highest']:.2f} dB)\n"
              f"reset code: {job['reset_spread']:.2f} dB spread",
              transform=axis.transAxes, va="top", ha="left", fontsize=9,
              bbox={"boxstyle": "round,pad=0.3", "fc": "white", "ec": "#bbbbbb"})

    # Explain the markers once
    handles = [
        Line2D([], [], marker="o", ls="none", mfc="white", mec="#444444", ms=6),
        Line2D([], [], marker="o", ls="none", mfc="#444444", mec="#444444", ms=6),
    ]
    labels = ["reset code", "after the search"]
    for vdd in supplies:
        handles.append(Line2D([], [], marker=shapes[vdd], ls="none", mfc="#444444", mec="#444444", ms=6))
        labels.append(f"supply set to {vdd:g} V")
    handles.append(Line2D([], [], color=LIMIT_COLOUR, lw=1.8, ls="--"))
    labels.append(f"limit, {limit:g} dB")
    axis.legend(handles, labels, loc="upper right", ncol=2, framealpha=0.9)


def draw_subghz_calib(job, specification, axis):
    groups = job["groups"]

    # Spread each corner's samples across its column
    for index, corner in enumerate(specification.corners):
        runs = groups.get(corner.name, [])
        colour = specification.colour(corner.name)
        jitter = np.linspace(-0.18, 0.18, len(runs)) if len(runs) > 1 else [0.0]
        for offset, run in zip(jitter, runs):
            axis.plot(index + offset, run.gain_db, marker="o", ms=5.5, mfc=colour, mec=colour, ls="none")

    # Mark the whole circuit's runs beside them
    for corner, gain in job["circuit"].items():
        index = specification.index(corner)
        axis.plot(index + 0.3, gain, marker="*", ms=12, mfc="white", mec=specification.colour(corner), mew=1.4,
                  ls="none", zorder=4)

    limit = job["limit"]
    axis.axhline(limit, color=LIMIT_COLOUR, lw=1.8, ls="--")
    gains = [run.gain_db for runs in groups.values() for run in runs] + list(job["circuit"].values())
    axis.set_ylim(min(limit, min(gains)) - 0.5, max(gains) + 1.6)
    axis.set_ylabel(f"Gain at {hertz_text(SUBGHZ_BAND.gain_hz)} (dB)")
    axis.set_title(f"{SUBGHZ_BAND.title}, rf bench, {job['count']} mismatch runs")
    axis.text(0.01, 0.97,
              f"after the search: {job['spread']:.2f} dB spread ({job['lowest']:.2f} to {job['highest']:.2f} dB)",
              transform=axis.transAxes, va="top", ha="left", fontsize=9,
              bbox={"boxstyle": "round,pad=0.3", "fc": "white", "ec": "#bbbbbb"})

    handles = [
        Line2D([], [], marker="o", ls="none", mfc="#444444", mec="#444444", ms=6),
        Line2D([], [], marker="*", ls="none", mfc="white", mec="#444444", mew=1.4, ms=11),
        Line2D([], [], color=LIMIT_COLOUR, lw=1.8, ls="--"),
    ]
    labels = ["rf bench, trim search with an ideal comparison", "calib bench, whole circuit, no mismatch",
              f"limit, {limit:g} dB"]
    axis.legend(handles, labels, loc="lower right", framealpha=0.9)


def draw_calib(job, specification, path):
    figure, (main_axis, subghz_axis) = plt.subplots(1, 2, figsize=(13, 5.2), gridspec_kw={"width_ratios": [1.6, 1]})
    draw_main_calib(job["bands"][MAIN_BAND.setting], specification, main_axis)
    draw_subghz_calib(job["bands"][SUBGHZ_BAND.setting], specification, subghz_axis)

    labels = [corner.label.replace(" (", "\n(") for corner in specification.corners]
    for axis in (main_axis, subghz_axis):
        axis.set_xticks(range(len(specification.corners)), labels)
        axis.set_xlim(-0.6, len(specification.corners) - 0.4)
        axis.grid(axis="x", visible=False)

    figure.suptitle("Calibrated gain over the corners and mismatch samples", fontsize=11)
    add_caption(figure, job["caption"])
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path)


def draw_search(job, specification, path):
    data = job["data"]
    microseconds = data["time"] * 1e6
    figure, (logic_axis, code_axis, level_axis) = plt.subplots(
        3, 1, figsize=(8, 5), sharex=True, gridspec_kw={"height_ratios": [1, 1.3, 1.6]})

    logic_axis.plot(microseconds, data["v(en)"], color="#1f77b4", lw=1.3, label="EN")
    logic_axis.plot(microseconds, data["v(done)"], color="#d62728", lw=1.3, ls="--", label="DONE")
    logic_axis.set_ylabel("Level (V)")
    logic_axis.legend(loc="center left", ncol=2, framealpha=0.9)

    code_axis.plot(microseconds, data["code_sum"], color="#222222", lw=1.3, label="CODE[4:0]")
    code_axis.set_ylabel("Code")
    code_axis.set_ylim(-1, 32)
    code_axis.set_yticks([0, 8, 16, 24, 31])
    code_axis.legend(loc="lower left", framealpha=0.9)

    level_axis.plot(microseconds, data["v(vtgt)"], color="#2ca02c", lw=1.3, label="VTGT")
    level_axis.plot(microseconds, data["v(xdut.drep)"], color="#9467bd", lw=1.0, label="D_rep")
    level_axis.set_ylabel("Level (V)")
    level_axis.set_xlabel("Time (µs)")
    level_axis.set_xlim(microseconds[0], microseconds[-1])
    level_axis.legend(loc="upper right", ncol=2, framealpha=0.9)

    corner = specification.corner(SEARCH_CORNER)
    logic_axis.set_title(f"Search at {corner.label}, calib bench")
    add_caption(figure, job["caption"])
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path)


def draw_temperature(job, specification, path):
    series = job["series"]
    figure, (gain_axis, code_axis) = plt.subplots(
        2, 1, figsize=(8, 5), sharex=True, gridspec_kw={"height_ratios": [2.4, 1]})

    # Draw each corner and supply
    transistor_points = 0
    for (process, vdd), points in series.items():
        colour = specification.process_colour(process)
        temperatures = [point.temp_c for point in points]
        gain_axis.plot(temperatures, [point.gain_cal_db for point in points], color=colour, lw=1.5, marker=".",
                       label=f"{process}, {vdd:g} V")
        gain_axis.plot(temperatures, [point.gain_held_db for point in points], color=colour, lw=1.3, ls="-.")
        gain_axis.plot(temperatures, [point.gain_reset_db for point in points], color=colour, lw=1.1, ls="--")
        measured = [point for point in points if not math.isnan(point.gain_transistors_db)]
        transistor_points += len(measured)
        gain_axis.plot([point.temp_c for point in measured], [point.gain_transistors_db for point in measured],
                       color=colour, marker="x", ms=7, mew=1.6, ls="none")
        held = [point for point in points if not math.isnan(point.gain_transistors_held_db)]
        gain_axis.plot([point.temp_c for point in held], [point.gain_transistors_held_db for point in held],
                       color=colour, marker="+", ms=8, mew=1.4, ls="none")
        code_axis.step(temperatures, [point.code for point in points], where="mid", color=colour, lw=1.3)
        code_axis.step(temperatures, [point.code_held for point in points], where="mid", color=colour, lw=1.3,
                       ls="-.")

    limit = job["limit"]
    gain_axis.axhline(limit, color=LIMIT_COLOUR, lw=1.8, ls=":")
    gain_axis.set_ylabel(f"Gain at {hertz_text(MAIN_BAND.gain_hz)} (dB)")
    gain_axis.set_title("Gain against temperature, model")
    code_axis.set_ylabel("Code")
    code_axis.set_xlabel("Temperature (C)")

    # Keep the legends beside the axes, since the curves can fill any corner
    corner_legend = gain_axis.legend(loc="upper left", bbox_to_anchor=(1.02, 1), title="process, supply",
                                     title_fontsize=8.5, alignment="left")
    gain_axis.add_artist(corner_legend)
    styles = [
        Line2D([], [], color="#444444", lw=1.5),
        Line2D([], [], color="#444444", lw=1.3, ls="-."),
        Line2D([], [], color="#444444", lw=1.1, ls="--"),
        Line2D([], [], color="#444444", marker="x", ls="none", ms=7, mew=1.6),
        Line2D([], [], color="#444444", marker="+", ls="none", ms=8, mew=1.4),
        Line2D([], [], color=LIMIT_COLOUR, lw=1.8, ls=":"),
    ]
    gain_axis.legend(styles, ["searched code", f"code held from {job['hold_temp']:g} C", "reset code",
                              "transistors, searched code", "transistors, held code", f"limit, {limit:g} dB"],
                     loc="lower left", bbox_to_anchor=(1.02, 0))

    add_caption(figure, job["caption"])
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    progress(f"{transistor_points} transistor points beside {sum(len(points) for points in series.values())} model points")
    save(figure, path)


# Reading each plot's inputs

def bench_folder(run, bench, where):
    folder = Path(run) / "spec" / bench / run_folder_name(where)
    if not folder.is_dir():
        raise PlotInputError(f"no run folder {shown(folder)} of the {bench} bench at {where}")
    return folder


def load_rf(run, model, specification, search_run):
    responses = {}
    folders = []
    for band in BANDS:
        low, high = band.plot_hz
        responses[band.setting] = {}
        for corner in specification.corners:
            folder = bench_folder(run, "rf", band.where(corner.name))
            touchstone = folder / "rf.s2p"
            progress(f"reading {shown(touchstone)}")
            response = open_port_response(touchstone)
            if response.frequencies[0] > low or response.frequencies[-1] < high:
                raise PlotInputError(f"{touchstone} does not cover {hertz_text(low)} to {hertz_text(high)}")
            responses[band.setting][corner.name] = response
            folders.append(folder)
    return {
        "responses": responses,
        "gain_limits": {band.setting: specification.bound(specification.first_row(band.gain_figure, band.setting), "min")
                        for band in BANDS},
        "reflection_limits": {band.setting: specification.bound(specification.first_row("rf.s11_db", band.setting), "max")
                              for band in BANDS},
        "caption": run_caption(run, core_view(folders)),
    }


def band_noise_figures(folder, band, temp_c):
    """Noise figure at each noise frequency of a band setting, from the rf bench's noisy and quiet runs."""
    figures = {}
    for hertz in band.noise_hz:
        try:
            total = read_noise(folder / "noise_total.txt", hertz)
            quiet = read_noise(folder / "noise_quiet.txt", hertz)
            figures[hertz] = noise_figure(total, quiet, temp_c, REFERENCE_OHMS).nf_db
        except RfReadError as error:
            raise PlotInputError(str(error)) from None
    return figures


def load_nf(run, model, specification, search_run):
    values_path = Path(run) / "spec" / "values.csv"
    progress(f"reading noise figures from {shown(values_path)}")
    values = read_values(values_path)
    report = read_report_figures(run)
    figures, rows = corner_figures(values, specification, "rf.nf_db", MAIN_BAND)
    check_report_figure(report, f"spec.{rows[0]}", max(figures.values()))
    folders = [bench_folder(run, "rf", MAIN_BAND.where(name)) for name in figures]

    # Work out the sub-GHz figure at each frequency, whose worse one the row judges
    worst, subghz_rows = corner_figures(values, specification, "rf.nf_db", SUBGHZ_BAND)
    check_report_figure(report, f"spec.{subghz_rows[0]}", max(worst.values()))
    subghz = {}
    for corner, value in worst.items():
        folder = bench_folder(run, "rf", SUBGHZ_BAND.where(corner))
        progress(f"reading the noise runs in {shown(folder)}")
        subghz[corner] = band_noise_figures(folder, SUBGHZ_BAND, specification.corner(corner).temp_c)
        if abs(max(subghz[corner].values()) - value) > NOISE_TOLERANCE_DB:
            raise PlotInputError(f"the noise runs in {shown(folder)} give {max(subghz[corner].values()):.4f} dB at worst, "
                                 f"but the values give {value:.4f} dB at {SUBGHZ_BAND.where(corner)}")
        folders.append(folder)

    return {
        "nf": figures,
        "nf_subghz": subghz,
        "limits": {MAIN_BAND.setting: specification.bound(rows[0], "max"),
                   SUBGHZ_BAND.setting: specification.bound(subghz_rows[0], "max")},
        "caption": run_caption(run, core_view(folders)),
    }


def main_calib(run, values, report, specification):
    groups, left_out = calib_runs(values, specification)
    runs = [member for members in groups.values() for member in members]
    if left_out:
        progress(f"left out, as they are not plain mismatch samples: {', '.join(left_out)}")

    # Compare the spreads with the goals in report.json
    spreads = {}
    for field, goal in SPREAD_FIGURES.items():
        levels = [getattr(member, field) for member in runs]
        spreads[field] = max(levels) - min(levels)
        check_report_figure(report, goal, spreads[field])

    folders = [bench_folder(run, "calib", member.where) for member in runs]
    gains = [member.gain_db for member in runs]
    progress(f"{len(runs)} runs at {hertz_text(MAIN_BAND.gain_hz)}, calibrated spread {spreads['gain_db']:.3f} dB")
    return {
        "groups": groups,
        "count": len(runs),
        "spread": spreads["gain_db"],
        "reset_spread": spreads["reset_gain_db"],
        "lowest": min(gains),
        "highest": max(gains),
        "limit": specification.bound(specification.first_row(MAIN_BAND.gain_figure, MAIN_BAND.setting), "min"),
    }, folders


def subghz_calib(run, values, report, specification):
    groups = sampled_gains(values, specification, SUBGHZ_BAND)
    runs = [member for members in groups.values() for member in members]
    gains = [member.gain_db for member in runs]
    spread = max(gains) - min(gains)
    check_report_figure(report, SUBGHZ_SPREAD_FIGURE, spread)

    # Take the whole circuit's gain in the same setting from calib
    circuit, _ = corner_figures(values, specification, "calib.gain_db", SUBGHZ_BAND)

    folders = [bench_folder(run, "rf", member.where) for member in runs]
    folders += [bench_folder(run, "calib", SUBGHZ_BAND.where(corner)) for corner in circuit]
    progress(f"{len(runs)} runs at {hertz_text(SUBGHZ_BAND.gain_hz)}, calibrated spread {spread:.3f} dB")
    return {
        "groups": groups,
        "circuit": circuit,
        "count": len(runs),
        "spread": spread,
        "lowest": min(gains),
        "highest": max(gains),
        "limit": specification.bound(specification.first_row(SUBGHZ_BAND.gain_figure, SUBGHZ_BAND.setting), "min"),
    }, folders


def load_calib(run, model, specification, search_run):
    values_path = Path(run) / "spec" / "values.csv"
    progress(f"reading calibrated gains from {shown(values_path)}")
    values = read_values(values_path)
    report = read_report_figures(run)
    main, main_folders = main_calib(run, values, report, specification)
    subghz, subghz_folders = subghz_calib(run, values, report, specification)
    return {
        "bands": {MAIN_BAND.setting: main, SUBGHZ_BAND.setting: subghz},
        "caption": run_caption(run, core_view(main_folders + subghz_folders)),
    }


def load_search(run, model, specification, search_run):
    folder = Path(search_run) / "spec" / "calib" / SEARCH_FOLDER
    path = folder / "search.txt"
    progress(f"reading {shown(path)}")
    return {"data": read_search(path), "caption": run_caption(search_run, core_view([folder]))}


def load_temperature(run, model, specification, search_run):
    progress(f"reading {shown(model)}")
    series = temperature_series(read_temperature(model))
    return {
        "series": series,
        "hold_temp": hold_temperature(series),
        "limit": specification.bound(specification.first_row("calib.gain_db"), "min"),
        "caption": model_caption(model),
    }


LOADERS = {"rf": load_rf, "nf": load_nf, "calib": load_calib, "search": load_search, "temperature": load_temperature}
DRAWERS = {"rf": draw_rf, "nf": draw_nf, "calib": draw_calib, "search": draw_search, "temperature": draw_temperature}


def selected_plots(text):
    names = [name.strip() for name in text.split(",") if name.strip()]
    unknown = [name for name in names if name not in PLOTS]
    if unknown or not names:
        raise argparse.ArgumentTypeError(f"choose from {', '.join(PLOTS)}")
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from a signoff run folder and the model's temperature sweep.")
    parser.add_argument("run", nargs="?", default=str(DEFAULT_RUN), help=f"signoff run folder (default {shown(DEFAULT_RUN)})")
    parser.add_argument("model", nargs="?", default=str(DEFAULT_MODEL), help=f"model temperature CSV (default {shown(DEFAULT_MODEL)})")
    parser.add_argument("--search", default=str(DEFAULT_SEARCH),
                        help=f"run folder of the calib run with write_search=1 (default {shown(DEFAULT_SEARCH)})")
    parser.add_argument("--out", default=str(DEFAULT_OUT), help=f"folder of the PNG files (default {shown(DEFAULT_OUT)})")
    parser.add_argument("--only", type=selected_plots, default=list(PLOTS), metavar="PLOT[,PLOT]",
                        help=f"draw only these plots, from {', '.join(PLOTS)}")
    args = parser.parse_args(argv)

    # Read every input before drawing, so that a bad one leaves no plot half updated
    try:
        specification = read_specification()
        if not Path(args.run).is_dir() and set(args.only) - {"temperature"}:
            raise PlotInputError(f"no run folder {args.run}")
        jobs = {}
        for name in args.only:
            jobs[name] = LOADERS[name](Path(args.run), Path(args.model), specification, Path(args.search))
    except PlotInputError as error:
        print(f"datasheet_plots: error: {error}", file=sys.stderr)
        print("datasheet_plots: use --only to draw a subset of " + ", ".join(PLOTS), file=sys.stderr)
        return 1

    # Draw the plots
    out = Path(args.out)
    for name, job in jobs.items():
        progress(f"drawing {name}")
        DRAWERS[name](job, specification, out / FILE_NAMES[name])
    return 0


if __name__ == "__main__":
    sys.exit(main())
