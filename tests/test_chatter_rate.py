"""Tests of the tracking chatter rate."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "chatter_rate.py"
sys.path.insert(0, str(ROOT / "benches"))

import chatter_rate  # noqa: E402


def tail(x):
    return 0.5 * math.erfc(x / math.sqrt(2.0))


def simulate(phase, sigma, checks, seed=1):
    """Count moves of the check sequence with noisy decisions, repeating every check that steps."""
    generator = np.random.default_rng(seed)
    code = 0
    moves = 0
    for _ in range(checks):
        while True:
            position = phase - code
            low = -position + sigma * generator.standard_normal() > 0
            high = 1.5 - position + sigma * generator.standard_normal() > 0
            if low and high:
                code -= 1
            elif not low and not high:
                code += 1
            else:
                break
            moves += 1
    return 1000.0 * moves / checks


def test_window_edge_at_three_tenths_step():
    # The design review's Markov count gives about 83 per 1000 checks here
    rate = chatter_rate.move_rate(chatter_rate.EDGE, 0.3)
    print(f"edge, sigma 0.3: {rate:.1f} per 1000 checks")
    assert rate == pytest.approx(83, rel=0.2)


def test_quarter_step_inside_is_about_twice_the_edge():
    edge = chatter_rate.move_rate(chatter_rate.EDGE, 0.3)
    quarter = chatter_rate.move_rate(chatter_rate.QUARTER, 0.3)
    print(f"sigma 0.3: quarter {quarter:.1f}, edge {edge:.1f}")
    assert 2.0 <= quarter / edge <= 3.0


def test_worst_point_is_a_quarter_step_inside():
    for sigma in (0.05, 0.1, 0.3):
        rate, phase = chatter_rate.worst_rate(sigma)
        print(f"sigma {sigma}: worst {rate:.3g} at {phase:.2f}")
        assert phase == pytest.approx(0.25, abs=0.011)


def test_small_noise_follows_the_tails():
    # At the edge the held code sits half a step from its upper edge and each
    # excursion is two moves; a quarter step inside each code is a quarter step from an edge
    sigma = 0.1
    edge = chatter_rate.move_rate(chatter_rate.EDGE, sigma)
    quarter = chatter_rate.move_rate(chatter_rate.QUARTER, sigma)
    print(f"sigma 0.1: edge {edge:.3g}, quarter {quarter:.3g}")
    assert edge == pytest.approx(2000.0 * tail(0.5 / sigma), rel=0.01)
    assert quarter == pytest.approx(1000.0 * tail(0.25 / sigma), rel=0.02)


@pytest.mark.parametrize("phase", [chatter_rate.EDGE, chatter_rate.QUARTER])
def test_chain_agrees_with_a_seeded_count(phase):
    expected = chatter_rate.move_rate(phase, 0.3)
    counted = simulate(phase, 0.3, 40000)
    print(f"phase {phase}: chain {expected:.1f}, count {counted:.1f}")
    assert counted == pytest.approx(expected, rel=0.1)


def test_limit_of_one_per_1000():
    sigma = chatter_rate.sigma_at_limit()
    print(f"one move per 1000 checks at sigma {sigma:.4f}")
    assert chatter_rate.worst_rate(sigma)[0] == pytest.approx(1.0, rel=0.05)


def test_run_log_is_read_and_flagged(tmp_path):
    log = tmp_path / "tt" / "run.log"
    log.parent.mkdir()
    log.write_text("noise_mv = 1.4\nstep_mv = 4.6\ntarget_mv = 150\nnoise_steps = 0.3\n")
    done = subprocess.run([sys.executable, str(SCRIPT), str(log)], capture_output=True, text=True)
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    assert "tt: sigma 0.3000 steps" in done.stdout
    assert "gm*R_D step 0.262 dB" in done.stdout
    assert "needs two agreeing checks" in done.stdout


def test_run_log_without_figures_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("no integration window or a poly resistor without noise, so no figure\n")
    done = subprocess.run([sys.executable, str(SCRIPT), str(log)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "no noise_steps" in done.stderr
