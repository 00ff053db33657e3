#!/usr/bin/env python3
"""Verilog-A model of the calibrated amplifier against the transistors."""

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rf  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "emelna.osdi"
# Two tones of each band setting, with a record of whole periods of every tone
# and product and a time step of about 1/400 of a period
TONES = {
    0: {"tones": (2.40e9, 2.41e9), "record": 100e-9, "step": 1e-12},
    1: {"tones": (915e6, 916e6), "record": 1e-6, "step": 2.5e-12},
}
# Two-tone levels per tone, low enough that the third-order products rise
# 3 dB per dB: at -35 dBm the intercept read 0.2 dB above its small-signal
# value at ss_cold
TONE_LEVELS_DBM = (-50.0, -45.0)
IM3_SLOPE = (2.9, 3.1)
RESET_CODE = 16
# Refusals of the model, and the transient fallback of a failed operating point
REFUSED = re.compile(r"out of bounds|errors occurred|unknown parameter|Error on line|Transient op started", re.I)

BLOCKS = """
.param b4=0 b3=0 b2=0 b1=0 b0=0 bh=0 bpd=0
vdd vdd 0 {vdd}
xiref iref 0 iref_sink
vpd pd 0 {bpd*vdd}
vcode4 code4 0 {b4*vdd}
vcode3 code3 0 {b3*vdd}
vcode2 code2 0 {b2*vdd}
vcode1 code1 0 {b1*vdd}
vcode0 code0 0 {b0*vdd}
vhalf half 0 {bh*vdd}
vband band 0 {band*vdd}
xcore vdd 0 rfin rfs rfout iref pd code4 code3 code2 code1 code0 half band vb idac vrep drep filt gref lna_core
vreplica vdd vrep 0
"""

BOARD = """xboard{suffix} antenna{suffix} rfin{suffix} rfs{suffix} 0 offcore_inductors
xwiring{suffix} 0 rfin{suffix} rfout{suffix} core_wiring
cnext{suffix} rfout{suffix} 0 150f
"""


def fail(message):
    print(f"model bench failed: {message}", file=sys.stderr)
    sys.exit(1)


# Report the failures of the shared rf steps as this bench's own
rf.fail = fail


def simulate(folder, name, text):
    output = rf.simulate(folder, name, text)
    if REFUSED.search((folder / f"{name}.log").read_text()):
        fail(f"ngspice refused {folder / name}.sp, see {folder / name}.log")
    return output


def read_values(text, label, count):
    """Numbers of the one line that reads 'label = ...'."""
    found = re.findall(rf"^{re.escape(label)} =((?:[ \t]+\S+)+)[ \t]*$", text, re.M)
    if len(found) != 1:
        fail(f"expected one line '{label} = ...', found {len(found)}")
    try:
        values = [float(word) for word in found[0].split()]
    except ValueError:
        fail(f"unreadable numbers in '{label} ={found[0]}'")
    if len(values) != count or not all(math.isfinite(value) for value in values):
        fail(f"expected {count} finite numbers in '{label} ={found[0]}'")
    return values


def read_table(path, columns, least_rows):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        fail(f"unreadable {path}: {error}")
    if table.shape[1] != columns or len(table) < least_rows or not np.all(np.isfinite(table)):
        fail(f"{path} holds {table.shape[0]} rows of {table.shape[1]} columns, not {least_rows} or more of {columns}")
    return table


def bits(code, half=0):
    lines = [f"alterparam b{bit}={(code >> bit) & 1}" for bit in range(5)]
    return "\n".join(lines + [f"alterparam bh={half}", "reset"]) + "\n"


def fit_line(codes, currents):
    """Least-squares DAC line: current at code 0 and step."""
    step, base = np.polyfit(np.asarray(codes, float), np.asarray(currents, float), 1)
    return float(base), float(step)


def fit_scale(reference, currents):
    """Least-squares factor from a reference line to the same codes in another setting."""
    reference, currents = np.asarray(reference, float), np.asarray(currents, float)
    return float(np.dot(reference, currents) / np.dot(reference, reference))


def fit_exponential(voltages, currents, centre, thermal_voltage):
    """Slope factor n and I0 of I = I0*exp(V/(n*U_T)) around a current."""
    voltages, currents = np.asarray(voltages, float), np.asarray(currents, float)

    # Fit within a factor of 1.5 of the calibrated current. The slope factor
    # grows with current towards moderate inversion, and the amplifier sees
    # only the local slope and a swing of a few U_T about it.
    window = (currents > centre / 1.5) & (currents < centre * 1.5)
    if window.sum() < 5:
        fail(f"only {window.sum()} sweep points within a factor of 1.5 of {centre:.4g} A")
    slope, intercept = np.polyfit(voltages[window], np.log(currents[window]), 1)
    if slope <= 0:
        fail("the replica current does not rise with its gate voltage")
    return float(1 / (slope * thermal_voltage)), float(math.exp(intercept))


def tone_amplitudes(times, values, frequencies):
    """Amplitude of each frequency over a record of whole periods."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    values = values - values.mean()
    return [float(2 * abs(np.mean(values * np.exp(-2j * math.pi * frequency * times))))
            for frequency in frequencies]


def iip3_dbm(pin_dbm, fundamentals, products):
    """Input IP3 of the worse side, from the output amplitudes of both tones
    (f1, f2) and both third-order products (2*f1 - f2, 2*f2 - f1)."""
    if min(fundamentals) <= 0 or min(products) <= 0:
        fail("a tone or a third-order product has no amplitude")
    return min(pin_dbm + 10 * math.log10(fundamental / product)
               for fundamental, product in zip(fundamentals, products))


def emf_amplitude(pin_dbm):
    """EMF amplitude whose available power into 50 ohm is pin_dbm."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (pin_dbm / 10))


def measure_codes(folder, band, code):
    """DAC and replica currents at every code, then at the found code with HALF high."""
    control = ""
    for trial in range(32):
        control += bits(trial) + f'op\necho "code_{trial} = $&i(vdac) $&i(vreplica)"\n'
    control += bits(code, half=1) + 'op\necho "half = $&i(vdac) $&i(vreplica)"\n'
    text = rf.deck_head(f"emelna model, DAC codes at band {band}", band) + BLOCKS + """
vdac idac vb 0
xfilter 0 vb filt pd bias_filter
vrfin rfin 0 0
vrfs rfs 0 0
.control
""" + control + ".endc\n.end\n"
    output = simulate(folder, f"codes_{band}", text)
    rows = [read_values(output, f"code_{trial}", 2) for trial in range(32)]
    return [row[0] for row in rows], [row[1] for row in rows], read_values(output, "half", 2)


def measure_resistors(folder, band, drop):
    """R_D and R_rep at the calibrated drop, and R_iso, with PD high."""
    text = rf.deck_head(f"emelna model, resistors at band {band}", band) + BLOCKS + f"""
vdac idac vb 0
vfilt filt 0 0
vrfin rfin 0 0
vrfs rfs 0 0
vforce_out rfout 0 {{vdd - {drop:.6g}}}
vforce_replica drep 0 {{vdd - {drop:.6g}}}
vforce_gate xcore.g 0 0.1
.control
alterparam bpd=1
reset
op
echo "resistor_currents = $&i(vforce_out) $&i(vreplica) $&i(vforce_gate)"
.endc
.end
"""
    output = simulate(folder, f"resistors_{band}", text)
    load, replica, gate = read_values(output, "resistor_currents", 3)

    # The forcing sources sink the load currents and drive the gate's
    if load <= 0 or replica <= 0 or gate >= 0:
        fail(f"resistor currents of the wrong sign: {load:.4g}, {replica:.4g}, {gate:.4g} A")
    return drop / load, drop / replica, 0.1 / -gate


def measure_sweep(folder, band):
    """Replica current against a forced V_B."""
    data = folder / "sweep.txt"
    data.unlink(missing_ok=True)
    text = rf.deck_head("emelna model, replica sweep", band) + BLOCKS + """
vsink idac 0 {vdd/2}
vbias vb 0 0.5
xfilter 0 vb filt pd bias_filter
vrfin rfin 0 0
vrfs rfs 0 0
.control
dc vbias 0.3 0.8 1m
set wr_singlescale
wrdata sweep.txt i(vreplica)
.endc
.end
"""
    simulate(folder, "sweep", text)
    sweep = read_table(data, 2, 100)
    return sweep[:, 0], sweep[:, 1]


def pair_drive(source, label, frequency):
    """Control lines that drive one current source and print the gate and the
    cascode's source as label."""
    return f"""alter {source} acmag=1
ac lin 1 {frequency} {frequency}
let gate_re = real(v(xcore.g))
let gate_im = imag(v(xcore.g))
let drain_re = real(v(xcore.dm))
let drain_im = imag(v(xcore.dm))
echo "{label} = $&gate_re $&gate_im $&drain_re $&drain_im"
"""


def measure_small_signal(folder, band, code):
    """Operating point, and the voltages that each of four drives gives at the band's frequency."""
    frequency = rf.BANDS[band]["gain_hz"]
    text = rf.deck_head("emelna model, small signal", band) + BLOCKS + f"""
vdac idac vb 0
xfilter 0 vb filt pd bias_filter
vin rfin 0 dc 0 ac 0
vrfs rfs 0 dc 0 ac 0
igate 0 xcore.g dc 0 ac 0
idrain 0 xcore.dm dc 0 ac 0
vprobe probe 0 dc 0 ac 0
cprobe probe rfout 1
.control
{bits(code, half=1)}op
echo "bias = $&v(vdd) $&v(rfout) $&i(vreplica)"

* Drive RFIN with the gate free
alter vin acmag=1
ac lin 1 {frequency} {frequency}
let gate_re = real(v(xcore.g))
let gate_im = imag(v(xcore.g))
let input_re = -real(i(vin))
let input_im = -imag(i(vin))
echo "drive_input = $&gate_re $&gate_im $&input_re $&input_im"

* Drive the gate, then the cascode's source, with RFIN grounded
alter vin acmag=0
{pair_drive("igate", "drive_gate", frequency)}alter igate acmag=0
{pair_drive("idrain", "drive_drain", frequency)}
* Drive RFOUT with the input grounded
alter idrain acmag=0
alter vprobe acmag=1
ac lin 1 {frequency} {frequency}
let output_re = -real(i(vprobe))
let output_im = -imag(i(vprobe))
echo "drive_output = $&output_re $&output_im"
.endc
.end
"""
    output = simulate(folder, "small_signal", text)
    values = {name: read_values(output, name, count) for name, count in
              (("bias", 3), ("drive_input", 4), ("drive_gate", 4), ("drive_drain", 4), ("drive_output", 2))}
    return values


def small_signal_parameters(values, frequency, r_d, thermal_voltage):
    """Stage ratio, capacitances and conductances of the model from the drives."""
    supply, output_voltage, replica_current = values["bias"]
    stage_current = (supply - output_voltage) / r_d
    omega = 2 * math.pi * frequency

    def phasor(name, index):
        return complex(values[name][index], values[name][index + 1])

    # Impedance matrix of the gate and the cascode's source with RFIN grounded
    z = np.array([[phasor("drive_gate", 0), phasor("drive_drain", 0)],
                  [phasor("drive_gate", 2), phasor("drive_drain", 2)]])
    if abs(np.linalg.det(z)) == 0:
        fail("the gate and the cascode's source did not answer their drives")
    y = np.linalg.inv(z)

    # RFIN drives the gate through C_dc alone, as a current j*w*C_dc into z
    c_dc = (phasor("drive_input", 0) / z[0, 0]).imag / omega

    # What RFIN draws beyond C_dc's current is its capacitance to ground:
    # the bottom plates of C_dc and their wiring
    gate = phasor("drive_input", 0)
    c_in = (phasor("drive_input", 2) / (1j * omega) - c_dc * (1 - gate)).real
    return {
        "c_in": max(c_in, 0.0),
        "ratio": stage_current / replica_current,
        "c_dc": c_dc,
        "c_gs": (y[0, 0] + y[0, 1]).imag / omega - c_dc,
        "c_gd": -y[0, 1].imag / omega,
        "n_cascode": stage_current / ((y[1, 1] + y[0, 1]).real * thermal_voltage),
        "c_dm": (y[1, 1] + y[0, 1]).imag / omega,
        "c_out": values["drive_output"][1] / omega,
        "g_out": values["drive_output"][0] - 1 / r_d,
    }


def transistor_gain(folder, band, code):
    """Gain of the transistors at the band's frequency from half the EMF, the found code and HALF high."""
    frequency = rf.BANDS[band]["gain_hz"]
    text = rf.deck_head("emelna model, transistor gain", band) + rf.dut(code, 1) + f"""
vsource emf 0 dc 0 ac 1
rsource emf antenna 50
.control
ac lin 1 {frequency} {frequency}
let gain_db = 20*log10(2*abs(v(rfout)))
echo "transistor_gain = $&gain_db"
.endc
.end
"""
    return read_values(simulate(folder, "transistor_gain", text), "transistor_gain", 1)[0]


def model_head(title, header, band):
    head = (f"{title}\n.include \"{header}\"\n"
            f".include \"{ROOT}/spice/core_wiring.spice\"\n"
            f".include \"{ROOT}/benches/offcore.spice\"\n"
            f".param band={band}\n")

    # The model sits on the same board as the transistors, with any board
    # parameter that a row or a sweep sets
    for name in rf.BOARD_PARAMETERS:
        value = os.environ.get(f"SIGNOFF_{name.upper()}")
        if value is not None:
            head += f".param {name}={value}\n"
    return head + ".model emelna emelna_lna\nvdd vdd 0 {vdd}\n"


def instance(name, suffix, parameters):
    """One model instance on its own board and load."""
    values = " ".join(f"{key}={value:.7g}" for key, value in parameters.items())
    return f"{name} rfin{suffix} rfs{suffix} rfout{suffix} vdd 0 emelna {values}\n" + BOARD.format(suffix=suffix)


def model_gains(folder, header, parameters):
    """Model gain calibrated and at the reset code, and the model's code."""
    band = int(parameters["band"])
    frequency = rf.BANDS[band]["gain_hz"]
    text = model_head("emelna model gain", header, band)
    text += instance("ncal", "_cal", parameters)
    text += instance("nreset", "_reset", dict(parameters, code=RESET_CODE))
    text += f"""vsource_cal emf_cal 0 dc 0 ac 1
rsource_cal emf_cal antenna_cal 50
vsource_reset emf_reset 0 dc 0 ac 1
rsource_reset emf_reset antenna_reset 50
.control
set num_threads=1
pre_osdi {OSDI}
op
echo "model_code = $&@ncal[code_used] $&@nreset[code_used]"
ac lin 1 {frequency} {frequency}
let gain_cal = 20*log10(2*abs(v(rfout_cal)))
let gain_reset = 20*log10(2*abs(v(rfout_reset)))
echo "model_gain = $&gain_cal $&gain_reset"
.endc
.end
"""
    output = simulate(folder, "model_gain", text)
    codes = read_values(output, "model_code", 2)
    gains = read_values(output, "model_gain", 2)
    return gains[0], gains[1], int(round(codes[0]))


def hold_temperature():
    """Temperature of the search whose code is held, from a row's at = {hold_temp = ...}, or None."""
    text = os.environ.get("SIGNOFF_HOLD_TEMP")
    if text is None:
        return None
    try:
        value = float(text)
    except ValueError:
        fail(f"hold_temp = {text!r} is not a number")
    if not -40 <= value <= 125:
        fail(f"hold_temp = {value:g} C lies outside -40 to 125 C")
    return value


def search_code_at(folder, band, temperature):
    """Code of the rf bench's search with the transistors at another temperature."""
    folder.mkdir(exist_ok=True)

    # Put a .temp after the header's own, which the last one overrides
    corner_head = rf.deck_head
    rf.deck_head = lambda title, band: corner_head(title, band) + f".temp {temperature:g}\n"
    try:
        return rf.search_code(folder, band, rf.TARGET_AT_27C * (temperature + 273.15) / 300.15)
    finally:
        rf.deck_head = corner_head


def model_held_gain(folder, header, parameters, code):
    """Model gain at a held code with HALF high, after checking that the model ran at that code."""

    # A forced code runs with HALF low, so the half cell goes into the DAC base
    held = dict(parameters, code=code, i_base=parameters["i_base"] + parameters["i_half"])
    band = int(parameters["band"])
    frequency = rf.BANDS[band]["gain_hz"]
    text = model_head("emelna model gain at a held code", header, band) + instance("nheld", "", held)
    text += f"""vsource emf 0 dc 0 ac 1
rsource emf antenna 50
.control
set num_threads=1
pre_osdi {OSDI}
op
echo "held_code = $&@nheld[code_used]"
ac lin 1 {frequency} {frequency}
let gain_held = 20*log10(2*abs(v(rfout)))
echo "held_gain = $&gain_held"
.endc
.end
"""
    output = simulate(folder, "model_held_gain", text)
    used = int(round(read_values(output, "held_code", 1)[0]))
    if used != code:
        fail(f"the model ran at code {used}, not the held code {code}")
    return read_values(output, "held_gain", 1)[0]


def model_tones(folder, name, header, parameters, levels_dbm, tones, frequencies, cores=1):
    """Output amplitudes at the frequencies, one deck for each input level.

    Each level runs alone: with a 0 dBm instance in the same deck, the
    products of a -50 dBm instance read 0.26 dB higher (IIP3 -15.13 against
    -14.87 dBm alone at ss_cold), because the shared time steps follow the
    strong instance."""
    def one_level(level):
        return model_tone(folder, f"{name}_{level}", header, parameters, levels_dbm[level], tones, frequencies)

    if cores > 1:
        with ThreadPoolExecutor(max_workers=cores) as pool:
            return list(pool.map(one_level, range(len(levels_dbm))))
    return [one_level(level) for level in range(len(levels_dbm))]


def model_tone(folder, name, header, parameters, pin_dbm, tones, frequencies):
    """Output amplitudes at the frequencies of one model instance driven at one level."""
    band = int(parameters["band"])
    record, step = TONES[band]["record"], TONES[band]["step"]
    data = folder / f"{name}.txt"
    data.unlink(missing_ok=True)
    text = model_head("emelna model tones", header, band) + instance("nlevel", "", parameters)
    emf = emf_amplitude(pin_dbm)
    nodes = ["emf"] + [f"tone{index}" for index in range(1, len(tones))] + ["0"]
    for index, tone in enumerate(tones):
        text += f"vtone{index} {nodes[index]} {nodes[index + 1]} dc 0 sin(0 {emf:.7g} {tone:.7g})\n"
    text += "rsource emf antenna 50\n"

    # Settle for 500 ns, nine time constants of C_dc and the bias resistor at
    # ss_cold, then keep a whole number of periods of every tone and product.
    # At 2.4 GHz a 1 ps step and reltol of 1e-7 read IIP3 within 0.01 dB of a
    # 0.5 ps step at -50 dBm, where 2 ps and 1e-6 read it 0.05 dB low.
    text += f""".options reltol=1e-7 abstol=1e-16 vntol=1e-10 method=gear
.control
set num_threads=1
pre_osdi {OSDI}
tran {step:.4g} {500e-9 + record:.6g} 500n {step:.4g}
linearize v(rfout)
set wr_singlescale
wrdata {data.name} v(rfout)
.endc
.end
"""
    simulate(folder, name, text)
    record = read_table(data, 2, 1000)

    # Drop the repeated end point so that the record spans whole periods exactly
    return tone_amplitudes(record[:-1, 0], record[:-1, 1], frequencies)


def third_order(tones):
    """Frequencies of the two third-order products of two tones."""
    return (2 * tones[0] - tones[1], 2 * tones[1] - tones[0])


def model_iip3(folder, header, parameters):
    """IIP3 of the model from two tones at two small levels."""
    tones = TONES[int(parameters["band"])]["tones"]
    found = model_tones(folder, "model_tones", header, parameters, TONE_LEVELS_DBM, tones,
                        tones + third_order(tones))
    for pin_dbm, amplitudes in zip(TONE_LEVELS_DBM, found):
        print(f"two tones at {pin_dbm:.0f} dBm: tones {amplitudes[0]:.4g} and {amplitudes[1]:.4g} V, "
              f"products {amplitudes[2]:.4g} and {amplitudes[3]:.4g} V", file=sys.stderr)

    # Check that the products rise three times as fast as the tones
    (low, high), (low_pin, high_pin) = found, TONE_LEVELS_DBM
    slope = 20 * math.log10(max(high[2:]) / max(low[2:])) / (high_pin - low_pin)
    print(f"third-order products rise {slope:.2f} dB per dB", file=sys.stderr)
    if not IM3_SLOPE[0] <= slope <= IM3_SLOPE[1]:
        fail(f"third-order products rise {slope:.2f} dB per dB, so the levels are not in the slope-3 region")
    return iip3_dbm(low_pin, low[:2], low[2:]), slope


def main():
    band = rf.band_setting()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ["SIGNOFF_HEADER"]
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    thermal_voltage = 1.380649e-23 * kelvin / 1.602176634e-19
    target = rf.TARGET_AT_27C * kelvin / 300.15
    if not OSDI.is_file():
        fail(f"no {OSDI}; run make model")
    hold_temp = hold_temperature()
    print(f"band {band}: gain at {rf.BANDS[band]['gain_hz'] / 1e6:g} MHz", file=sys.stderr)

    # Search the code as the logic does
    code = rf.search_code(folder, band, target)
    print(f"code_transistors = {code}")

    # Take the DAC line of the 2.4 GHz setting, the sub-GHz setting's share of
    # it, and the half cell at the band of the run
    codes = {setting: measure_codes(folder, setting, code) for setting in (0, 1)}
    i_base, i_lsb = fit_line(range(32), codes[0][0])
    dac_subghz = fit_scale(i_base + i_lsb * np.arange(32), codes[1][0])
    dac, replica, (dac_half, replica_half) = codes[band]
    scale = dac_subghz if band else 1.0
    i_half = (dac_half - dac[code]) / scale

    # Take the resistors of both settings at the calibrated drop
    r_d, r_rep, r_bias = measure_resistors(folder, 0, target)
    r_d_subghz, r_rep_subghz, _ = measure_resistors(folder, 1, target)
    load, string = (r_d_subghz, r_rep_subghz) if band else (r_d, r_rep)

    # Take the replica over the DAC current at the codes that straddle the target
    above = next((trial for trial in range(1, 32) if replica[trial] > target / string), 31)
    mirror = (replica[above - 1] / dac[above - 1] + replica[above] / dac[above]) / 2

    # Fit the weak-inversion law of the replica around the calibrated current
    voltages, currents = measure_sweep(folder, band)
    n, i0 = fit_exponential(voltages, currents, replica_half, thermal_voltage)

    parameters = {"band": band, "r_rep": r_rep, "r_rep_subghz": r_rep_subghz, "i_base": i_base, "i_lsb": i_lsb,
                  "i_half": i_half, "dac_subghz": dac_subghz, "mirror": mirror, "n": n, "i0": i0,
                  "r_bias": r_bias, "r_d": r_d, "r_d_subghz": r_d_subghz}
    frequency = rf.BANDS[band]["gain_hz"]
    parameters.update(small_signal_parameters(measure_small_signal(folder, band, code), frequency, load,
                                              thermal_voltage))
    for key, value in parameters.items():
        if key != "band" and not value > 0:
            fail(f"the block simulations gave {key} = {value:.4g}, which the model refuses")

    # Compare the gains and run the two tones
    gain_transistors = transistor_gain(folder, band, code)
    gain_model, gain_reset, code_model = model_gains(folder, header, parameters)
    iip3, slope = model_iip3(folder, header, parameters)

    print(f"band = {band}")
    print(f"code_model = {code_model}")
    print(f"gain_transistors_db = {gain_transistors:.4f}")
    print(f"gain_model_db = {gain_model:.4f}")
    print(f"gain_model_reset_db = {gain_reset:.4f}")
    print(f"gain_error_db = {abs(gain_model - gain_transistors):.4f}")
    print(f"iip3_dbm = {iip3:.3f}")
    print(f"im3_slope = {slope:.3f}")
    print(f"n = {n:.5f}")
    print(f"i0_pa = {1e12 * i0:.5g}")
    print(f"ratio = {parameters['ratio']:.5f}")
    print(f"mirror = {mirror:.5f}")
    print(f"i_base_ua = {1e6 * i_base:.4f}")
    print(f"i_lsb_ua = {1e6 * i_lsb:.4f}")
    print(f"i_half_ua = {1e6 * i_half:.4f}")
    print(f"dac_subghz = {dac_subghz:.5f}")
    print(f"r_d_ohm = {r_d:.2f}")
    print(f"r_d_subghz_ohm = {r_d_subghz:.2f}")
    print(f"r_rep_ohm = {r_rep:.1f}")
    print(f"r_rep_subghz_ohm = {r_rep_subghz:.1f}")
    print(f"r_bias_kohm = {r_bias / 1e3:.3f}")
    print(f"n_cascode = {parameters['n_cascode']:.4f}")
    print(f"c_dc_pf = {parameters['c_dc'] * 1e12:.4f}")
    for key in ("c_in", "c_gs", "c_gd", "c_dm", "c_out"):
        print(f"{key}_ff = {parameters[key] * 1e15:.2f}")
    print(f"g_out_us = {parameters['g_out'] * 1e6:.2f}")

    # Hold the code that a search reaches at another temperature
    if hold_temp is not None:
        held_folder = folder / "held"
        code_held = search_code_at(held_folder, band, hold_temp)
        gain_transistors_held = transistor_gain(held_folder, band, code_held)
        gain_held = model_held_gain(held_folder, header, parameters, code_held)
        print(f"hold_temp_c = {hold_temp:g}")
        print(f"code_held = {code_held}")
        print(f"gain_transistors_held_db = {gain_transistors_held:.4f}")
        print(f"gain_model_held_db = {gain_held:.4f}")


if __name__ == "__main__":
    main()
