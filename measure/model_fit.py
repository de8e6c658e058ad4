"""Fits of the chip model's parameters: two-port cascade, Rapp stages, supply and turn-on."""

import math
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from waveform import CARRIER, MeasureError, numbers, read_settings

Z0 = 100.0
CODES = range(4)
ELEMENTS = "abcd"


# two-ports

def read_ports(path, frequency=CARRIER):
    """Complex S_i_j of one wrdata file of an sp run, at one frequency."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data")
    names = lines[0].split()
    if names[0] != "frequency" or len(names) % 2 != 1:
        raise MeasureError(f"{path}: header must be frequency and pairs of columns")
    for number, line in enumerate(lines[1:], 2):
        values = numbers(line.split(), f"{path}:{number}")
        if len(values) != len(names):
            raise MeasureError(f"{path}:{number}: expected {len(names)} numbers")
        if abs(values[0] - frequency) <= 1e-6 * frequency:
            pairs = zip(names[1::2], names[2::2], values[1::2], values[2::2])
            result = {}
            for real_name, imag_name, real, imag in pairs:
                if real_name != imag_name:
                    raise MeasureError(f"{path}: columns {real_name} and {imag_name} do not pair")
                result[real_name] = complex(real, imag)
            return result
    raise MeasureError(f"{path}: no point at {frequency:g} Hz")


def two_port(ports, first, second):
    """2x2 S-matrix between two ports of a larger sp run."""
    try:
        return np.array([[ports[f"S_{i}_{j}"] for j in (first, second)] for i in (first, second)])
    except KeyError as error:
        raise MeasureError(f"missing {error.args[0]}") from None


def abcd(s, z0=Z0):
    """Chain matrix of a two-port from its S-matrix in z0."""
    (s11, s12), (s21, s22) = s
    if abs(s21) == 0:
        raise MeasureError("S21 is zero, the chain matrix does not exist")
    return np.array([
        [((1 + s11) * (1 - s22) + s12 * s21) / (2 * s21),
         z0 * ((1 + s11) * (1 + s22) - s12 * s21) / (2 * s21)],
        [((1 - s11) * (1 - s22) - s12 * s21) / (2 * s21 * z0),
         ((1 - s11) * (1 + s22) + s12 * s21) / (2 * s21)]])


def s21(chain, z0=Z0):
    """Forward transmission of a chain matrix between two z0 terminations."""
    (a, b), (c, d) = chain
    return 2 / (a + b / z0 + c * z0 + d)


def db(value):
    return 20 * math.log10(abs(value))


# compression

def rapp(amplitude, saturation, smoothness):
    """Gain of a Rapp stage, 1 at small signal."""
    ratio = np.asarray(amplitude) / saturation
    return 1 / (1 + ratio ** (2 * smoothness)) ** (1 / (2 * smoothness))


def rapp_phase(amplitude, saturation, phase_max):
    ratio_squared = (np.asarray(amplitude) / saturation) ** 2
    return phase_max * ratio_squared / (1 + ratio_squared)


def one_db_amplitude(saturation, smoothness):
    """Input amplitude at which a Rapp stage has lost 1 dB."""
    return saturation * (10 ** (smoothness / 10) - 1) ** (1 / (2 * smoothness))


def fit_rapp(amplitude, gain):
    """Saturation, smoothness and largest phase of a Rapp stage from complex
    gains against amplitude, the first point taken as small signal. A stage
    that never compresses within the data keeps a saturation 100 times its
    largest amplitude, the bound of the fit."""
    amplitude = np.asarray(amplitude, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(amplitude) < 4 or np.any(np.diff(amplitude) <= 0) or amplitude[0] <= 0:
        raise MeasureError("a Rapp fit needs at least four rising, positive amplitudes")
    compression_db = 20 * np.log10(np.abs(gain / gain[0]))
    phase = np.angle(gain / gain[0])
    top = amplitude[-1]

    def residual(values):
        saturation, smoothness = values
        return 20 * np.log10(rapp(amplitude, saturation, smoothness)) - compression_db

    fit = least_squares(residual, [top, 2.0], bounds=([0.05 * top, 0.3], [100 * top, 20.0]))
    if not fit.success:
        raise MeasureError(f"Rapp fit failed: {fit.message}")
    saturation, smoothness = fit.x
    shape = rapp_phase(amplitude, saturation, 1.0)
    phase_max = float(np.dot(shape, phase) / np.dot(shape, shape))
    return float(saturation), float(smoothness), phase_max


def one_db_point(pin, pout):
    """Output power at the 1 dB compression point of a stepped sweep, and the input power there."""
    pin, pout = np.asarray(pin, dtype=float), np.asarray(pout, dtype=float)
    order = np.argsort(pin)
    pin, pout = pin[order], pout[order]
    compression = (pout[0] - pin[0]) - (pout - pin)
    beyond = np.nonzero(compression >= 1)[0]
    if len(beyond) == 0 or beyond[0] == 0:
        raise MeasureError("no 1 dB compression within the sweep")
    upper = beyond[0]
    lower = upper - 1
    fraction = (1 - compression[lower]) / (compression[upper] - compression[lower])
    return (float(pout[lower] + fraction * (pout[upper] - pout[lower])),
            float(pin[lower] + fraction * (pin[upper] - pin[lower])))


# turn-on

def turn_on(time, current, enable_time):
    """Delay and time constant of a first-order rise that passes 10% and 99%
    of the final current at the same times as the transistors, and the time
    from en to 99%."""
    time, current = np.asarray(time), np.asarray(current)
    final = current[-1]
    if final <= 0:
        raise MeasureError("the supply current does not rise after en")
    after = time >= enable_time

    def first(fraction):
        above = np.nonzero(after & (current >= fraction * final))[0]
        if len(above) == 0:
            raise MeasureError(f"the current never reaches {fraction:.0%} of its final value")
        return time[above[0]] - enable_time

    # The 99% point is the last entry into the band, since the current can overshoot.
    outside = np.nonzero(after & (np.abs(current - final) > 0.01 * final))[0]
    settle = (time[outside[-1] + 1] if len(outside) else time[after][0]) - enable_time
    rise = first(0.1)
    if settle <= rise:
        raise MeasureError("the current settles before it reaches 10%")
    tau = (settle - rise) / (math.log(100) - math.log(1 / 0.9))
    delay = rise - tau * math.log(1 / 0.9)
    return max(delay, 0.0), tau, settle


# parameter file

def parameter_names():
    names = ["z0", "vdd0"]
    names += [f"t1_c{code}_{element}_{part}" for code in CODES for element in ELEMENTS for part in ("re", "im")]
    names += [f"t2_{element}_{part}" for element in ELEMENTS for part in ("re", "im")]
    names += ["a1", "p1", "phimax1", "a2", "p2", "phimax2", "s_mag", "s_phase", "t_delay", "tau"]
    return names


def chain_entries(prefix, chain):
    entries = {}
    for index, element in enumerate(ELEMENTS):
        value = chain[index // 2, index % 2]
        entries[f"{prefix}_{element}_re"] = value.real
        entries[f"{prefix}_{element}_im"] = value.imag
    return entries


def write_parameters(path, values, comment):
    names = parameter_names()
    if sorted(values) != sorted(names):
        raise MeasureError("parameter set does not match the model's names")
    lines = [f"# {line}" for line in comment.splitlines()]
    lines += [f"{name} {values[name]:.12e}" for name in names]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    return read_settings(path, parameter_names())


def stage_chains(values):
    def chain(prefix):
        return np.array([[complex(values[f"{prefix}_{e}_re"], values[f"{prefix}_{e}_im"]) for e in pair]
                         for pair in ("ab", "cd")])
    return [chain(f"t1_c{code}") for code in CODES], chain("t2")


def model_gain(values, code):
    """Small-signal G(code) of the parameters, as the model computes it."""
    first, second = stage_chains(values)
    return s21(first[code] @ second, values["z0"])


def model_output(values, code, amplitude, vdd=None):
    """The model's output envelope for a real input envelope of this amplitude."""
    vdd = values["vdd0"] if vdd is None else vdd
    stage1 = amplitude * rapp(amplitude, values["a1"], values["p1"]) \
        * np.exp(1j * rapp_phase(amplitude, values["a1"], values["phimax1"]))
    supply = (1 + values["s_mag"] * (vdd - values["vdd0"])) * np.exp(1j * values["s_phase"] * (vdd - values["vdd0"]))
    linear = model_gain(values, code) * stage1 * supply
    size = np.abs(linear)
    return linear * rapp(size, values["a2"], values["p2"]) * np.exp(1j * rapp_phase(size, values["a2"], values["phimax2"]))
