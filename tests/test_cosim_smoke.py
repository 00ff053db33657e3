# Co-simulated search, smoke run

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_one_search_through_d_cosim_ends_on_the_known_code():
    print("running the d_cosim smoke deck", flush=True)
    done = subprocess.run([sys.executable, "tests/logic/run_cosim_smoke.py"], cwd=ROOT, capture_output=True, text=True)
    print(done.stdout)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "final_code = 19" in done.stdout
    assert "strobe_falls = 5" in done.stdout
