"""Tests of the model bench's code held from another temperature."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent.parent
OSDI = ROOT / "build" / "model" / "emelna.osdi"
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

# The tt defaults of the model, as the bench would measure them
PARAMETERS = {
    "r_rep": 1986.8, "i_base": 40.357e-6, "i_lsb": 2.5116e-6, "i_half": 1.3265e-6, "mirror": 0.97215,
    "ratio": 8, "n": 1.9927, "i0": 628.2e-12, "r_bias": 11908, "c_dc": 3.7998e-12, "c_gs": 396.53e-15,
    "c_gd": 109.49e-15, "n_cascode": 1.6572, "c_dm": 287.18e-15, "r_d": 248.35, "c_out": 96.76e-15,
    "g_out": 185.12e-6,
}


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


def test_search_at_another_temperature_overrides_the_corner(monkeypatch, tmp_path):
    seen = {}

    def search(folder, target):
        seen["deck"] = bench.rf.deck_head("trial")
        seen["target"] = target
        return 14

    monkeypatch.setattr(bench.rf, "deck_head", lambda title: f"{title}\n.temp 70\n")
    monkeypatch.setattr(bench.rf, "search_code", search)
    print("searching with a stand-in search at 27 C")
    assert bench.search_code_at(tmp_path / "held", 27) == 14
    assert seen["deck"].endswith(".temp 70\n.temp 27\n")
    assert seen["target"] == pytest.approx(0.150)
    assert bench.rf.deck_head("trial") == "trial\n.temp 70\n"


def test_held_code_with_half_gives_the_searched_gain(tmp_path):
    assert OSDI.is_file(), f"no {OSDI}; run make model"
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n.temp 27\n")

    # Hold the model's own code, then one code higher
    print("running the model calibrated and at held codes")
    gain_cal, gain_reset, code = bench.model_gains(tmp_path, header, PARAMETERS)
    held = bench.model_held_gain(tmp_path, header, PARAMETERS, code)
    higher = bench.model_held_gain(tmp_path, header, PARAMETERS, code + 1)
    assert code == 14
    assert held == pytest.approx(gain_cal, abs=1e-4)
    assert higher > held + 0.1
    assert gain_reset != pytest.approx(held, abs=0.01)
