#!/usr/bin/env python3
"""Small-signal figures of the calibrated amplifier: S-parameters, K and noise figure."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TARGET_AT_27C = 0.150
BOARD_PARAMETERS = ("l_gate", "l_source", "l_gate_subghz", "l_source_subghz", "r_input_loop")
# Each band setting: the frequency of its gain, the frequencies of its noise
# figure, and the name that the reader takes for its S11 span and noise points
BANDS = {
    0: {"gain_hz": 2.4e9, "noise_hz": (2.4e9,), "reader": "2.4g"},
    1: {"gain_hz": 915e6, "noise_hz": (868e6, 915e6), "reader": "subghz"},
}
TRANSIENT_OP = re.compile(r"Transient op started", re.I)
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|Timestep too small|no such command|"
                        r"Undefined parameter|Unable to open|could not find a valid modelname", re.I | re.M)

DUT = """
vdd vdd 0 {{vdd}}
xiref iref 0 iref_sink
vpd pd 0 0
vcode4 code4 0 {{{b4}*vdd}}
vcode3 code3 0 {{{b3}*vdd}}
vcode2 code2 0 {{{b2}*vdd}}
vcode1 code1 0 {{{b1}*vdd}}
vcode0 code0 0 {{{b0}*vdd}}
vhalf half 0 {{{half}*vdd}}
vband band 0 {{band*vdd}}
xcore vdd 0 rfin rfs rfout iref pd code4 code3 code2 code1 code0 half band vb vb vdd drep filt gref lna_core
xfilter 0 vb filt pd bias_filter
xboard antenna rfin rfs 0 offcore_inductors
xwiring 0 rfin rfout core_wiring
cnext rfout 0 150f
"""


def fail(message):
    print(f"rf bench failed: {message}", file=sys.stderr)
    sys.exit(1)


def band_setting():
    """Band setting of the run: 0 for 2.4 GHz (the default), 1 for sub-GHz."""
    text = os.environ.get("SIGNOFF_BAND", "0").strip()
    try:
        value = float(text)
    except ValueError:
        fail(f"band = {text!r} is not a number")
    if value not in (0.0, 1.0):
        fail(f"band = {text} is neither 0 (2.4 GHz) nor 1 (sub-GHz)")
    return int(value)


def deck_head(title, band):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    head = (f"{title}\n.include \"{header}\"\n.include \"{netlist}\"\n"
            f".include \"{ROOT}/spice/core_wiring.spice\"\n"
            f".include \"{ROOT}/benches/offcore.spice\"\n"
            f".include \"{ROOT}/benches/iref_sink.spice\"\n"
            f".param band={band}\n")

    # Take the board parameters that a row or a sweep sets
    for name in BOARD_PARAMETERS:
        value = os.environ.get(f"SIGNOFF_{name.upper()}")
        if value is not None:
            head += f".param {name}={value}\n"
    return head


def dut(code, half):
    bits = {f"b{bit}": (code >> bit) & 1 for bit in range(5)}
    return DUT.format(half=half, **bits)


def simulate(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or ERROR_LINE.search(done.stdout + done.stderr):
        fail(f"ngspice failed on {deck}, see {log}")
    return done.stdout


def drop_at(folder, band, code, half):
    """Replica drop of the transistors at a code."""

    # Terminate the antenna as the source does. With the antenna floating
    # behind C_dc, ngspice falls back to a transient operating point, which
    # misread the drop by up to a millivolt and could move the search by a code.
    text = deck_head(f"emelna rf trim, code {code}", band) + dut(code, half) + """rantenna antenna 0 50
.control
op
let drop = v(vdd) - v(drep)
echo "trim_drop = $&drop"
.endc
.end
"""
    name = f"trim_{code}_{half}"
    output = simulate(folder, name, text)
    if TRANSIENT_OP.search((folder / f"{name}.log").read_text()):
        fail(f"the operating point of {folder / name}.sp fell back to a transient one")
    found = re.findall(r"^trim_drop = (\S+)", output, re.M)
    if len(found) != 1:
        fail(f"no drop printed for code {code}")
    return float(found[0])


def search_code(folder, band, target):
    """Code that the logic's search ends on, with an ideal comparison and HALF low."""
    code = 0
    for bit in (16, 8, 4, 2, 1):
        trial = code | bit
        drop = drop_at(folder, band, trial, 0)
        print(f"trial {trial:2d}: drop {1000 * drop:.2f} mV against {1000 * target:.2f} mV", file=sys.stderr)
        if drop <= target:
            code = trial
    return code


def main():
    band = band_setting()
    setting = BANDS[band]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    temperature = float(os.environ["SIGNOFF_TEMP"])
    target = TARGET_AT_27C * (temperature + 273.15) / 300.15

    # Search the code as the logic does, with an ideal comparison
    code = search_code(folder, band, target)
    drop = drop_at(folder, band, code, 1)
    print(f"rf_code = {code}")
    print(f"rf_drop_error_mv = {1000 * abs(drop - target):.4f}")

    # Write S-parameters with both ports at 50 ohm
    for stale in ("rf.s2p", "noise_total.txt", "noise_quiet.txt"):
        (folder / stale).unlink(missing_ok=True)
    simulate(folder, "sparameters", deck_head("emelna rf S-parameters", band) + dut(code, 1) + """
vport1 antenna 0 dc 0 ac 1 portnum 1 z0 50
vport2 port2 0 dc 0 ac 0 portnum 2 z0 50
cblock port2 rfout 1e-3
.csparam Rbase=50
.control
sp lin 991 0.1G 10G
wrs2p rf.s2p
.endc
.end
""")

    # Run noise with the source resistor noisy, then quiet, at the band's noise
    # frequencies, and the gain at the band's frequency from half the source EMF
    # into the next stage, as calib defines it
    noise_points = setting["noise_hz"]
    sweep = f"lin {len(noise_points)} {noise_points[0]:.6g} {noise_points[-1]:.6g}"
    gain_hz = setting["gain_hz"]
    # More than one point adds a plot of the integrated noise after the spectra.
    # With one point the noisy run also prints each device's share, which
    # benches/noise_table.py groups by block.
    quiet_plot = "noise2" if len(noise_points) == 1 else "noise3"
    summary, listing = (" 1", "\nprint all") if len(noise_points) == 1 else ("", "")
    output = simulate(folder, "noise", deck_head("emelna rf noise", band) + dut(code, 1) + f"""
vsource source 0 dc 0 ac 1
rsource source antenna 50
.control
set wr_singlescale
set wr_vecnames
noise v(rfout) vsource {sweep}{summary}
setplot noise1
wrdata noise_total.txt onoise_spectrum inoise_spectrum{listing}
alter rsource noisy=0
noise v(rfout) vsource {sweep}
setplot {quiet_plot}
wrdata noise_quiet.txt onoise_spectrum inoise_spectrum
ac lin 1 {gain_hz:.6g} {gain_hz:.6g}
let gain_db = 20*log10(2*mag(v(rfout)))
echo "rf_gain_db = $&gain_db"
.endc
.end
""")
    found = re.findall(r"^rf_gain_db = (\S+)", output, re.M)
    if len(found) != 1:
        fail("no gain printed by the noise run")
    for made in ("rf.s2p", "noise_total.txt", "noise_quiet.txt"):
        if not (folder / made).is_file():
            fail(f"ngspice wrote no {made}")

    # Read the figures
    done = subprocess.run([sys.executable, "-m", "emelna_rf", "--touchstone", str(folder / "rf.s2p"),
                           "--noise-total", str(folder / "noise_total.txt"), "--noise-quiet", str(folder / "noise_quiet.txt"),
                           "--temp", str(temperature), "--band", setting["reader"]], cwd=ROOT, capture_output=True, text=True)
    sys.stderr.write(done.stderr)
    if done.returncode != 0:
        fail("the reader refused the results")
    sys.stdout.write(done.stdout)
    print(f"gain_db = {float(found[0]):.6g}")


if __name__ == "__main__":
    main()
