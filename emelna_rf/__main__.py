# RF figures from ngspice results

import argparse
import sys

from .errors import RfReadError
from .noise import noise_figure, read_noise
from .touchstone import BAND_HZ, SUBGHZ_BAND_HZ, read_touchstone, s_figures

FIGURE_ORDER = ("s11_db", "s11_50ohm_db", "k_min", "delta_max", "nf_db")

# Each band setting: the span of its S11 figure and the frequencies of its noise figure
BANDS = {
    "2.4g": {"s11_hz": BAND_HZ, "noise_hz": (2.4e9,)},
    "subghz": {"s11_hz": SUBGHZ_BAND_HZ, "noise_hz": (868e6, 915e6)},
}


def progress(message):
    print(f"emelna_rf: {message}", file=sys.stderr, flush=True)


def compute(args):
    # Read the S-parameters
    progress(f"reading {args.touchstone}")
    network = read_touchstone(args.touchstone)
    progress(f"{len(network.f)} points from {network.f[0] / 1e9:g} to {network.f[-1] / 1e9:g} GHz")
    band = BANDS[args.band]
    figures = s_figures(network, band["s11_hz"])

    # Read both noise runs at each frequency of the band, and keep the worst
    progress(f"reading {args.noise_total} and {args.noise_quiet}")
    worst = None
    for frequency_hz in band["noise_hz"]:
        total = read_noise(args.noise_total, frequency_hz)
        quiet = read_noise(args.noise_quiet, frequency_hz)
        result = noise_figure(total, quiet, args.temp, args.source_ohms)
        progress(f"at {frequency_hz / 1e6:g} MHz: NF {result.nf_db:.4f} dB, source resistor noise matches {result.source_kelvin:.2f} K")
        if worst is None or result.nf_db > worst:
            worst = result.nf_db
    figures["nf_db"] = worst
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
    parser.add_argument("--band", choices=sorted(BANDS), default="2.4g",
                        help="band setting: 2.4g takes S11 from 2.35 to 2.45 GHz and NF at 2.4 GHz (default); "
                             "subghz takes S11 from 863 to 928 MHz and the worse NF of 868 and 915 MHz")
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
