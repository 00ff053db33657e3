"""Tests of the calibration equations that stand in for the analog side."""

import importlib.util
import re
from pathlib import Path

import pytest

# Load the module by its path, because benches/model.py shadows the name model
ROOT = Path(__file__).resolve().parent.parent.parent
SPEC = importlib.util.spec_from_file_location("model_equations", ROOT / "model" / "equations.py")
equations = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(equations)

PARAMETERS = {"target": 0.150, "t_target": 300.15, "r_rep": 2000.0, "r_rep_subghz": 4000.0, "i_base": 27e-6,
              "i_lsb": 4e-6, "i_half": 2e-6, "dac_subghz": 0.5, "mirror": 1.0}


def search(temperature_c, parameters, band=0):
    """Successive approximation with the comparator, as the logic runs it."""
    code = 0
    for bit in (16, 8, 4, 2, 1):
        if not equations.comparator(code | bit, temperature_c, parameters=parameters, band=band):
            code |= bit
    return code


def test_defaults_come_from_the_verilog_a():
    text = equations.MODEL.read_text()
    print(f"reading {equations.MODEL}")
    for name in equations.NEEDED:
        assert f"parameter real {name} = " in text
    assert equations.DEFAULTS["target"] == 0.150
    assert equations.DEFAULTS["t_target"] == 300.15
    assert equations.DEFAULTS["code"] == -1
    assert equations.DEFAULTS["band"] == 0


def test_known_values():
    # 12 steps of 4 uA above 27 uA give 75 uA, or 150 mV across 2 kohm
    assert equations.target(27, PARAMETERS) == pytest.approx(0.150)
    assert equations.target(-273.15, PARAMETERS) == 0
    assert equations.dac_current(12, parameters=PARAMETERS) == pytest.approx(75e-6)
    assert equations.dac_current(12, half=True, parameters=PARAMETERS) == pytest.approx(77e-6)
    assert equations.replica_drop(12, parameters=PARAMETERS) == pytest.approx(0.150)
    assert equations.replica_drop(12, parameters=dict(PARAMETERS, mirror=0.9)) == pytest.approx(0.135)

    # At 27 C the target current is 75.38 uA over 1990 ohm, and 73.62 uA at 20 C
    assert equations.settled_code(27, dict(PARAMETERS, r_rep=1990.0)) == 12
    assert equations.settled_code(20, dict(PARAMETERS, r_rep=1990.0)) == 11
    assert equations.settled_code(27, dict(PARAMETERS, r_rep=1990.0, mirror=0.9)) == 14


def test_known_values_of_the_sub_ghz_setting():
    # Half the DAC current into twice R_rep gives the same drop at the same code
    assert equations.dac_current(12, parameters=PARAMETERS, band=1) == pytest.approx(37.5e-6)
    assert equations.dac_current(12, half=True, parameters=PARAMETERS, band=1) == pytest.approx(38.5e-6)
    assert equations.replica_drop(12, parameters=PARAMETERS, band=1) == pytest.approx(0.150)
    assert equations.settled_code(27, dict(PARAMETERS, r_rep_subghz=3980.0), band=1) == 12
    assert equations.settled_code(27, dict(PARAMETERS, r_rep_subghz=3980.0, dac_subghz=0.45), band=1) == 14

    # The 2.4 GHz R_rep and scale play no part in the sub-GHz setting
    assert equations.replica_drop(12, parameters=dict(PARAMETERS, r_rep=1.0), band=1) == pytest.approx(0.150)
    with pytest.raises(ValueError, match="band"):
        equations.dac_current(12, parameters=PARAMETERS, band=2)


def test_settled_code_stays_within_the_range():
    assert equations.settled_code(27, dict(PARAMETERS, i_base=80e-6)) == 0
    assert equations.settled_code(27, dict(PARAMETERS, i_lsb=0.1e-6)) == 31
    with pytest.raises(ValueError):
        equations.dac_current(32)


@pytest.mark.parametrize("band", [0, 1])
@pytest.mark.parametrize("temperature_c", [0, 17.5, 27, 35, 52.5, 70])
def test_search_with_the_comparator_settles_on_the_code(temperature_c, band):
    print(f"search at {temperature_c} C with the model's defaults, band {band}")
    code = search(temperature_c, equations.DEFAULTS, band)
    assert code == equations.settled_code(temperature_c, band=band)
    assert equations.replica_drop(code, band=band) <= equations.target(temperature_c)
    if code < 31:
        assert equations.replica_drop(code + 1, band=band) > equations.target(temperature_c)


@pytest.mark.parametrize("band", [0, 1])
def test_comparator_decides_on_the_drop(band):
    assert equations.comparator(13, 27, parameters=PARAMETERS, band=band) == 1
    assert equations.comparator(11, 27, parameters=PARAMETERS, band=band) == 0


def test_missing_or_garbled_default_is_refused(tmp_path):
    text = equations.MODEL.read_text()
    missing = tmp_path / "missing.va"
    missing.write_text(text.replace("parameter real i_lsb", "parameter real i_step"))
    with pytest.raises(ValueError, match="i_lsb"):
        equations.read_defaults(missing)
    garbled = tmp_path / "garbled.va"
    garbled.write_text(re.sub(r"(parameter real r_rep = \d+)\.", r"\1,", text))
    with pytest.raises(ValueError, match="r_rep"):
        equations.read_defaults(garbled)
