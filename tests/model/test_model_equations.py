"""Tests of the calibration equations that stand in for the analog side."""

import importlib.util
from pathlib import Path

import pytest

# Load the module by its path, because benches/model.py shadows the name model
ROOT = Path(__file__).resolve().parent.parent.parent
SPEC = importlib.util.spec_from_file_location("model_equations", ROOT / "model" / "equations.py")
equations = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(equations)

PARAMETERS = {"target": 0.150, "t_target": 300.15, "r_rep": 2000.0, "i_base": 40e-6,
              "i_lsb": 2.5e-6, "i_half": 1.25e-6, "mirror": 1.0}


def search(temperature_c, parameters):
    """Successive approximation with the comparator, as the logic runs it."""
    code = 0
    for bit in (16, 8, 4, 2, 1):
        if not equations.comparator(code | bit, temperature_c, parameters=parameters):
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


def test_known_values():
    # 14 steps of 2.5 uA above 40 uA give 75 uA, or 150 mV across 2 kohm
    assert equations.target(27, PARAMETERS) == pytest.approx(0.150)
    assert equations.target(-273.15, PARAMETERS) == 0
    assert equations.dac_current(14, parameters=PARAMETERS) == pytest.approx(75e-6)
    assert equations.dac_current(14, half=True, parameters=PARAMETERS) == pytest.approx(76.25e-6)
    assert equations.replica_drop(14, parameters=PARAMETERS) == pytest.approx(0.150)
    assert equations.replica_drop(14, parameters=dict(PARAMETERS, mirror=0.9)) == pytest.approx(0.135)

    # At 27 C the target current is 75.38 uA over 1990 ohm, and 73.62 uA at 20 C
    assert equations.settled_code(27, dict(PARAMETERS, r_rep=1990.0)) == 14
    assert equations.settled_code(20, dict(PARAMETERS, r_rep=1990.0)) == 13
    assert equations.settled_code(27, dict(PARAMETERS, r_rep=1990.0, mirror=0.9)) == 17


def test_settled_code_stays_within_the_range():
    assert equations.settled_code(27, dict(PARAMETERS, i_base=80e-6)) == 0
    assert equations.settled_code(27, dict(PARAMETERS, i_lsb=0.1e-6)) == 31
    with pytest.raises(ValueError):
        equations.dac_current(32)


@pytest.mark.parametrize("temperature_c", [0, 17.5, 27, 35, 52.5, 70])
def test_search_with_the_comparator_settles_on_the_code(temperature_c):
    print(f"search at {temperature_c} C with the model's defaults")
    code = search(temperature_c, equations.DEFAULTS)
    assert code == equations.settled_code(temperature_c)
    assert equations.replica_drop(code) <= equations.target(temperature_c)
    if code < 31:
        assert equations.replica_drop(code + 1) > equations.target(temperature_c)


def test_comparator_decides_on_the_drop():
    assert equations.comparator(15, 27, parameters=PARAMETERS) == 1
    assert equations.comparator(13, 27, parameters=PARAMETERS) == 0


def test_missing_or_garbled_default_is_refused(tmp_path):
    text = equations.MODEL.read_text()
    missing = tmp_path / "missing.va"
    missing.write_text(text.replace("parameter real i_lsb", "parameter real i_step"))
    with pytest.raises(ValueError, match="i_lsb"):
        equations.read_defaults(missing)
    garbled = tmp_path / "garbled.va"
    garbled.write_text(text.replace("r_rep = 1986.8", "r_rep = 1986,8"))
    with pytest.raises(ValueError, match="r_rep"):
        equations.read_defaults(garbled)
