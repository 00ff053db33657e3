"""Calibration equations of the emelna model."""

import math
import re
from pathlib import Path

MODEL = Path(__file__).resolve().parent / "emelna.va"
NEEDED = ("target", "t_target", "r_rep", "r_rep_subghz", "i_base", "i_lsb", "i_half", "dac_subghz", "mirror")
PARAMETER = re.compile(r"^\s*\(\*[^*]*\*\)\s*parameter\s+(?:real|integer)\s+(\w+)\s*=\s*(\S+)\s+from\b", re.M)


def read_defaults(path=MODEL):
    """Default of every parameter of the Verilog-A model, by name."""
    found = {}
    for name, value in PARAMETER.findall(Path(path).read_text()):
        try:
            found[name] = float(value)
        except ValueError:
            raise ValueError(f"{path}: parameter {name} has the unreadable default {value!r}") from None
    missing = [name for name in NEEDED if name not in found]
    if missing:
        raise ValueError(f"{path}: no default for {', '.join(missing)}")
    return found


DEFAULTS = read_defaults()


def setting(band, parameters):
    """R_rep and the DAC scale of a band setting, 0 for 2.4 GHz and 1 for sub-GHz."""
    if band not in (0, 1):
        raise ValueError(f"band {band} is neither 0 nor 1")
    if band:
        return parameters["r_rep_subghz"], parameters["dac_subghz"]
    return parameters["r_rep"], 1.0


def dac_current(code, half=False, parameters=DEFAULTS, band=0):
    """Current of the bias DAC at a code, with the half-LSB cell on or off."""
    if not 0 <= code <= 31:
        raise ValueError(f"code {code} is outside 0 to 31")
    _, scale = setting(band, parameters)
    return scale * (parameters["i_base"] + code * parameters["i_lsb"] + (parameters["i_half"] if half else 0.0))


def replica_drop(code, half=False, parameters=DEFAULTS, band=0):
    """Drop across R_rep at a code."""
    r_string, _ = setting(band, parameters)
    return parameters["mirror"] * dac_current(code, half, parameters, band) * r_string


def target(temperature_c, parameters=DEFAULTS):
    """PTAT target of the replica drop at a temperature in degrees Celsius."""
    return parameters["target"] * (temperature_c + 273.15) / parameters["t_target"]


def comparator(code, temperature_c, half=False, parameters=DEFAULTS, band=0):
    """1 when the replica drop exceeds the target, as the strongarm decides."""
    return int(replica_drop(code, half, parameters, band) > target(temperature_c, parameters))


def settled_code(temperature_c, parameters=DEFAULTS, band=0):
    """Largest code whose replica drop does not exceed the target."""
    r_string, scale = setting(band, parameters)
    current = target(temperature_c, parameters) / r_string / (parameters["mirror"] * scale)
    code = math.floor((current - parameters["i_base"]) / parameters["i_lsb"])
    return min(max(code, 0), 31)
