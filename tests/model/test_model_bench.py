"""Tests of the model bench's readers and fits on signals of known answer."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent.parent
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

THERMAL_VOLTAGE = 0.025865


def test_reads_the_numbers_of_one_line():
    text = "Circuit: x\ncode_3 = 4.78838E-05 4.70438E-05\ncode_31 = 1 2\n"
    assert bench.read_values(text, "code_3", 2) == [4.78838e-05, 4.70438e-05]


@pytest.mark.parametrize("text", [
    "code_4 = 1 2\n",
    "code_3 = 1\n",
    "code_3 = 1 x\n",
    "code_3 = 1 nan\n",
    "code_3 = 1 2\ncode_3 = 1 2\n",
    "code_3 =\n4 5\n",
])
def test_missing_or_garbled_numbers_fail(text, capsys):
    with pytest.raises(SystemExit) as stop:
        bench.read_values(text, "code_3", 2)
    assert stop.value.code != 0
    assert "model bench failed" in capsys.readouterr().err


def test_short_or_garbled_tables_fail(tmp_path):
    table = tmp_path / "sweep.txt"
    table.write_text("".join(f"{0.3 + k * 1e-3} {1e-6 * k}\n" for k in range(200)))
    assert bench.read_table(table, 2, 100).shape == (200, 2)
    for text in ("0.3 1e-6\n" * 20, "0.3 1e-6 4\n" * 200, "0.3 x\n" * 200, "0.3 nan\n" * 200, "*\n"):
        table.write_text(text)
        with pytest.raises(SystemExit):
            bench.read_table(table, 2, 100)
    with pytest.raises(SystemExit):
        bench.read_table(tmp_path / "absent.txt", 2, 100)


def test_exponential_fit_recovers_n_and_i0():
    # A synthetic replica: n = 1.8 and I0 = 1 nA, with a steeper knee far above
    # the window that the fit must not see
    voltages = np.arange(0.3, 0.8, 1e-3)
    currents = 1e-9 * np.exp(voltages / (1.8 * THERMAL_VOLTAGE))
    currents = np.where(currents > 1e-3, currents * 3, currents)
    print("fitting n and I0 of a synthetic exponential around 75 uA")
    n, i0 = bench.fit_exponential(voltages, currents, 75e-6, THERMAL_VOLTAGE)
    assert n == pytest.approx(1.8, rel=1e-9)
    assert i0 == pytest.approx(1e-9, rel=1e-6)


def test_exponential_fit_takes_the_local_slope():
    # An EKV-like device in moderate inversion at 75 uA, where the slope factor
    # is near 1.87 while it is near 1.5 at 5 uA
    voltages = np.arange(0.3, 0.8, 1e-4)
    currents = 2e-4 * np.log1p(np.exp((voltages - 0.6) / (2 * 1.4 * THERMAL_VOLTAGE))) ** 2
    at = np.argmin(abs(currents - 75e-6))
    local = 1 / (np.gradient(np.log(currents), voltages)[at] * THERMAL_VOLTAGE)
    n, _ = bench.fit_exponential(voltages, currents, 75e-6, THERMAL_VOLTAGE)
    assert local > 1.8
    assert n == pytest.approx(local, rel=0.01)


def test_exponential_fit_needs_points_in_its_window():
    voltages = np.arange(0.3, 0.8, 0.1)
    with pytest.raises(SystemExit):
        bench.fit_exponential(voltages, 1e-9 * np.exp(voltages / 0.05), 75e-6, THERMAL_VOLTAGE)


def test_dac_line():
    codes = np.arange(32)
    base, step = bench.fit_line(codes, 28e-6 + 4e-6 * codes)
    assert base == pytest.approx(28e-6)
    assert step == pytest.approx(4e-6)


def test_sub_ghz_share_of_the_dac_line():
    # Every DAC current halves in the sub-GHz setting, less a small offset
    line = 28e-6 + 4e-6 * np.arange(32)
    print("fitting the sub-GHz DAC against the 2.4 GHz line")
    assert bench.fit_scale(line, 0.5 * line) == pytest.approx(0.5)
    assert bench.fit_scale(line, 0.5 * line + 0.1e-6) == pytest.approx(0.5, abs=2e-3)


@pytest.mark.parametrize("band", sorted(bench.TONES))
def test_tone_records_hold_whole_periods(band):
    setting = bench.TONES[band]
    tones = setting["tones"]
    print(f"band {band}: tones {tones} over {setting['record'] * 1e9:g} ns")
    assert bench.rf.BANDS[band]["gain_hz"] == pytest.approx(tones[0], rel=0.01)
    for frequency in tones + bench.third_order(tones):
        assert frequency * setting["record"] == pytest.approx(round(frequency * setting["record"]), abs=1e-6)
    assert 300 <= 1 / (tones[0] * setting["step"]) <= 500


def test_tone_amplitudes_of_a_known_signal():
    times = np.arange(50000) * 2e-12
    signal = (0.3 + 0.02 * np.cos(2 * math.pi * 2.40e9 * times) + 0.01 * np.sin(2 * math.pi * 2.41e9 * times + 1)
              + 1e-4 * np.cos(2 * math.pi * 2.39e9 * times) + 3e-4 * np.cos(2 * math.pi * 2.42e9 * times))
    found = bench.tone_amplitudes(times, signal, (2.40e9, 2.41e9, 2.39e9, 2.42e9, 2.43e9))
    assert found == pytest.approx([0.02, 0.01, 1e-4, 3e-4, 0], abs=1e-9)


@pytest.mark.parametrize("products", [(0.01, 0.02), (0.02, 0.01)])
def test_iip3_takes_the_worse_product_in_either_order(products):
    # Tones 20 dB above the product: IIP3 is 10 dB above the input
    assert bench.iip3_dbm(-30, (0.2, 0.2), products) == pytest.approx(-30 + 10 * math.log10(0.2 / 0.02))


@pytest.mark.parametrize("fundamentals", [(0.2, 0.1), (0.1, 0.2)])
def test_iip3_takes_the_worse_tone_in_either_order(fundamentals):
    assert bench.iip3_dbm(-30, fundamentals, (0.01, 0.01)) == pytest.approx(-20)


def test_iip3_without_a_product_fails():
    with pytest.raises(SystemExit):
        bench.iip3_dbm(-30, (0.2, 0.2), (0.0, 0.01))


def test_available_power_of_the_source():
    # 1 mW available from 50 ohm needs an EMF of 0.632 V
    assert bench.emf_amplitude(0) == pytest.approx(math.sqrt(0.4))
    assert bench.emf_amplitude(-30) == pytest.approx(0.02)


def test_the_model_board_takes_the_board_parameters_of_a_sweep(monkeypatch):
    monkeypatch.setenv("SIGNOFF_L_GATE", "7.4n")
    monkeypatch.setenv("SIGNOFF_L_SOURCE", "1.8n")
    monkeypatch.setenv("SIGNOFF_L_GATE_SUBGHZ", "54n")
    head = bench.model_head("title", "header.spice", 0)
    offcore = head.index("offcore.spice")
    assert head.index(".param l_gate=7.4n") > offcore
    assert head.index(".param l_source=1.8n") > offcore
    assert head.index(".param l_gate_subghz=54n") > offcore
    assert "r_input_loop" not in head


@pytest.mark.parametrize("band", [0, 1])
def test_the_model_board_follows_the_band(band):
    head = bench.model_head("title", "header.spice", band)
    assert head.index(f".param band={band}\n") > head.index("offcore.spice")
    assert "vband band 0 {band*vdd}" in bench.BLOCKS
    assert " half band vb idac " in bench.BLOCKS
