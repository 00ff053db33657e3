"""Tests of the compiled model in ngspice against its own equations."""

import importlib.util
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent.parent
OSDI = ROOT / "build" / "model" / "emelna.osdi"
CASES = ROOT / "tests" / "cases" / "model"
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)
EQUATIONS_SPEC = importlib.util.spec_from_file_location("model_equations", ROOT / "model" / "equations.py")
equations = importlib.util.module_from_spec(EQUATIONS_SPEC)
EQUATIONS_SPEC.loader.exec_module(equations)

THERMAL_VOLTAGE = 1.380649e-23 * 300.15 / 1.602176634e-19


def prepare(folder, case, **fields):
    assert OSDI.is_file(), f"no {OSDI}; run make model"
    text = (CASES / f"{case}.sp").read_text().replace("@OSDI@", str(OSDI))
    for key, value in fields.items():
        text = text.replace(f"@{key.upper()}@", value)
    deck = folder / f"{case}.sp"
    deck.write_text(text)
    return deck


def ngspice(deck):
    print(f"ngspice -b {deck}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    (deck.parent / f"{deck.stem}.log").write_text(done.stdout + done.stderr)
    return done


@pytest.mark.parametrize("band, current, r_d, frequency", [(0, 65e-6, 250, 2.4e9), (1, 32.5e-6, 500, 915e6)])
def test_gain_at_a_stated_transconductance(tmp_path, band, current, r_d, frequency):
    done = ngspice(prepare(tmp_path, "gain_known", band=str(band), frequency=f"{frequency:g}"))
    assert done.returncode == 0, done.stderr
    gm = 8 * current / (1.5 * THERMAL_VOLTAGE)
    load = abs(r_d / (1 + 2j * math.pi * frequency * r_d * 150e-15))
    assert bench.read_values(done.stdout, "gm", 1)[0] == pytest.approx(gm, rel=1e-5)
    assert bench.read_values(done.stdout, "output", 1)[0] == pytest.approx(1.2 - r_d * 8 * current, abs=1e-6)
    assert bench.read_values(done.stdout, "bias", 1)[0] == pytest.approx(
        1.5 * THERMAL_VOLTAGE * math.log(current / 1e-9), rel=1e-5)
    assert bench.read_values(done.stdout, "gain_db", 1)[0] == pytest.approx(20 * math.log10(gm * load), abs=0.01)


@pytest.mark.parametrize("band", [0, 1])
@pytest.mark.parametrize("temperature_c", [0, 27, 70])
def test_search_of_the_model_follows_its_equations(tmp_path, band, temperature_c):
    done = ngspice(prepare(tmp_path, "search", band=str(band), temp=f"{temperature_c:g}"))
    assert done.returncode == 0, done.stderr
    code = equations.settled_code(temperature_c, band=band)
    current = equations.DEFAULTS["mirror"] * equations.dac_current(code, True, band=band)
    assert bench.read_values(done.stdout, "code", 1)[0] == code
    assert bench.read_values(done.stdout, "replica", 1)[0] == pytest.approx(current, rel=1e-5)


def test_iip3_of_a_pure_exponential(tmp_path):
    done = ngspice(prepare(tmp_path, "tones_exponential"))
    assert done.returncode == 0, done.stderr
    record = np.loadtxt(tmp_path / "tones.txt")
    frequencies = (2.40e9, 2.41e9, 2.39e9, 2.42e9)
    amplitudes = bench.tone_amplitudes(record[:-1, 0], record[:-1, 1], frequencies)
    print(f"output amplitudes at 2.40, 2.41, 2.39 and 2.42 GHz: {amplitudes}")

    # With the input amplitude in dBV, the extrapolation gives the IIP3 in dBV
    found = bench.iip3_dbm(20 * math.log10(2e-3), amplitudes[:2], amplitudes[2:])
    closed_form = 20 * math.log10(math.sqrt(8) * 1.5 * THERMAL_VOLTAGE)
    assert found == pytest.approx(closed_form, abs=0.2)


def test_valid_parameters_run(tmp_path):
    done = ngspice(prepare(tmp_path, "refused", parameter="n=1.8 c_gs=400f"))
    assert done.returncode == 0, done.stderr
    assert bench.read_values(done.stdout, "output", 1)[0] < 1.2


@pytest.mark.parametrize("parameter", ["n=0.5", "c_gs=-400f", "code=32", "r_d=0", "n=abc", "slope=1.8", "band=2",
                                       "dac_subghz=0"])
def test_refused_parameters_fail_the_bench(tmp_path, parameter, capsys):
    deck = prepare(tmp_path, "refused", parameter=parameter)
    with pytest.raises(SystemExit) as stop:
        bench.simulate(tmp_path, "refused", deck.read_text())
        bench.read_values((tmp_path / "refused.log").read_text(), "output", 1)
    assert stop.value.code != 0
    assert "model bench failed" in capsys.readouterr().err
