import math
import shutil
import subprocess

import numpy as np
import pytest

import isolation
import sparam
from helpers import call, command, write_s2p

COARSE = np.linspace(0.1e9, 10e9, 100)
FINE = np.linspace(0.1e9, 10e9, 991)
BENCH = np.linspace(0.1e9, 10e9, 496)
AMPLIFIER = {3: 4.0, 2: 2.0, 1: 1.0, 0: 0.5}


def two_port(frequency, s11, s21, s12, s22):
    s = np.zeros((len(frequency), 2, 2), complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    return s


def write_codes(folder, frequency, networks):
    for code, s in networks.items():
        write_s2p(folder / f"sparam_code{code}.s2p", frequency, s)


def amplifier(frequency, s12=0.01):
    return {code: two_port(frequency, 0.2, s21, s12, 0.3) for code, s21 in AMPLIFIER.items()}


def test_matched_attenuators(tmp_path):
    loss = {3: 3.0, 2: 6.0, 1: 9.0, 0: 12.0}
    networks = {}
    for code, db in loss.items():
        a = 10 ** (-db / 20)
        networks[code] = two_port(FINE, 0, a, a, 0)
    write_codes(tmp_path, FINE, networks)

    result = call(sparam, tmp_path)
    assert result["gain_db"] == pytest.approx(-3.0, abs=1e-4)
    assert result["isolation_db"] == pytest.approx(-3.0, abs=1e-4)
    assert result["step_high_db"] == pytest.approx(3.0, abs=1e-4)
    assert result["step_middle_db"] == pytest.approx(3.0, abs=1e-4)
    assert result["step_low_db"] == pytest.approx(3.0, abs=1e-4)

    # a matched attenuator of gain a has K = (1 + a^4) / (2 a^2) and delta = a^2
    assert result["k_min"] == pytest.approx((1 + 10**-0.6) / (2 * 10**-0.3), abs=1e-4)
    assert result["delta_max"] == pytest.approx(10**-0.3, abs=1e-4)
    assert result["s11_max_db"] == pytest.approx(-200.0, abs=1e-4)
    assert result["s22_max_db"] == pytest.approx(-200.0, abs=1e-4)


def test_amplifier_codes(tmp_path):
    write_codes(tmp_path, FINE, amplifier(FINE))
    result = call(sparam, tmp_path)
    assert result["gain_db"] == pytest.approx(12.0412, abs=1e-3)
    assert result["isolation_db"] == pytest.approx(-40.0, abs=1e-3)
    assert result["step_high_db"] == pytest.approx(6.0206, abs=1e-3)
    assert result["step_middle_db"] == pytest.approx(6.0206, abs=1e-3)
    assert result["step_low_db"] == pytest.approx(6.0206, abs=1e-3)
    assert result["k_min"] == pytest.approx(10.88, abs=1e-3)
    assert result["delta_max"] == pytest.approx(0.055, abs=1e-5)


def test_gain_between_points(tmp_path):
    slope = 2.0 * (COARSE / 1e9 - 2.44)
    networks = {code: two_port(COARSE, 0.2, 10 ** ((gain + slope) / 20), 0.01, 0.3)
                for code, gain in {3: 12.0, 2: 6.5, 1: 0.5, 0: -5.0}.items()}
    write_codes(tmp_path, COARSE, networks)

    result = call(sparam, tmp_path)
    assert not np.any(np.isclose(COARSE, 2.44e9))
    assert result["gain_db"] == pytest.approx(12.0, abs=1e-4)
    assert result["step_high_db"] == pytest.approx(5.5, abs=1e-4)
    assert result["step_middle_db"] == pytest.approx(6.0, abs=1e-4)
    assert result["step_low_db"] == pytest.approx(5.5, abs=1e-4)


@pytest.mark.parametrize("worst, other", [(0, 3), (3, 0)])
def test_isolation_takes_worst_code(tmp_path, worst, other):
    networks = amplifier(FINE)
    networks[worst][np.isclose(FINE, 2.45e9), 0, 1] = 0.02
    networks[other][np.isclose(FINE, 2.6e9), 0, 1] = 0.1
    write_codes(tmp_path, FINE, networks)
    assert call(sparam, tmp_path)["isolation_db"] == pytest.approx(20 * math.log10(0.02), abs=1e-3)


@pytest.mark.parametrize("edge, outside", [(2.4e9, 2.39e9), (2.5e9, 2.51e9)])
def test_isolation_band_edges_count(tmp_path, edge, outside):
    networks = amplifier(FINE)
    networks[1][np.isclose(FINE, edge), 0, 1] = 0.03
    networks[2][np.isclose(FINE, outside), 0, 1] = 0.1
    write_codes(tmp_path, FINE, networks)
    assert call(sparam, tmp_path)["isolation_db"] == pytest.approx(20 * math.log10(0.03), abs=1e-3)


@pytest.mark.parametrize("code, point, s12, k, delta",
                         [(3, 0, 0.05, 2.224, 0.14), (0, -1, 0.2, 4.358, 0.055)])
def test_stability_takes_worst_point(tmp_path, code, point, s12, k, delta):
    networks = amplifier(FINE)
    networks[code][point, 0, 1] = s12
    write_codes(tmp_path, FINE, networks)
    result = call(sparam, tmp_path)
    assert result["k_min"] == pytest.approx(k, abs=1e-3)
    assert result["delta_max"] == pytest.approx(delta, abs=1e-5)


def test_swapped_ports_change_the_answer(tmp_path):
    networks = amplifier(FINE)
    for s in networks.values():
        s[:, [0, 1], [1, 0]] = s[:, [1, 0], [0, 1]]
    write_codes(tmp_path, FINE, networks)
    result = call(sparam, tmp_path)
    assert result["gain_db"] == pytest.approx(-40.0, abs=1e-3)
    assert result["isolation_db"] == pytest.approx(12.0412, abs=1e-3)


def test_missing_code_fails(tmp_path):
    write_codes(tmp_path, FINE, amplifier(FINE))
    (tmp_path / "sparam_code2.s2p").unlink()
    result = call(sparam, tmp_path)
    assert result.code != 0 and not result.stdout
    assert "sparam_code2.s2p" in result.stderr


@pytest.mark.parametrize("damage", ["letters", "short row", "empty", "nan", "z0", "narrow"])
def test_bad_file_fails(tmp_path, damage):
    write_codes(tmp_path, FINE, amplifier(FINE))
    path = tmp_path / "sparam_code1.s2p"
    lines = path.read_text().splitlines()
    if damage == "letters":
        lines[10] = lines[10].replace("e", "x")
    elif damage == "short row":
        lines[10] = " ".join(lines[10].split()[:6])
    elif damage == "empty":
        lines = []
    elif damage == "nan":
        lines[10] = lines[10].replace(lines[10].split()[3], "nan")
    elif damage == "z0":
        lines[1] = "# Hz S RI R 50"
    elif damage == "narrow":
        lines = lines[:500]
    path.write_text("\n".join(lines) + "\n")

    result = call(sparam, tmp_path)
    assert result.code != 0 and not result.stdout


DECK = """two-port of gain code {code}
v1 a 0 dc 0 ac 1 portnum 1 z0 100
v2 c 0 dc 0 ac 1 portnum 2 z0 100
rin a 0 100
rout c 0 100
g1 0 c a 0 {forward}
g2 0 a c 0 1e-6
.control
sp lin 100 0.1g 10g
let Rbase = 100
wrs2p sparam_code{code}.s2p
.endc
.end
"""


def test_ngspice_touchstone(tmp_path):
    # a forward transconductance gm gives S21 = 50 gm between 100 ohm ports
    assert shutil.which("ngspice"), "ngspice is needed to write the Touchstone files"
    for code, s21 in AMPLIFIER.items():
        deck = tmp_path / f"code{code}.sp"
        deck.write_text(DECK.format(code=code, forward=s21 / 50))
        subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True,
                       capture_output=True, timeout=60)

    result = call(sparam, tmp_path)
    assert result["gain_db"] == pytest.approx(12.0412, abs=0.01)
    assert result["step_middle_db"] == pytest.approx(6.0206, abs=0.01)
    assert result["isolation_db"] == pytest.approx(20 * math.log10(50e-6), abs=0.1)


def test_command_line(tmp_path):
    write_codes(tmp_path, FINE, amplifier(FINE))
    result = command("sparam", tmp_path)
    assert result.stdout.splitlines()[0] == "gain_db = 12.041200"
    assert set(result.figures) == {"gain_db", "isolation_db", "k_min", "delta_max", "peak_offset_mhz",
                                   "ripple_code0_db", "ripple_code1_db", "ripple_code2_db",
                                   "ripple_code3_db",
                                   "step_high_db", "step_middle_db", "step_low_db",
                                   "s11_db", "s11_max_db", "s22_db", "s22_max_db"}

    (tmp_path / "sparam_code0.s2p").unlink()
    result = command("sparam", tmp_path)
    assert result.code != 0 and not result.stdout and "sparam_code0.s2p" in result.stderr


def resonator(frequency, centre, q=4.0, peak=4.0):
    """Second-order band-pass of the given centre and loaded Q."""
    detune = frequency / centre - centre / frequency
    return peak / (1 + 1j * q * detune)


@pytest.mark.parametrize("centre", [2.31e9, 2.467e9])
def test_peak_offset_between_points(tmp_path, centre):
    networks = amplifier(BENCH)
    networks[3][:, 1, 0] = resonator(BENCH, centre)
    write_codes(tmp_path, BENCH, networks)
    assert not np.any(np.isclose(BENCH, centre))
    result = call(sparam, tmp_path)
    assert result["peak_offset_mhz"] == pytest.approx((centre - 2.44e9) / 1e6, abs=1.0)


def test_ripple_per_code(tmp_path):
    networks = amplifier(FINE)
    for code, slope in {0: 1.0, 1: 2.0, 2: 0.0, 3: -4.0}.items():
        networks[code][:, 1, 0] *= 10 ** (slope * (FINE / 1e9 - 2.44) / 20)
    write_codes(tmp_path, FINE, networks)
    result = call(sparam, tmp_path)
    for code, ripple in {0: 0.1, 1: 0.2, 2: 0.0, 3: 0.4}.items():
        assert result[f"ripple_code{code}_db"] == pytest.approx(ripple, abs=1e-4)


def test_match_at_carrier(tmp_path):
    write_codes(tmp_path, FINE, amplifier(FINE))
    result = call(sparam, tmp_path)
    assert result["s11_db"] == pytest.approx(20 * math.log10(0.2), abs=1e-4)
    assert result["s22_db"] == pytest.approx(20 * math.log10(0.3), abs=1e-4)
    assert result["s11_max_db"] == pytest.approx(20 * math.log10(0.2), abs=1e-4)
    assert result["s22_max_db"] == pytest.approx(20 * math.log10(0.3), abs=1e-4)


def test_match_between_points(tmp_path):
    slope = 3.0 * (COARSE / 1e9 - 2.44)
    networks = amplifier(COARSE)
    for s in networks.values():
        s[:, 0, 0] = 10 ** ((-15.0 + slope) / 20)
        s[:, 1, 1] = 10 ** ((-9.0 - slope) / 20)
    write_codes(tmp_path, COARSE, networks)
    result = call(sparam, tmp_path)
    assert result["s11_db"] == pytest.approx(-15.0, abs=1e-4)
    assert result["s22_db"] == pytest.approx(-9.0, abs=1e-4)


@pytest.mark.parametrize("worst, other", [(0, 3), (3, 0)])
def test_match_takes_worst_code(tmp_path, worst, other):
    networks = amplifier(FINE)
    networks[worst][:, 0, 0], networks[worst][:, 1, 1] = 0.5, 0.6
    networks[other][:, 0, 0], networks[other][:, 1, 1] = 0.1, 0.05

    # a mismatch away from 2.44 GHz does not count
    networks[other][np.isclose(FINE, 2.6e9), 0, 0] = 0.9
    networks[other][np.isclose(FINE, 2.6e9), 1, 1] = 0.9
    write_codes(tmp_path, FINE, networks)

    result = call(sparam, tmp_path)
    assert result["s11_max_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-4)
    assert result["s22_max_db"] == pytest.approx(20 * math.log10(0.6), abs=1e-4)
    code3 = (0.5, 0.6) if worst == 3 else (0.1, 0.05)
    assert result["s11_db"] == pytest.approx(20 * math.log10(code3[0]), abs=1e-4)
    assert result["s22_db"] == pytest.approx(20 * math.log10(code3[1]), abs=1e-4)


BAND_ONLY = np.linspace(2.4e9, 2.5e9, 21)


def test_isolation_alone_over_the_band(tmp_path):
    """The core's bench sweeps the band alone; its worst |S12| is the full bench's figure."""
    networks = amplifier(BAND_ONLY)
    networks[2][np.isclose(BAND_ONLY, 2.5e9), 0, 1] = 0.03
    write_codes(tmp_path, BAND_ONLY, networks)
    assert call(isolation, tmp_path).figures == {"isolation_db": pytest.approx(20 * math.log10(0.03), abs=1e-3)}
    assert call(sparam, tmp_path).stderr.endswith("sweep does not cover 0.1 to 10 GHz")


def test_isolation_alone_needs_the_band(tmp_path):
    narrow = np.linspace(2.41e9, 2.5e9, 19)
    write_codes(tmp_path, narrow, amplifier(narrow))
    outcome = call(isolation, tmp_path)
    assert outcome.code == 1 and outcome.stderr.endswith("sweep does not cover 2.4 to 2.5 GHz")
