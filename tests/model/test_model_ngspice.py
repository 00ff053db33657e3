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


def test_gain_at_a_stated_transconductance(tmp_path):
    done = ngspice(prepare(tmp_path, "gain_known"))
    assert done.returncode == 0, done.stderr
    gm = 8 * 65e-6 / (1.5 * THERMAL_VOLTAGE)
    load = abs(250 / (1 + 2j * math.pi * 2.4e9 * 250 * 150e-15))
    assert bench.read_values(done.stdout, "gm", 1)[0] == pytest.approx(gm, rel=1e-5)
    assert bench.read_values(done.stdout, "output", 1)[0] == pytest.approx(1.2 - 250 * 8 * 65e-6, abs=1e-6)
    assert bench.read_values(done.stdout, "bias", 1)[0] == pytest.approx(
        1.5 * THERMAL_VOLTAGE * math.log(65e-6 / 1e-9), rel=1e-5)
    assert bench.read_values(done.stdout, "gain_db", 1)[0] == pytest.approx(20 * math.log10(gm * load), abs=0.01)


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


@pytest.mark.parametrize("parameter", ["n=0.5", "c_gs=-400f", "code=32", "r_d=0", "n=abc", "slope=1.8"])
def test_refused_parameters_fail_the_bench(tmp_path, parameter, capsys):
    deck = prepare(tmp_path, "refused", parameter=parameter)
    with pytest.raises(SystemExit) as stop:
        bench.simulate(tmp_path, "refused", deck.read_text())
        bench.read_values((tmp_path / "refused.log").read_text(), "output", 1)
    assert stop.value.code != 0
    assert "model bench failed" in capsys.readouterr().err
