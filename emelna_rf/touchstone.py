# Touchstone reader and S-parameter figures

from pathlib import Path
from typing import NamedTuple

import numpy as np
import skrf

from .errors import RfReadError
from .textfile import read_complete_text, read_numbers

REFERENCE_OHMS = 50.0
BAND_HZ = (2.35e9, 2.45e9)
SUBGHZ_BAND_HZ = (863e6, 928e6)
STABILITY_HZ = (0.1e9, 10e9)
MIN_BAND_POINTS = 5
MIN_STABILITY_POINTS = 100
FREQUENCY_TOLERANCE = 1e-6
DB_FLOOR = -300.0

UNITS = {"HZ": 1.0, "KHZ": 1e3, "MHZ": 1e6, "GHZ": 1e9}
PARAMETERS = {"S", "Y", "Z", "G", "H"}
FORMATS = {"RI", "MA", "DB"}
TWO_PORT_COLUMNS = 9


class Extreme(NamedTuple):
    value: float
    frequency_hz: float


def _parse_option_line(body, where):
    tokens = body[1:].upper().split()
    unit, parameter, reference = "GHZ", "S", REFERENCE_OHMS
    index = 0
    while index < len(tokens):
        token = tokens[index]
        if token in UNITS:
            unit = token
        elif token in PARAMETERS:
            parameter = token
        elif token in FORMATS:
            pass
        elif token == "R" and index + 1 < len(tokens):
            index += 1
            try:
                reference = float(tokens[index])
            except ValueError:
                raise RfReadError(f"{where}: reference impedance {tokens[index]!r} is not a number") from None
        else:
            raise RfReadError(f"{where}: unknown option {token!r}")
        index += 1

    if parameter != "S":
        raise RfReadError(f"{where}: holds {parameter}-parameters, S-parameters are needed")
    if reference != REFERENCE_OHMS:
        raise RfReadError(f"{where}: reference impedance is {reference:g} ohm, {REFERENCE_OHMS:g} ohm is needed")
    return UNITS[unit]


def _scan_frequencies(path):
    text = read_complete_text(path, "Touchstone file")
    scale = None
    frequencies = []

    for number, line in enumerate(text.splitlines(), start=1):
        where = f"{path} line {number}"
        body = line.split("!", 1)[0].strip()
        if not body:
            continue

        if body.startswith("["):
            raise RfReadError(f"{where}: Touchstone 2 keywords are not supported")

        if body.startswith("#"):
            if scale is not None:
                raise RfReadError(f"{where}: second option line")
            if frequencies:
                raise RfReadError(f"{where}: option line after the data")
            scale = _parse_option_line(body, where)
            continue

        if scale is None:
            raise RfReadError(f"{where}: data before the option line")

        # Check one data line
        values = read_numbers(body, TWO_PORT_COLUMNS, where)
        frequencies.append(values[0] * scale)

    if scale is None:
        raise RfReadError(f"{path}: no option line")
    if not frequencies:
        raise RfReadError(f"{path}: no data lines")

    frequencies = np.array(frequencies)
    if np.any(np.diff(frequencies) <= 0):
        raise RfReadError(f"{path}: frequencies do not rise from line to line")
    return frequencies


def read_touchstone(path):
    """Read a two-port Touchstone file at 50 ohm as a scikit-rf Network."""
    path = Path(path)
    if path.suffix.lower() != ".s2p":
        raise RfReadError(f"{path}: a two-port Touchstone file must be named *.s2p")

    # Check the structure first, because scikit-rf takes a NaN and reports a short line only as a reshape error
    frequencies = _scan_frequencies(path)

    # Read the data with scikit-rf and compare
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise RfReadError(f"scikit-rf cannot read {path}: {error}") from None

    if network.nports != 2:
        raise RfReadError(f"{path}: scikit-rf reads {network.nports} ports")
    if len(network.f) != len(frequencies) or not np.allclose(network.f, frequencies, rtol=1e-12, atol=0):
        raise RfReadError(f"{path}: scikit-rf reads other frequencies than the file holds")
    if not np.all(np.isfinite(network.s)):
        raise RfReadError(f"{path}: NaN or infinity in the S-parameters")
    return network


def _span_mask(frequencies, span, minimum_points, what):
    low, high = span
    if frequencies[0] > low * (1 + FREQUENCY_TOLERANCE) or frequencies[-1] < high * (1 - FREQUENCY_TOLERANCE):
        raise RfReadError(
            f"data from {frequencies[0] / 1e9:g} to {frequencies[-1] / 1e9:g} GHz "
            f"does not cover {what} from {low / 1e9:g} to {high / 1e9:g} GHz"
        )

    # Count the samples inside
    mask = (frequencies >= low * (1 - FREQUENCY_TOLERANCE)) & (frequencies <= high * (1 + FREQUENCY_TOLERANCE))
    count = int(np.count_nonzero(mask))
    if count < minimum_points:
        raise RfReadError(f"only {count} points in {what}, at least {minimum_points} are needed")
    return mask


def to_db(gamma):
    magnitude = np.maximum(np.abs(gamma), 10 ** (DB_FLOOR / 20))
    return 20 * np.log10(magnitude)


def input_reflection_open(network):
    """Input reflection with port 2 left open, from the 50 ohm data."""
    s = network.s
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    denominator = 1 - s22

    # Leave NaN where S22 reaches 1, so that only a band that needs the point fails
    safe = np.abs(denominator) >= 1e-12
    gamma = np.full(s11.shape, np.nan, dtype=complex)
    gamma[safe] = s11[safe] + s12[safe] * s21[safe] / denominator[safe]
    return gamma


def band_worst_db(frequencies, gamma, band=BAND_HZ):
    """Highest reflection in dB over a band, band edges interpolated."""
    frequencies = np.asarray(frequencies, dtype=float)
    gamma = np.asarray(gamma, dtype=complex)
    mask = _span_mask(frequencies, band, MIN_BAND_POINTS, "the S11 band")

    # Interpolate the edges so that a sweep off the band edges still sees them
    edges = np.array(band)
    edge_gamma = np.interp(edges, frequencies, gamma.real) + 1j * np.interp(edges, frequencies, gamma.imag)
    candidates = np.concatenate([gamma[mask], edge_gamma])
    candidate_frequencies = np.concatenate([frequencies[mask], edges])
    if not np.all(np.isfinite(candidates)):
        raise RfReadError("reflection is undefined (NaN) inside the S11 band")

    levels = to_db(candidates)
    worst = int(np.argmax(levels))
    return Extreme(float(levels[worst]), float(candidate_frequencies[worst]))


def k_min(network, span=STABILITY_HZ):
    """Least Rollett K over the span, by scikit-rf's stability factor."""
    mask = _span_mask(network.f, span, MIN_STABILITY_POINTS, "the stability span")
    factors = network.stability[mask]
    frequencies = network.f[mask]
    if np.any(np.isnan(factors)):
        raise RfReadError("Rollett K is NaN")
    if np.all(np.isinf(factors)):
        raise RfReadError("S12*S21 is zero at every frequency, so Rollett K is undefined")

    least = int(np.argmin(factors))
    return Extreme(float(factors[least]), float(frequencies[least]))


def delta_max(network, span=STABILITY_HZ):
    """Greatest |S11*S22 - S12*S21| over the span."""
    mask = _span_mask(network.f, span, MIN_STABILITY_POINTS, "the stability span")
    s = network.s[mask]
    delta = np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])
    greatest = int(np.argmax(delta))
    return Extreme(float(delta[greatest]), float(network.f[mask][greatest]))


def s_figures(network, band=BAND_HZ):
    frequencies = network.f
    return {
        "s11_db": band_worst_db(frequencies, input_reflection_open(network), band).value,
        "s11_50ohm_db": band_worst_db(frequencies, network.s[:, 0, 0], band).value,
        "k_min": k_min(network).value,
        "delta_max": delta_max(network).value,
    }
