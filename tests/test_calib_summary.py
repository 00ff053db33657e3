"""Tests of the calibration bench summary."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "calib_summary.py"
CASE = ROOT / "tests" / "cases" / "calib_summary" / "run_output.txt"


def summarise(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


def test_known_log_gives_its_figures(tmp_path):
    (tmp_path / "run.log").write_text(CASE.read_text())
    done = summarise(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "| Code | 16 | 13 |" in done.stdout
    assert "| Gain at 2.4 GHz | 14.65 dB | 14.19 dB |" in done.stdout
    assert "0.74 mV" in done.stdout and "7.90 us" in done.stdout and "0.822 mW" in done.stdout


def test_missing_figure_fails(tmp_path):
    text = "".join(line for line in CASE.read_text().splitlines(keepends=True) if not line.startswith("power_mw"))
    (tmp_path / "run.log").write_text(text)
    done = summarise(tmp_path)
    assert done.returncode != 0
    assert "power_mw" in done.stderr


def test_garbled_figure_fails(tmp_path):
    (tmp_path / "run.log").write_text(CASE.read_text().replace("gain_db = 14.19", "gain_db = 14.1x9"))
    assert summarise(tmp_path).returncode != 0


def test_missing_log_fails(tmp_path):
    assert summarise(tmp_path).returncode != 0
