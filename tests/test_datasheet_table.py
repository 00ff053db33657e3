# Tests of the datasheet's table of characteristics

import re
import shutil
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "datasheet_table"
sys.path.insert(0, str(ROOT / "doc"))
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
            "uncal_floor,tt sample 1,12.0,dB,schematic",
            "gain_subghz,tt band=1 sample 1,20.5,dB,schematic", "gain_subghz,ff_hot band=1 sample 1,20.9,dB,schematic"]
    values = table.read_values(write_values(tmp_path / "values.csv", rows))
    flow = {"slow_setup_slack_ns": 88.0, "fast_setup_slack_ns": 99.0, "slow_hold_slack_ns": 2.0,
            "fast_hold_slack_ns": 0.2, "slow_power_uw": 0.7, "route_violations": 0}
    goals = {"calibrated_gain_spread_db": 1.5, "uncalibrated_gain_spread_db": 3.0,
             "calibrated_gain_spread_subghz_db": 0.4}
    text = table.render(values, goals, flow, "a run")
    assert "extracted, 3 runs" in text
    assert "extracted, 1 run\n" in text
    assert "sub-GHz setting\n     - \n     - \n     - 0.40\n     - dB\n     - at most 2.5\n     - extracted, 2 runs" in text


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


# Sub-GHz setting

def table_rows(text):
    """Each row of the list table as its cells."""
    rows = []
    for block in text.split("   * - ")[1:]:
        rows.append([cell.strip() for cell in block.split("\n     - ")])
    return {row[0]: row[1:] for row in rows}


def copy_case(tmp_path):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    shutil.copy(CASE / "values.csv", run / "spec" / "values.csv")
    shutil.copy(CASE / "report.json", run / "report.json")
    return run


def write_table(tmp_path, run):
    return table.main([str(run), "--flow", str(CASE / "flow_report.txt"), "--out", str(tmp_path / "out.rst")])


def test_typical_of_a_sub_ghz_row_is_its_tt_run(tmp_path):
    rows = ["nf_subghz,ss_hot band=1,5.54,dB,schematic", "nf_subghz,tt band=1,4.87,dB,schematic",
            "nf_subghz,ss_cold band=1,4.75,dB,schematic"]
    values = table.read_values(write_values(tmp_path / "values.csv", rows))
    assert table.summarise(values, ["nf_subghz"]) == (4.75, 4.87, 5.54, 3)


def test_typical_of_a_sampled_sub_ghz_row_is_the_mean_of_its_tt_samples(tmp_path):
    rows = ["gain_subghz,tt band=1 sample 1,20.0,dB,schematic", "gain_subghz,tt band=1 sample 2,21.0,dB,schematic",
            "gain_subghz,ss_cold band=1 sample 1,19.5,dB,schematic"]
    values = table.read_values(write_values(tmp_path / "values.csv", rows))
    assert table.summarise(values, ["gain_subghz"]) == (19.5, 20.5, 21.0, 3)


def test_command_writes_both_band_settings(tmp_path, capsys):
    assert write_table(tmp_path, copy_case(tmp_path)) == 0, capsys.readouterr().err
    rows = table_rows((tmp_path / "out.rst").read_text())
    print("\n".join(f"{label}: {cells}" for label, cells in rows.items()))
    assert rows["Noise figure, worse of 868 and 915 MHz, sub-GHz setting"] == [
        "4.75", "4.87", "5.54", "dB", "at most 6", "extracted, 4 runs"]
    assert rows["Worst S11, 863 to 928 MHz, sub-GHz setting"] == [
        "-9.9", "-9.1", "-8.8", "dB", "at most -7", "extracted, 4 runs"]
    assert rows["Gain at 915 MHz after the trim search of the rf bench, sub-GHz setting"] == [
        "20.20", "20.85", "20.90", "dB", "at least 10", "extracted, 8 runs"]
    assert rows["Spread of the gain at 915 MHz after the trim search, sub-GHz setting"] == [
        "", "", "0.70", "dB", "at most 2.5", "extracted, 8 runs"]
    for label in ("Gain at 915 MHz after the search, sub-GHz setting",
                  "Least Rollett K, 0.1 to 10 GHz, sub-GHz setting",
                  "Greatest abs(delta), 0.1 to 10 GHz, sub-GHz setting",
                  "Analog supply power at 1.2 V, 27 C, sub-GHz setting",
                  "Model gain at 915 MHz against the transistors, sub-GHz setting"):
        assert label in rows


@pytest.mark.parametrize("start, message", [
    ("nf_subghz,", "no values for nf_subghz"),
    ("power_subghz,", "no values for power_subghz"),
    ("model_gain_subghz,", "no values for model_gain_subghz"),
    ("s11_subghz,ss_hot band=1", "row s11_subghz has no value at ss_hot"),
    ("gain_subghz,ff_hot band=1", "row gain_subghz has no value at ff_hot"),
])
def test_command_fails_on_a_missing_band_1_figure(tmp_path, capsys, start, message):
    run = copy_case(tmp_path)
    path = run / "spec" / "values.csv"
    lines = path.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith(start)]
    assert len(kept) < len(lines)
    path.write_text("".join(kept))
    assert write_table(tmp_path, run) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "out.rst").exists()


def test_command_fails_without_the_sub_ghz_spread(tmp_path, capsys):
    run = copy_case(tmp_path)
    (run / "report.json").write_text('{"figures": {"calibrated_gain_spread_db": 1.1, "uncalibrated_gain_spread_db": 3.3}}')
    assert write_table(tmp_path, run) == 1
    assert "calibrated_gain_spread_subghz_db" in capsys.readouterr().err


def test_limits_of_the_table_are_the_specification_s():
    limits = tomllib.loads((ROOT / "signoff" / "emelna.limits.toml").read_text())
    rows = {row["name"]: row for row in limits["spec"]}
    goals = {goal["figure"]: goal for goal in limits["goal"]}
    bounds = {"at least": "min", "above": "min", "at most": "max", "below": "max"}
    pattern = re.compile(r"^(at least|above|at most|below) (-?[0-9.]+)")

    # Compare each bound that the table states with its row or goal
    checked = 0
    entries = [(label, rows.get(names[0]), limit) for label, names, _, limit, *_ in table.CHARACTERISTICS]
    entries += [(label, goals.get(name), limit) for label, name, _, limit, _ in table.GOALS]
    for label, source, limit in entries:
        match = pattern.match(limit)
        if not match or source is None:
            continue
        assert source.get(bounds[match.group(1)]) == float(match.group(2)), label
        checked += 1
    print(f"{checked} bounds compared")
    assert checked >= 20
