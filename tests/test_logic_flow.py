"""Tests of the reader of the flow report."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "logic_flow.py"

KNOWN_REPORT = """\
route_violations = 0
cells = 63
cell_area_um2 = 789.507
slow_setup_slack_ns = 88.8343
slow_hold_slack_ns = 1.99409
slow_power_uw = 0.703849
fast_setup_slack_ns = 99.0677
fast_hold_slack_ns = 0.204862
fast_power_uw = 2.04137
input_activity = 0.1
flow_seconds = 65
flow_cores = 2
"""


def write_flow(folder, text, routed=True):
    if routed:
        database = folder / "results" / "sky130hd" / "emelna_sar" / "base" / "6_final.odb"
        database.parent.mkdir(parents=True)
        database.write_bytes(b"")
    report = folder / "flow_report.txt"
    report.write_text(text)
    return report


def read(report):
    return subprocess.run([sys.executable, str(SCRIPT), str(report)], capture_output=True, text=True)


def figures(output):
    pairs = (line.split(" = ") for line in output.splitlines() if " = " in line)
    return {name: float(value) for name, value in pairs}


def test_known_report_gives_its_figures(tmp_path):
    done = read(write_flow(tmp_path, KNOWN_REPORT))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {
        "route_violations": 0,
        "setup_slack_ns": 88.8343,
        "hold_slack_ns": 0.204862,
        "logic_power_uw": 0.703849,
    }


def test_worst_slack_is_picked_from_either_corner(tmp_path):
    slow_worse = KNOWN_REPORT.replace("slow_setup_slack_ns = 88.8343", "slow_setup_slack_ns = -1.5")
    fast_worse = (KNOWN_REPORT.replace("fast_setup_slack_ns = 99.0677", "fast_setup_slack_ns = 12.25")
                  .replace("slow_hold_slack_ns = 1.99409", "slow_hold_slack_ns = 0.01")
                  .replace("fast_hold_slack_ns = 0.204862", "fast_hold_slack_ns = 3.5"))
    for folder, text, setup, hold in ((tmp_path / "slow", slow_worse, -1.5, 0.204862),
                                      (tmp_path / "fast", fast_worse, 12.25, 0.01)):
        folder.mkdir()
        done = read(write_flow(folder, text))
        assert done.returncode == 0, done.stderr
        assert figures(done.stdout)["setup_slack_ns"] == setup
        assert figures(done.stdout)["hold_slack_ns"] == hold


def test_missing_report_fails(tmp_path):
    done = read(tmp_path / "flow_report.txt")
    assert done.returncode != 0
    assert "no flow report" in done.stderr


def test_unfinished_flow_fails(tmp_path):
    done = read(write_flow(tmp_path, KNOWN_REPORT, routed=False))
    assert done.returncode != 0
    assert "did not finish" in done.stderr


def test_missing_figure_fails(tmp_path):
    text = "".join(line for line in KNOWN_REPORT.splitlines(keepends=True) if not line.startswith("fast_hold"))
    done = read(write_flow(tmp_path, text))
    assert done.returncode != 0
    assert "fast_hold_slack_ns" in done.stderr


def test_garbled_figures_fail(tmp_path):
    for index, (old, new) in enumerate((("= 88.8343", "= 88.8x43"),
                                        ("route_violations = 0", "route_violations = 0.5"),
                                        ("slow_hold_slack_ns = 1.99409", "slow_hold_slack_ns = nan"),
                                        ("cells = 63", "cells 63"))):
        folder = tmp_path / str(index)
        folder.mkdir()
        done = read(write_flow(folder, KNOWN_REPORT.replace(old, new)))
        assert done.returncode != 0, new
