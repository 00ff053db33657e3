"""Tests of the reader of the flow report."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "logic_flow.py"

KNOWN_REPORT = """\
route_violations = 0
cells = 140
cell_area_um2 = 1566.5
track_flops = 1
enable_flops = 1
slow_setup_slack_ns = 78.7099
slow_hold_slack_ns = 1.99982
slow_power_uw = 1.28549
slow_strobe_gate_setup_ns = 496.895
slow_strobe_gate_hold_ns = 2.55393
fast_setup_slack_ns = 98.6255
fast_hold_slack_ns = 0.206805
fast_power_uw = 3.72673
fast_strobe_gate_setup_ns = 499.619
fast_strobe_gate_hold_ns = 0.274714
input_activity = 0.1
flow_seconds = 113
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
        "setup_slack_ns": 78.7099,
        "hold_slack_ns": 0.206805,
        "track_flops": 1,
        "enable_flops": 1,
        "strobe_gate_setup_ns": 496.895,
        "strobe_gate_hold_ns": 0.274714,
        "logic_power_uw": 1.28549,
    }


def test_worst_slack_is_picked_from_either_corner(tmp_path):
    slow_worse = KNOWN_REPORT.replace("slow_setup_slack_ns = 78.7099", "slow_setup_slack_ns = -1.5")
    fast_worse = (KNOWN_REPORT.replace("fast_setup_slack_ns = 98.6255", "fast_setup_slack_ns = 12.25")
                  .replace("slow_hold_slack_ns = 1.99982", "slow_hold_slack_ns = 0.01")
                  .replace("fast_hold_slack_ns = 0.206805", "fast_hold_slack_ns = 3.5"))
    for folder, text, setup, hold in ((tmp_path / "slow", slow_worse, -1.5, 0.206805),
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
    for name in ("fast_hold_slack_ns", "track_flops", "enable_flops", "slow_strobe_gate_setup_ns",
                 "fast_strobe_gate_hold_ns"):
        folder = tmp_path / name
        folder.mkdir()
        text = "".join(line for line in KNOWN_REPORT.splitlines(keepends=True) if not line.startswith(name + " "))
        done = read(write_flow(folder, text))
        assert done.returncode != 0, name
        assert name in done.stderr


def test_worst_gate_slack_is_picked_from_either_corner(tmp_path):
    text = (KNOWN_REPORT.replace("slow_strobe_gate_hold_ns = 2.55393", "slow_strobe_gate_hold_ns = -0.25")
            .replace("fast_strobe_gate_setup_ns = 499.619", "fast_strobe_gate_setup_ns = 12.5"))
    done = read(write_flow(tmp_path, text))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["strobe_gate_hold_ns"] == -0.25
    assert figures(done.stdout)["strobe_gate_setup_ns"] == 12.5


def test_garbled_figures_fail(tmp_path):
    for index, (old, new) in enumerate((("= 78.7099", "= 78.7x99"),
                                        ("route_violations = 0", "route_violations = 0.5"),
                                        ("slow_hold_slack_ns = 1.99982", "slow_hold_slack_ns = nan"),
                                        ("track_flops = 1", "track_flops = 1.5"),
                                        ("enable_flops = 1", "enable_flops = -1"),
                                        ("fast_strobe_gate_hold_ns = 0.274714", "fast_strobe_gate_hold_ns = inf"),
                                        ("cells = 140", "cells 140"))):
        folder = tmp_path / str(index)
        folder.mkdir()
        done = read(write_flow(folder, KNOWN_REPORT.replace(old, new)))
        assert done.returncode != 0, new
