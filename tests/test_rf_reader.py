# RF reader tests

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from emelna_rf import (
    RfReadError,
    band_worst_db,
    delta_max,
    input_reflection_open,
    k_min,
    noise_figure,
    read_noise,
    read_touchstone,
    s_figures,
)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
REFERENCE_KELVIN = 290.0
PAD_NF_DB = 10 * math.log10(4)


def report(message):
    print(f"[rf] {message}", flush=True)


def run_deck(name, workdir, temp_c=27.0, replace=None):
    """Run a case deck in workdir with .temp and vdd inserted as signoff does."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH, so the RF reader cannot be tested")

    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    for include in CASES.glob("rf_*.spice"):
        shutil.copy(include, workdir / include.name)

    text = (CASES / name).read_text()
    for old, new in (replace or {}).items():
        assert text.count(old) == 1, f"{name} must hold {old!r} exactly once"
        text = text.replace(old, new)

    # Insert what signoff would supply after the title line
    title, body = text.split("\n", 1)
    header = [f".temp {temp_c}", ".param vdd=1.2"]
    deck = workdir / name
    deck.write_text("\n".join([title, *header, body]))

    report(f"ngspice {name} at {temp_c} C in {workdir}")
    result = subprocess.run([ngspice, "-b", deck.name], cwd=workdir, capture_output=True, text=True)
    output = result.stdout + result.stderr
    errors = [line for line in output.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    assert result.returncode == 0 and not errors, f"ngspice failed on {name}:\n{output}"
    return workdir


def kelvin(temp_c):
    return temp_c + 273.15


def write_variant(path, text):
    path.write_text(text)
    return path


def expect_error(function, *args, match):
    with pytest.raises(RfReadError, match=match) as caught:
        function(*args)
    report(f"rejected: {caught.value}")


# Analytic two-port of rf_twoport.cir

def twoport_s(frequencies, swapped=False):
    omega = 2 * np.pi * np.asarray(frequencies)
    s = np.empty((len(omega), 2, 2), dtype=complex)
    for index, w in enumerate(omega):
        arm1 = 1 / (12 + 1j * w * 30e-9 + 1 / (1j * w * 0.1491e-12))
        arm2 = 1 / (20 + 1j * w * 30e-9 + 1 / (1j * w * 0.1430e-12))
        g_ab = 1 / 400

        # Nodes p1, a, b, p2. The transconductance draws 10 mS times v(a) out of b.
        y = np.zeros((4, 4), dtype=complex)
        y[0, 0] += arm1
        y[0, 1] -= arm1
        y[1, 0] -= arm1
        y[1, 1] += arm1 + 1 / 150 + g_ab
        y[1, 2] -= g_ab
        y[2, 1] -= g_ab
        y[2, 2] += g_ab + 1 / 90 + arm2
        y[2, 3] -= arm2
        y[3, 2] -= arm2
        y[3, 3] += arm2
        y[2, 1] += 10e-3

        # Reduce to the ports
        ports, inner = [0, 3], [1, 2]
        y_ports = y[np.ix_(ports, ports)] - y[np.ix_(ports, inner)] @ np.linalg.solve(
            y[np.ix_(inner, inner)], y[np.ix_(inner, ports)]
        )
        z = np.linalg.inv(y_ports)
        s[index] = (z - 50 * np.eye(2)) @ np.linalg.inv(z + 50 * np.eye(2))

    if swapped:
        s = s[:, ::-1, ::-1]
    return s


def open_reflection(s):
    return s[:, 0, 0] + s[:, 0, 1] * s[:, 1, 0] / (1 - s[:, 1, 1])


def expected_worst_db(frequencies, gamma):
    band = (frequencies >= 2.35e9 * (1 - 1e-6)) & (frequencies <= 2.45e9 * (1 + 1e-6))
    return 20 * np.log10(np.abs(gamma[band])).max()


def rollett(s):
    delta = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    k = (1 - np.abs(s[:, 0, 0]) ** 2 - np.abs(s[:, 1, 1]) ** 2 + np.abs(delta) ** 2) / (
        2 * np.abs(s[:, 0, 1] * s[:, 1, 0])
    )
    return k, np.abs(delta)


# Shared simulations

@pytest.fixture(scope="module")
def pad_dir(tmp_path_factory):
    return run_deck("rf_pad_sp.cir", tmp_path_factory.mktemp("pad"))


@pytest.fixture(scope="module")
def pad_network(pad_dir):
    return read_touchstone(pad_dir / "rf_pad.s2p")


@pytest.fixture(scope="module")
def twoport_networks(tmp_path_factory):
    forward_dir = run_deck("rf_twoport.cir", tmp_path_factory.mktemp("forward"))
    reverse_dir = run_deck(
        "rf_twoport.cir",
        tmp_path_factory.mktemp("reverse"),
        replace={"portnum 1 ": "portnum swap ", "portnum 2 ": "portnum 1 ", "portnum swap ": "portnum 2 "},
    )
    return read_touchstone(forward_dir / "rf_twoport.s2p"), read_touchstone(reverse_dir / "rf_twoport.s2p")


@pytest.fixture(scope="module")
def divider_noise_dir(tmp_path_factory):
    return run_deck("rf_divider_noise.cir", tmp_path_factory.mktemp("divider"), temp_c=70.0)


# Matched load

def test_matched_load_s11_below_minus_40_db(tmp_path):
    workdir = run_deck("rf_matched_load.cir", tmp_path)
    network = read_touchstone(workdir / "rf_matched_load.s2p")
    figures = s_figures(network)
    report(f"matched load: s11_db {figures['s11_db']:.1f}, s11_50ohm_db {figures['s11_50ohm_db']:.1f}")
    assert figures["s11_50ohm_db"] < -40
    assert figures["s11_db"] < -40


# Matched pad

def test_pad_s_parameters(pad_network):
    figures = s_figures(pad_network)
    report(f"pad: k_min {figures['k_min']:.6f}, delta_max {figures['delta_max']:.6f}")
    assert figures["k_min"] == pytest.approx(2.125, abs=1e-4)
    assert figures["delta_max"] == pytest.approx(0.25, abs=1e-5)
    assert np.allclose(pad_network.s[:, 1, 0], 0.5, atol=1e-6)
    assert figures["s11_50ohm_db"] < -100


@pytest.mark.parametrize("temp_c", [16.85, 27.0, 70.0])
def test_pad_at_290_kelvin_has_nf_of_its_loss(tmp_path, temp_c):
    pad_dtemp = 16.85 - temp_c
    workdir = run_deck("rf_pad_noise.cir", tmp_path, temp_c, replace={".param pad_dtemp=0": f".param pad_dtemp={pad_dtemp}"})
    total = read_noise(workdir / "rf_pad_total.txt")
    quiet = read_noise(workdir / "rf_pad_quiet.txt")
    result = noise_figure(total, quiet, temp_c)
    report(f"pad at 290 K, source at {temp_c} C: nf_db {result.nf_db:.5f}")
    assert result.nf_db == pytest.approx(PAD_NF_DB, abs=1e-3)
    assert result.source_kelvin == pytest.approx(kelvin(temp_c), rel=1e-4)


def test_pad_at_70_c_is_noisier_than_its_loss(tmp_path):
    workdir = run_deck("rf_pad_noise.cir", tmp_path, 70.0)
    total = read_noise(workdir / "rf_pad_total.txt")
    quiet = read_noise(workdir / "rf_pad_quiet.txt")
    result = noise_figure(total, quiet, 70.0)
    expected = 10 * math.log10(1 + 3 * kelvin(70.0) / REFERENCE_KELVIN)
    report(f"pad at 70 C: nf_db {result.nf_db:.5f}, expected {expected:.5f}")
    assert result.nf_db == pytest.approx(expected, abs=1e-3)


# Resistor divider noise, F = 1 + (Ra/Rs + (Rs + Ra)^2/(Rs Rb)) T/290 with Rs 50, Ra 25, Rb 200

@pytest.mark.parametrize("temp_c", [0.0, 27.0, 70.0])
def test_divider_noise_figure(tmp_path, temp_c):
    workdir = run_deck("rf_divider_noise.cir", tmp_path, temp_c)
    total = read_noise(workdir / "rf_divider_total.txt")
    quiet = read_noise(workdir / "rf_divider_quiet.txt")
    result = noise_figure(total, quiet, temp_c)
    excess = 25 / 50 + 75**2 / (50 * 200)
    expected = 10 * math.log10(1 + excess * kelvin(temp_c) / REFERENCE_KELVIN)
    report(f"divider at {temp_c} C: nf_db {result.nf_db:.5f}, expected {expected:.5f}")
    assert result.nf_db == pytest.approx(expected, abs=1e-3)
    assert total.gain == pytest.approx(200 / 275, rel=1e-6)


# Unequal two-port in both port orders

def test_twoport_matches_analytic_s(twoport_networks):
    forward, reverse = twoport_networks
    report("two-port against its analytic S-parameters in both orders")
    assert np.allclose(forward.s, twoport_s(forward.f), atol=2e-6)
    assert np.allclose(reverse.s, twoport_s(reverse.f, swapped=True), atol=2e-6)
    assert np.allclose(input_reflection_open(forward), open_reflection(twoport_s(forward.f)), atol=1e-5)
    assert np.allclose(input_reflection_open(reverse), open_reflection(twoport_s(reverse.f, swapped=True)), atol=1e-5)
    center = int(np.argmin(np.abs(forward.f - 2.4e9)))
    assert abs(forward.s[center, 1, 0]) > 2 * abs(forward.s[center, 0, 1])


def test_twoport_orders_swap(twoport_networks):
    forward, reverse = twoport_networks
    report("two-port: S11 of one order is S22 of the other")
    assert np.allclose(forward.s[:, 0, 0], reverse.s[:, 1, 1], atol=2e-6)
    assert np.allclose(forward.s[:, 1, 1], reverse.s[:, 0, 0], atol=2e-6)
    assert np.allclose(forward.s[:, 1, 0], reverse.s[:, 0, 1], atol=2e-6)
    assert np.allclose(forward.s[:, 0, 1], reverse.s[:, 1, 0], atol=2e-6)


def test_twoport_worst_s11_in_both_orders(twoport_networks):
    for order, network in zip(("forward", "reverse"), twoport_networks):
        swapped = order == "reverse"
        expected = twoport_s(network.f, swapped=swapped)
        figures = s_figures(network)
        want_50 = expected_worst_db(network.f, expected[:, 0, 0])
        want_open = expected_worst_db(network.f, open_reflection(expected))
        report(f"two-port {order}: s11_50ohm_db {figures['s11_50ohm_db']:.4f} (want {want_50:.4f}), "
               f"s11_db {figures['s11_db']:.4f} (want {want_open:.4f})")
        assert figures["s11_50ohm_db"] == pytest.approx(want_50, abs=1e-3)
        assert figures["s11_db"] == pytest.approx(want_open, abs=1e-3)

    forward, reverse = (s_figures(network) for network in twoport_networks)
    assert abs(forward["s11_50ohm_db"] - reverse["s11_50ohm_db"]) > 1
    assert abs(forward["s11_db"] - reverse["s11_db"]) > 1


def test_twoport_worst_frequency_moves_with_order(twoport_networks):
    forward, reverse = twoport_networks
    forward_worst = band_worst_db(forward.f, forward.s[:, 0, 0])
    reverse_worst = band_worst_db(reverse.f, reverse.s[:, 0, 0])
    report(f"two-port worst S11 at {forward_worst.frequency_hz / 1e9:.3f} and {reverse_worst.frequency_hz / 1e9:.3f} GHz")
    assert forward_worst.frequency_hz == pytest.approx(2.45e9)
    assert reverse_worst.frequency_hz == pytest.approx(2.35e9)


def test_twoport_stability_in_both_orders(twoport_networks):
    for order, network in zip(("forward", "reverse"), twoport_networks):
        expected_k, expected_delta = rollett(twoport_s(network.f, swapped=order == "reverse"))
        least = k_min(network)
        greatest = delta_max(network)
        report(f"two-port {order}: k_min {least.value:.5f} at {least.frequency_hz / 1e9:.2f} GHz, "
               f"delta_max {greatest.value:.5f}")
        # Allow 0.2% on K, because its least value falls at 0.1 GHz, where |S12 S21| is near 1e-6
        # and the file keeps seven digits
        assert least.value == pytest.approx(expected_k.min(), rel=2e-3)
        assert least.frequency_hz == pytest.approx(network.f[np.argmin(expected_k)])
        assert greatest.value == pytest.approx(expected_delta.max(), abs=1e-5)


# Other Touchstone forms

@pytest.mark.parametrize("form", ["ma", "db"])
def test_touchstone_forms_read_alike(twoport_networks, tmp_path, form):
    forward = twoport_networks[0].copy()
    forward.frequency.unit = "ghz"
    forward.write_touchstone(str(tmp_path / f"twoport_{form}"), form=form)
    converted = read_touchstone(tmp_path / f"twoport_{form}.s2p")
    report(f"two-port rewritten in GHz and {form.upper()}")
    assert np.allclose(converted.s, forward.s, atol=1e-12)
    assert s_figures(converted) == pytest.approx(s_figures(forward), abs=1e-9)


# Band edges off the sweep grid

@pytest.mark.parametrize("slope, edge_hz", [(1.0, 2.45e9), (-1.0, 2.35e9)])
def test_band_edges_are_interpolated(slope, edge_hz):
    frequencies = np.arange(2.301e9, 2.5e9, 0.02e9)
    gamma = 0.3 + slope * (frequencies - 2.4e9) / 1e9
    worst = band_worst_db(frequencies, gamma)
    report(f"synthetic slope {slope:+}: worst {worst.value:.4f} dB at {worst.frequency_hz / 1e9:.3f} GHz")
    assert worst.value == pytest.approx(20 * math.log10(0.35), abs=1e-9)
    assert worst.frequency_hz == edge_hz


def test_band_needs_five_points():
    frequencies = np.arange(2.30e9, 2.5e9, 0.04e9)
    expect_error(band_worst_db, frequencies, np.full(len(frequencies), 0.1), match="points in the S11 band")


# Worked example of the user guide

def test_worked_example_command_line(tmp_path):
    run_deck("rf_example_sp.cir", tmp_path)
    run_deck("rf_example_noise.cir", tmp_path)
    command = [
        sys.executable, "-m", "emelna_rf",
        "--touchstone", str(tmp_path / "rf_example.s2p"),
        "--noise-total", str(tmp_path / "rf_noise_total.txt"),
        "--noise-quiet", str(tmp_path / "rf_noise_quiet.txt"),
        "--temp", "27",
    ]
    report("python3 -m emelna_rf on the worked example")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0

    printed = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    assert list(printed) == ["s11_db", "s11_50ohm_db", "k_min", "delta_max", "nf_db"]

    network = read_touchstone(tmp_path / "rf_example.s2p")
    figures = s_figures(network)
    for name, value in figures.items():
        assert float(printed[name]) == pytest.approx(value, abs=1e-4)
    assert float(printed["s11_db"]) != pytest.approx(float(printed["s11_50ohm_db"]), abs=0.1)

    # Compare with the output shown in the user guide
    guide = (ROOT / "doc" / "rf_reader.rst").read_text()
    shown = guide.split("At 27 C this prints::", 1)[1].split("\n\n")[1]
    assert dict(re.findall(r"^\s+(\w+) = (\S+)$", shown, re.MULTILINE)) == printed


# Broken Touchstone files

def test_touchstone_missing_file(tmp_path):
    expect_error(read_touchstone, tmp_path / "absent.s2p", match="cannot read")


def test_touchstone_empty(tmp_path):
    expect_error(read_touchstone, write_variant(tmp_path / "empty.s2p", ""), match="empty")


def test_touchstone_cut_inside_a_line(pad_dir, tmp_path):
    text = (pad_dir / "rf_pad.s2p").read_text()
    cut = write_variant(tmp_path / "cut.s2p", text[: len(text) // 2])
    expect_error(read_touchstone, cut, match="truncated")


def test_touchstone_cut_at_a_line_end(pad_dir, tmp_path):
    lines = (pad_dir / "rf_pad.s2p").read_text().splitlines(keepends=True)
    cut = write_variant(tmp_path / "cut.s2p", "".join(lines[: len(lines) // 2]))
    network = read_touchstone(cut)
    expect_error(s_figures, network, match="does not cover")


def test_touchstone_stops_short_of_10_ghz(pad_dir, tmp_path):
    lines = (pad_dir / "rf_pad.s2p").read_text().splitlines(keepends=True)
    cut = write_variant(tmp_path / "short.s2p", "".join(lines[:-1]))
    network = read_touchstone(cut)
    expect_error(k_min, network, match="does not cover the stability span")
    expect_error(delta_max, network, match="does not cover the stability span")


def test_touchstone_gap_in_the_band(pad_dir, tmp_path):
    kept = []
    for line in (pad_dir / "rf_pad.s2p").read_text().splitlines(keepends=True):
        fields = line.split()
        if fields and not line.lstrip().startswith(("!", "#")) and 2.3e9 < float(fields[0]) < 2.5e9:
            continue
        kept.append(line)
    gap = write_variant(tmp_path / "gap.s2p", "".join(kept))
    network = read_touchstone(gap)
    expect_error(s_figures, network, match="points in the S11 band")


def test_touchstone_too_coarse_for_k(tmp_path):
    workdir = run_deck("rf_pad_sp.cir", tmp_path, replace={"sp lin 991": "sp lin 45"})
    network = read_touchstone(workdir / "rf_pad.s2p")
    expect_error(k_min, network, match="points in the stability span")


@pytest.mark.parametrize(
    "label, edit, match",
    [
        ("word for a number", lambda fields: fields[:3] + ["abc"] + fields[4:], "not a number"),
        ("missing column", lambda fields: fields[:-1], "columns"),
        ("extra column", lambda fields: fields + ["0.0"], "columns"),
        ("NaN", lambda fields: fields[:5] + ["nan"] + fields[6:], "NaN"),
    ],
)
def test_touchstone_garbled_line(pad_dir, tmp_path, label, edit, match):
    lines = (pad_dir / "rf_pad.s2p").read_text().splitlines()
    data = [index for index, line in enumerate(lines) if line.strip() and line.lstrip()[0] not in "!#"]
    target = data[len(data) // 3]
    lines[target] = " ".join(edit(lines[target].split()))
    garbled = write_variant(tmp_path / "garbled.s2p", "\n".join(lines) + "\n")
    report(f"garbled Touchstone: {label}")
    expect_error(read_touchstone, garbled, match=match)


def test_touchstone_wrong_reference(pad_dir, tmp_path):
    text = (pad_dir / "rf_pad.s2p").read_text().replace("# Hz S RI R 50", "# Hz S RI R 75")
    expect_error(read_touchstone, write_variant(tmp_path / "ref.s2p", text), match="reference impedance")


def test_touchstone_falling_frequencies(pad_dir, tmp_path):
    lines = (pad_dir / "rf_pad.s2p").read_text().splitlines(keepends=True)
    lines[-1], lines[-2] = lines[-2], lines[-1]
    expect_error(read_touchstone, write_variant(tmp_path / "order.s2p", "".join(lines)), match="do not rise")


# Broken noise files

def test_noise_missing_file(tmp_path):
    expect_error(read_noise, tmp_path / "absent.txt", match="cannot read")


def test_noise_empty(tmp_path):
    expect_error(read_noise, write_variant(tmp_path / "empty.txt", ""), match="empty")


def test_noise_cut_inside_a_line(divider_noise_dir, tmp_path):
    text = (divider_noise_dir / "rf_divider_total.txt").read_text().rstrip("\n")
    cut = write_variant(tmp_path / "cut.txt", text[:-6])
    expect_error(read_noise, cut, match="truncated")


def test_noise_header_only(divider_noise_dir, tmp_path):
    header = (divider_noise_dir / "rf_divider_total.txt").read_text().splitlines()[0]
    expect_error(read_noise, write_variant(tmp_path / "header.txt", header + "\n"), match="no data")


def test_noise_wrong_header(divider_noise_dir, tmp_path):
    text = (divider_noise_dir / "rf_divider_total.txt").read_text().replace("inoise_spectrum", "onoise_total")
    expect_error(read_noise, write_variant(tmp_path / "header.txt", text), match="header")


def test_noise_garbled_number(divider_noise_dir, tmp_path):
    text = (divider_noise_dir / "rf_divider_total.txt").read_text()
    fields = text.splitlines()[1].split()
    garbled = text.replace(fields[1], "9.5O867531e-10")
    expect_error(read_noise, write_variant(tmp_path / "garbled.txt", garbled), match="not a number")


def test_noise_nan(divider_noise_dir, tmp_path):
    text = (divider_noise_dir / "rf_divider_total.txt").read_text()
    fields = text.splitlines()[1].split()
    expect_error(read_noise, write_variant(tmp_path / "nan.txt", text.replace(fields[1], "nan")), match="NaN")


def test_noise_missing_point(divider_noise_dir, tmp_path):
    text = (divider_noise_dir / "rf_divider_total.txt").read_text().replace("2.40000000e+09", "2.50000000e+09")
    expect_error(read_noise, write_variant(tmp_path / "moved.txt", text), match="no point at 2.4 GHz")


def test_noise_swapped_files(divider_noise_dir):
    total = read_noise(divider_noise_dir / "rf_divider_total.txt")
    quiet = read_noise(divider_noise_dir / "rf_divider_quiet.txt")
    expect_error(noise_figure, quiet, total, 70.0, match="swapped")


def test_noise_same_file_twice(divider_noise_dir):
    total = read_noise(divider_noise_dir / "rf_divider_total.txt")
    expect_error(noise_figure, total, total, 70.0, match="adds no noise")


def test_noise_wrong_temperature(divider_noise_dir):
    total = read_noise(divider_noise_dir / "rf_divider_total.txt")
    quiet = read_noise(divider_noise_dir / "rf_divider_quiet.txt")
    expect_error(noise_figure, total, quiet, 27.0, match="implies")


def test_noise_wrong_source_resistance(divider_noise_dir):
    total = read_noise(divider_noise_dir / "rf_divider_total.txt")
    quiet = read_noise(divider_noise_dir / "rf_divider_quiet.txt")
    expect_error(noise_figure, total, quiet, 70.0, 100.0, match="implies")


def test_noise_from_different_circuits(divider_noise_dir, pad_dir, tmp_path):
    pad_noise = run_deck("rf_pad_noise.cir", tmp_path, 70.0)
    total = read_noise(divider_noise_dir / "rf_divider_total.txt")
    quiet = read_noise(pad_noise / "rf_pad_quiet.txt")
    expect_error(noise_figure, total, quiet, 70.0, match="same circuit")


# Command line failures

def test_command_line_fails_on_truncated_touchstone(pad_dir, divider_noise_dir, tmp_path):
    text = (pad_dir / "rf_pad.s2p").read_text()
    cut = write_variant(tmp_path / "cut.s2p", text[: len(text) - 20])
    command = [
        sys.executable, "-m", "emelna_rf",
        "--touchstone", str(cut),
        "--noise-total", str(divider_noise_dir / "rf_divider_total.txt"),
        "--noise-quiet", str(divider_noise_dir / "rf_divider_quiet.txt"),
        "--temp", "70",
    ]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    report(f"command line exit {result.returncode}: {result.stderr.strip().splitlines()[-1]}")
    assert result.returncode != 0
    assert "error" in result.stderr
    assert "=" not in result.stdout


def test_command_line_fails_on_missing_noise_file(pad_dir, divider_noise_dir, tmp_path):
    command = [
        sys.executable, "-m", "emelna_rf",
        "--touchstone", str(pad_dir / "rf_pad.s2p"),
        "--noise-total", str(divider_noise_dir / "rf_divider_total.txt"),
        "--noise-quiet", str(tmp_path / "absent.txt"),
        "--temp", "70",
    ]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    report(f"command line exit {result.returncode}: {result.stderr.strip().splitlines()[-1]}")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert "=" not in result.stdout


# Sub-GHz band setting of the command line

def test_subghz_band_takes_its_span_and_worse_noise_frequency(twoport_networks, tmp_path):
    temp_c = 27.0
    # Excess noise over the source at the run temperature; 915 MHz is the worse point
    rows = [(868e6, 4.0, 1.5), (915e6, 3.0, 2.5), (2.4e9, 2.0, 0.5)]
    total_lines = ["frequency onoise_spectrum inoise_spectrum"]
    quiet_lines = ["frequency onoise_spectrum inoise_spectrum"]
    for frequency, gain, excess in rows:
        source_power = 4 * 1.380649e-23 * 50 * kelvin(temp_c) * gain**2
        total = math.sqrt(source_power * (1 + excess))
        quiet = math.sqrt(source_power * excess)
        total_lines.append(f"{frequency:.9e} {total:.12e} {total / gain:.12e}")
        quiet_lines.append(f"{frequency:.9e} {quiet:.12e} {quiet / gain:.12e}")
    (tmp_path / "total.txt").write_text("\n".join(total_lines) + "\n")
    (tmp_path / "quiet.txt").write_text("\n".join(quiet_lines) + "\n")

    forward_dir = tmp_path / "forward"
    run_deck("rf_twoport.cir", forward_dir)
    command = [
        sys.executable, "-m", "emelna_rf", "--band", "subghz",
        "--touchstone", str(forward_dir / "rf_twoport.s2p"),
        "--noise-total", str(tmp_path / "total.txt"),
        "--noise-quiet", str(tmp_path / "quiet.txt"),
        "--temp", str(temp_c),
    ]
    report("python3 -m emelna_rf --band subghz on the two-port")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    printed = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}

    # S11 over 863 to 928 MHz only
    network = read_touchstone(forward_dir / "rf_twoport.s2p")
    expected_s11 = band_worst_db(network.f, open_reflection(network.s), (863e6, 928e6)).value
    assert printed["s11_db"] == pytest.approx(expected_s11, abs=1e-4)
    assert printed["s11_db"] != pytest.approx(s_figures(network)["s11_db"], abs=1e-3)

    # The worse of 868 and 915 MHz, scaled from the run temperature to 290 K
    expected_nf = max(10 * math.log10(1 + excess * kelvin(temp_c) / REFERENCE_KELVIN) for _, _, excess in rows[:2])
    assert printed["nf_db"] == pytest.approx(expected_nf, abs=1e-4)


def test_subghz_band_needs_both_noise_frequencies(divider_noise_dir, pad_dir):
    command = [
        sys.executable, "-m", "emelna_rf", "--band", "subghz",
        "--touchstone", str(pad_dir / "rf_pad.s2p"),
        "--noise-total", str(divider_noise_dir / "rf_divider_total.txt"),
        "--noise-quiet", str(divider_noise_dir / "rf_divider_quiet.txt"),
        "--temp", "70",
    ]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 1
    assert "no point at 0.868 GHz" in result.stderr
