"""Tests of the noise table of the rf bench."""

import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "noise_table.py"
CASE = ROOT / "tests" / "cases" / "noise_table"


def table(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


def copy_case(folder):
    shutil.copy(CASE / "noise_output.txt", folder / "noise.log")
    shutil.copy(CASE / "cells.spice", folder / "cells.spice")


def shares(output):
    found = {}
    for line in output.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 2 and cells[1].endswith("%"):
            found[cells[0]] = float(cells[1][:-1])
    return found


def test_known_case_gives_its_shares(tmp_path):
    copy_case(tmp_path)
    done = table(tmp_path)
    assert done.returncode == 0, done.stderr
    found = shares(done.stdout)
    # Densities of 4, 3, 2 and 1 (x 1e-10 V/sqrt(Hz)) add as powers, 74 in all
    assert found["M1"] == 21.6
    assert found["M2"] == 12.2
    assert found["R_D"] == 6.8
    assert found["R_iso"] == 1.4
    assert found["source"] == 48.6
    assert found["Lg loss"] == 5.4
    assert found["the rest"] == 1.4


def test_drain_and_source_in_either_order(tmp_path):
    copy_case(tmp_path)
    cells = (tmp_path / "cells.spice").read_text().replace("X0 dm g RFS VSS", "X0 RFS g dm VSS")
    (tmp_path / "cells.spice").write_text(cells)
    assert shares(table(tmp_path).stdout)["M1"] == 21.6


def test_devices_that_miss_the_total_fail(tmp_path):
    copy_case(tmp_path)
    log = (tmp_path / "noise.log").read_text().replace("onoise_rsource = 6.0", "onoise_rsource = 3.0")
    (tmp_path / "noise.log").write_text(log)
    done = table(tmp_path)
    assert done.returncode != 0
    assert "add up" in done.stderr


def test_unknown_core_instance_fails(tmp_path):
    copy_case(tmp_path)
    cells = (tmp_path / "cells.spice").read_text().replace("X4 ", "X9 ")
    (tmp_path / "cells.spice").write_text(cells)
    assert table(tmp_path).returncode != 0


def test_missing_netlist_fails(tmp_path):
    shutil.copy(CASE / "noise_output.txt", tmp_path / "noise.log")
    assert table(tmp_path).returncode != 0
