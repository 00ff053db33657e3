# Tests of the datasheet's table of characteristics

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import datasheet_table as table  # noqa: E402


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return path


def test_summary_picks_extremes_and_typical_in_both_orders(tmp_path):
    rows = ["function,tt sample 1,12.5,dB,schematic", "function,ss_cold sample 1,11.0,dB,schematic",
            "function_tt,tt,13.0,dB,schematic", "function,ff_hot sample 2,14.0,dB,schematic"]
    for order in (rows, rows[::-1]):
        values = table.read_values(write_values(tmp_path / "values.csv", order))
        assert table.summarise(values, ["function_tt", "function"]) == (11.0, 13.0, 14.0, 4)


def test_typical_falls_back_to_the_mean_of_tt_samples(tmp_path):
    rows = ["uncal_floor,tt sample 1,12.0,dB,schematic", "uncal_floor,tt sample 2,13.0,dB,schematic",
            "uncal_floor,ss_hot sample 1,11.0,dB,schematic"]
    values = table.read_values(write_values(tmp_path / "values.csv", rows))
    assert table.summarise(values, ["uncal_floor"]) == (11.0, 12.5, 13.0, 3)


def test_missing_row_fails(tmp_path):
    values = table.read_values(write_values(tmp_path / "values.csv", ["nf,tt,4.7,dB,schematic"]))
    with pytest.raises(table.TableInputError):
        table.summarise(values, ["s11"])


def test_garbled_value_fails(tmp_path):
    with pytest.raises(table.TableInputError):
        table.read_values(write_values(tmp_path / "values.csv", ["nf,tt,four,dB,schematic"]))


def test_missing_files_fail(tmp_path):
    with pytest.raises(table.TableInputError):
        table.read_values(tmp_path / "values.csv")
    with pytest.raises(table.TableInputError):
        table.read_flow(tmp_path / "flow_report.txt")


def test_flow_report_needs_every_figure(tmp_path):
    report = tmp_path / "flow_report.txt"
    report.write_text("route_violations = 0\nslow_setup_slack_ns = 88.8\n")
    with pytest.raises(table.TableInputError):
        table.read_flow(report)


def test_command_fails_without_a_report(tmp_path, capsys):
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True)
    write_values(spec / "values.csv", ["nf,tt,4.7,dB,schematic"])
    assert table.main([str(tmp_path / "run"), "--out", str(tmp_path / "out.rst")]) == 1
    assert "error" in capsys.readouterr().err
    assert not (tmp_path / "out.rst").exists()


def test_goal_rows_give_the_count_of_runs(tmp_path, monkeypatch):
    monkeypatch.setattr(table, "CHARACTERISTICS", [])
    rows = ["gain_peak,tt sample 1,13.0,dB,schematic", "gain_peak,ss_cold sample 1,12.5,dB,schematic",
            "gain_peak_low_supply,tt vdd=1.08 sample 1,12.9,dB,schematic",
            "uncal_floor,tt sample 1,12.0,dB,schematic"]
    values = table.read_values(write_values(tmp_path / "values.csv", rows))
    flow = {"slow_setup_slack_ns": 88.0, "fast_setup_slack_ns": 99.0, "slow_hold_slack_ns": 2.0,
            "fast_hold_slack_ns": 0.2, "slow_power_uw": 0.7, "route_violations": 0}
    goals = {"calibrated_gain_spread_db": 1.5, "uncalibrated_gain_spread_db": 3.0}
    text = table.render(values, goals, flow, "a run")
    assert "extracted, 3 runs" in text
    assert "extracted, 1 run\n" in text


def test_power_down_current_is_shown_in_nanoamperes(tmp_path, monkeypatch):
    monkeypatch.setattr(table, "CHARACTERISTICS", [("Supply current with PD high", ["pd_current"], "nA",
                                                    "none", "extracted", 2)])
    monkeypatch.setattr(table, "GOALS", [])
    rows = ["pd_current,tt sample 1,0.0013,uA,schematic", "pd_current,ss_cold sample 1,0.0002,uA,schematic"]
    values = table.read_values(write_values(tmp_path / "values.csv", rows))
    flow = {"slow_setup_slack_ns": 88.0, "fast_setup_slack_ns": 99.0, "slow_hold_slack_ns": 2.0,
            "fast_hold_slack_ns": 0.2, "slow_power_uw": 0.7, "route_violations": 0}
    text = table.render(values, {}, flow, "a run")
    assert "     - 0.20\n     - 1.30\n     - 1.30\n     - nA" in text
