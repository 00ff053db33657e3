# RF figures from ngspice results

import argparse
import sys

from .errors import RfReadError
from .noise import noise_figure, read_noise
from .touchstone import read_touchstone, s_figures

FIGURE_ORDER = ("s11_db", "s11_50ohm_db", "k_min", "delta_max", "nf_db")


def progress(message):
    print(f"emelna_rf: {message}", file=sys.stderr, flush=True)


def compute(args):
    # Read the S-parameters
    progress(f"reading {args.touchstone}")
    network = read_touchstone(args.touchstone)
    progress(f"{len(network.f)} points from {network.f[0] / 1e9:g} to {network.f[-1] / 1e9:g} GHz")
    figures = s_figures(network)

    # Read both noise runs
    progress(f"reading {args.noise_total} and {args.noise_quiet}")
    total = read_noise(args.noise_total)
    quiet = read_noise(args.noise_quiet)
    result = noise_figure(total, quiet, args.temp, args.source_ohms)
    progress(f"source resistor noise matches {result.source_kelvin:.2f} K")
    figures["nf_db"] = result.nf_db
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m emelna_rf",
        description="Print S11, Rollett K, |delta| and noise figure from ngspice results.",
    )
    parser.add_argument("--touchstone", required=True, metavar="FILE", help="two-port S-parameters at 50 ohm from wrs2p (*.s2p)")
    parser.add_argument("--noise-total", required=True, metavar="FILE", help="wrdata noise file with the source resistor noisy")
    parser.add_argument("--noise-quiet", required=True, metavar="FILE", help="wrdata noise file with the source resistor noisy=0")
    parser.add_argument("--temp", required=True, type=float, metavar="CELSIUS", help="simulation temperature in degrees Celsius")
    parser.add_argument("--source-ohms", type=float, default=50.0, metavar="OHMS", help="source resistance (default 50)")
    args = parser.parse_args(argv)

    try:
        figures = compute(args)
    except RfReadError as error:
        print(f"emelna_rf: error: {error}", file=sys.stderr)
        return 1

    for name in FIGURE_ORDER:
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
