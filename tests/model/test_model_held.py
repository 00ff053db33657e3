"""Tests of the model bench's code held from another temperature."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent.parent
OSDI = ROOT / "build" / "model" / "emelna.osdi"
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

# The tt parameters of the model in each band setting, as the bench measured
# them on the schematic, and the code that its search reached
PARAMETERS = {
    0: {"band": 0, "r_rep": 1938.0, "r_rep_subghz": 4018.6, "i_base": 28.627e-6, "i_lsb": 4.0659e-6,
        "i_half": 2.1986e-6, "dac_subghz": 0.49646, "mirror": 0.97170, "ratio": 8, "n": 2.0044, "i0": 678.43e-12,
        "r_bias": 11908, "c_dc": 3.6361e-12, "c_gs": 340.30e-15, "c_gd": 95.08e-15, "n_cascode": 1.6771,
        "c_dm": 229.95e-15, "r_d": 242.26, "r_d_subghz": 502.33, "c_out": 77.41e-15, "g_out": 192.18e-6},
    1: {"band": 1, "r_rep": 1938.0, "r_rep_subghz": 4018.6, "i_base": 28.627e-6, "i_lsb": 4.0659e-6,
        "i_half": 2.1393e-6, "dac_subghz": 0.49646, "mirror": 0.97997, "ratio": 8, "n": 1.9008, "i0": 361.93e-12,
        "r_bias": 11908, "c_dc": 3.6361e-12, "c_gs": 331.63e-15, "c_gd": 93.61e-15, "n_cascode": 1.5297,
        "c_dm": 225.98e-15, "r_d": 242.26, "r_d_subghz": 502.33, "c_out": 102.52e-15, "g_out": 81.57e-6},
}
SEARCHED_CODE = {0: 12, 1: 11}


def test_no_setting_holds_no_code(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HOLD_TEMP", raising=False)
    assert bench.hold_temperature() is None
    monkeypatch.setenv("SIGNOFF_HOLD_TEMP", "27.0")
    assert bench.hold_temperature() == 27.0


@pytest.mark.parametrize("text", ["", "x", "nan", "300"])
def test_unreadable_or_unreasonable_hold_temperature_fails(monkeypatch, capsys, text):
    monkeypatch.setenv("SIGNOFF_HOLD_TEMP", text)
    with pytest.raises(SystemExit) as stop:
        bench.hold_temperature()
    assert stop.value.code != 0
    assert "hold_temp" in capsys.readouterr().err


@pytest.mark.parametrize("band", [0, 1])
def test_search_at_another_temperature_overrides_the_corner(monkeypatch, tmp_path, band):
    seen = {}

    def search(folder, band, target):
        seen["deck"] = bench.rf.deck_head("trial", band)
        seen["target"] = target
        return 14

    monkeypatch.setattr(bench.rf, "deck_head", lambda title, band: f"{title}\n.param band={band}\n.temp 70\n")
    monkeypatch.setattr(bench.rf, "search_code", search)
    print(f"searching with a stand-in search at 27 C, band {band}")
    assert bench.search_code_at(tmp_path / "held", band, 27) == 14
    assert seen["deck"].endswith(f".param band={band}\n.temp 70\n.temp 27\n")
    assert seen["target"] == pytest.approx(0.150)
    assert bench.rf.deck_head("trial", band) == f"trial\n.param band={band}\n.temp 70\n"


@pytest.mark.parametrize("band", [0, 1])
def test_held_code_with_half_gives_the_searched_gain(tmp_path, band):
    assert OSDI.is_file(), f"no {OSDI}; run make model"
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n.temp 27\n")
    parameters = PARAMETERS[band]

    # Hold the model's own code, then one code higher
    print(f"running the model calibrated and at held codes, band {band}")
    gain_cal, gain_reset, code = bench.model_gains(tmp_path, header, parameters)
    held = bench.model_held_gain(tmp_path, header, parameters, code)
    higher = bench.model_held_gain(tmp_path, header, parameters, code + 1)
    assert code == SEARCHED_CODE[band]
    assert held == pytest.approx(gain_cal, abs=1e-4)
    assert higher > held + 0.1
    assert gain_reset != pytest.approx(held, abs=0.01)
