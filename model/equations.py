"""Calibration equations of the emelna model."""

import math
import re
from pathlib import Path

MODEL = Path(__file__).resolve().parent / "emelna.va"
NEEDED = ("target", "t_target", "r_rep", "i_base", "i_lsb", "i_half", "mirror")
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


def dac_current(code, half=False, parameters=DEFAULTS):
    """Current of the bias DAC at a code, with the half-LSB cell on or off."""
    if not 0 <= code <= 31:
        raise ValueError(f"code {code} is outside 0 to 31")
    return parameters["i_base"] + code * parameters["i_lsb"] + (parameters["i_half"] if half else 0.0)


def replica_drop(code, half=False, parameters=DEFAULTS):
    """Drop across R_rep at a code."""
    return parameters["mirror"] * dac_current(code, half, parameters) * parameters["r_rep"]


def target(temperature_c, parameters=DEFAULTS):
    """PTAT target of the replica drop at a temperature in degrees Celsius."""
    return parameters["target"] * (temperature_c + 273.15) / parameters["t_target"]


def comparator(code, temperature_c, half=False, parameters=DEFAULTS):
    """1 when the replica drop exceeds the target, as the strongarm decides."""
    return int(replica_drop(code, half, parameters) > target(temperature_c, parameters))


def settled_code(temperature_c, parameters=DEFAULTS):
    """Largest code whose replica drop does not exceed the target."""
    current = target(temperature_c, parameters) / parameters["r_rep"] / parameters["mirror"]
    code = math.floor((current - parameters["i_base"]) / parameters["i_lsb"])
    return min(max(code, 0), 31)
