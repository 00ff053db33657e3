# Noise spectra reader and noise figure

import math
from dataclasses import dataclass
from pathlib import Path

from .errors import RfReadError
from .textfile import read_complete_text, read_numbers

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
ZERO_CELSIUS_KELVIN = 273.15
NOISE_HZ = 2.4e9
HEADER = ("frequency", "onoise_spectrum", "inoise_spectrum")
FREQUENCY_TOLERANCE = 1e-6
GAIN_TOLERANCE = 1e-5
TEMPERATURE_TOLERANCE = 1e-3
MIN_SOURCE_SHARE = 1e-6


@dataclass(frozen=True)
class NoisePoint:
    frequency_hz: float
    output_density: float
    input_density: float
    path: str

    @property
    def gain(self):
        return self.output_density / self.input_density


@dataclass(frozen=True)
class NoiseFigure:
    nf_db: float
    factor: float
    source_kelvin: float


def read_noise(path, frequency_hz=NOISE_HZ):
    """Read one row of an ngspice wrdata noise file (V/sqrt(Hz))."""
    path = Path(path)
    text = read_complete_text(path, "noise file")
    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]

    header = tuple(lines[0][1].split())
    if header != HEADER:
        raise RfReadError(f"{path} line {lines[0][0]}: header {' '.join(header)!r}, expected {' '.join(HEADER)!r}")

    # Read the data rows
    rows = []
    for number, line in lines[1:]:
        where = f"{path} line {number}"
        values = read_numbers(line, len(HEADER), where)
        if values[1] <= 0 or values[2] <= 0:
            raise RfReadError(f"{where}: a noise density is not positive")
        if rows and values[0] <= rows[-1][0]:
            raise RfReadError(f"{where}: frequencies do not rise from line to line")
        rows.append(values)

    if not rows:
        raise RfReadError(f"{path}: no data lines")

    # Pick the analysis frequency
    for frequency, output_density, input_density in rows:
        if abs(frequency - frequency_hz) <= FREQUENCY_TOLERANCE * frequency_hz:
            return NoisePoint(frequency, output_density, input_density, str(path))

    listed = ", ".join(f"{row[0] / 1e9:g}" for row in rows[:5])
    raise RfReadError(f"{path}: no point at {frequency_hz / 1e9:g} GHz (holds {listed} GHz)")


def noise_figure(total, quiet, temp_celsius, source_ohms=50.0):
    """Noise figure at T0 = 290 K from runs with a noisy and a noiseless source resistor.

    The source resistor's share of the output noise is total - quiet at the
    simulation temperature and is scaled to 290 K.  Its temperature is also
    recovered from the gain and checked against temp_celsius.
    """
    # Check the run conditions
    kelvin = temp_celsius + ZERO_CELSIUS_KELVIN
    if not math.isfinite(kelvin) or kelvin <= 0:
        raise RfReadError(f"temperature {temp_celsius} C is not a physical temperature")
    if not math.isfinite(source_ohms) or source_ohms <= 0:
        raise RfReadError(f"source resistance {source_ohms} ohm is not a resistance")

    # Check that both runs measured the same circuit
    if total.frequency_hz != quiet.frequency_hz:
        raise RfReadError(f"{total.path} and {quiet.path} hold different frequencies")

    if abs(total.gain / quiet.gain - 1) > GAIN_TOLERANCE:
        raise RfReadError(
            f"{total.path} and {quiet.path} have gains {total.gain:.6g} and {quiet.gain:.6g}, "
            "so they do not come from the same circuit"
        )

    # Split off the source resistor's noise
    total_power = total.output_density**2
    quiet_power = quiet.output_density**2
    source_power = total_power - quiet_power
    if source_power < 0:
        raise RfReadError(f"{quiet.path} is noisier than {total.path}, so the two files look swapped")
    if source_power < MIN_SOURCE_SHARE * total_power:
        raise RfReadError(
            f"the source resistor adds no noise between {total.path} and {quiet.path}, "
            "so noisy=0 belongs in the quiet run only"
        )

    # Recover the source temperature to catch a wrong temperature, resistor or quiet set
    source_kelvin = source_power / (4 * BOLTZMANN * source_ohms * total.gain**2)
    if abs(source_kelvin / kelvin - 1) > TEMPERATURE_TOLERANCE:
        raise RfReadError(
            f"the source noise implies {source_kelvin:.2f} K for a {source_ohms:g} ohm source, "
            f"but the run was at {kelvin:.2f} K ({temp_celsius:g} C)"
        )

    # Scale the source noise to 290 K
    source_reference_power = source_power * REFERENCE_KELVIN / kelvin
    factor = 1 + quiet_power / source_reference_power
    return NoiseFigure(10 * math.log10(factor), factor, source_kelvin)
