"""Tracking chatter from comparator noise."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

# Probe points of a check above drop(c), in DAC steps
PROBE_LOW = 0.0
PROBE_HIGH = 1.5

# Codes on each side of the target that the chain keeps
SPAN = 6

# Target points: a window edge, and a quarter step inside where two windows overlap
EDGE = 0.0
QUARTER = 0.25

# Rate per 1000 checks above which a step should wait for two agreeing checks
LIMIT = 1.0

# Rates below this are rounding in the chain and are printed as a bound
FLOOR = 1e-9

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def above(margin, sigma):
    """Probability that a decision says the drop exceeds the target, for a true margin in steps."""
    return 0.5 * math.erfc(-margin / (sigma * math.sqrt(2.0)))


def below(margin, sigma):
    """Probability that a decision says the drop stays under the target."""
    return 0.5 * math.erfc(margin / (sigma * math.sqrt(2.0)))


def check(position, sigma):
    """Probabilities of a step down and a step up at one check.

    position is the target above drop(c) in steps, so the low probe sees a
    margin of PROBE_LOW - position and the high probe PROBE_HIGH - position.
    """
    low = PROBE_LOW - position
    high = PROBE_HIGH - position
    return above(low, sigma) * above(high, sigma), below(low, sigma) * below(high, sigma)


def move_rate(phase, sigma):
    """Moves per 1000 regular checks with the target phase steps above drop(c) of some code c.

    A check that steps is repeated at once, so one regular check starts a burst
    that ends at the first check that holds. The chain runs over the codes found
    at each regular check.
    """
    codes = np.arange(-SPAN, SPAN + 1)
    size = len(codes)
    down = np.zeros(size)
    up = np.zeros(size)
    for index, code in enumerate(codes):
        down[index], up[index] = check(phase - code, sigma)
    down[0] = 0.0
    up[-1] = 0.0

    # Solve each burst for its expected moves and the code it ends on
    burst = np.eye(size)
    for index in range(size):
        if index > 0:
            burst[index, index - 1] -= down[index]
        if index < size - 1:
            burst[index, index + 1] -= up[index]
    moves = np.linalg.solve(burst, down + up)
    ends = np.linalg.solve(burst, np.diag(1.0 - down - up))

    # Weight the moves of a burst by the long-run share of each code
    values, vectors = np.linalg.eig(ends.T)
    share = np.real(vectors[:, np.argmin(np.abs(values - 1.0))])
    share /= share.sum()
    return 1000.0 * float(share @ moves)


def worst_rate(sigma, points=101):
    """Largest rate over target phases from 0 to 1 step, and the phase where it occurs."""
    phases = np.linspace(0.0, 1.0, points)
    rates = [move_rate(phase, sigma) for phase in phases]
    best = int(np.argmax(rates))
    return rates[best], float(phases[best])


def sigma_at_limit(limit=LIMIT):
    """Noise in steps at which the worst rate reaches a limit per 1000 checks."""
    low, high = 0.01, 1.0
    for _ in range(60):
        middle = math.sqrt(low * high)
        if worst_rate(middle, points=21)[0] > limit:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def gain_step_db(step_mv, drop_mv):
    """Step of gm*R_D for one code, with gm proportional to the current in weak inversion."""
    return 20.0 * math.log10(1.0 + step_mv / drop_mv)


def read_run(path):
    """Figures of one strongarm_noise run log."""
    figures = {}
    for line in Path(path).read_text().splitlines():
        found = FIGURE.match(line)
        if found:
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                continue
    missing = [name for name in ("noise_steps", "step_mv", "target_mv") if name not in figures]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return figures


def shown(rate):
    return f"{rate:.3g}" if rate >= FLOOR else f"under {FLOOR:g}"


def report(label, sigma, step_mv=None, drop_mv=None):
    edge = move_rate(EDGE, sigma)
    quarter = move_rate(QUARTER, sigma)
    worst, phase = worst_rate(sigma)
    line = f"{label}: sigma {sigma:.4f} steps, per 1000 checks {shown(edge)} at the edge, {shown(quarter)} a quarter step inside"
    if worst >= FLOOR:
        line += f", worst {shown(worst)} at {phase:.2f}"
    if step_mv is not None:
        line += f", gm*R_D step {gain_step_db(step_mv, drop_mv):.3f} dB"
    print(line, flush=True)
    return worst


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="*", help="run.log files of the strongarm_noise bench")
    parser.add_argument("--sigma", type=float, action="append", default=[], help="noise in DAC steps")
    arguments = parser.parse_args()
    if not arguments.runs and not arguments.sigma:
        parser.error("give run logs or --sigma")

    worst = 0.0
    for sigma in arguments.sigma:
        worst = max(worst, report("given", sigma))
    for path in arguments.runs:
        figures = read_run(path)
        label = Path(path).parent.name
        worst = max(worst, report(label, figures["noise_steps"], figures["step_mv"], figures["target_mv"]))

    # Flag a rate that asks for two agreeing checks before a step
    print(f"the worst rate reaches {LIMIT:g} per 1000 checks at sigma {sigma_at_limit():.4f} steps")
    if worst > LIMIT:
        print(f"worst rate {shown(worst)} per 1000 checks exceeds {LIMIT:g}: a step needs two agreeing checks")
    else:
        print(f"worst rate {shown(worst)} per 1000 checks is within {LIMIT:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
