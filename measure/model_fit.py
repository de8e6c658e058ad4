"""Fits of the chip model's parameters: two-port cascade, Rapp stages, supply and turn-on."""

import math
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from waveform import CARRIER, MeasureError, numbers, read_settings

Z0 = 100.0
CODES = range(4)
ELEMENTS = "abcd"
SECTIONS = 2
TONE_BAND = (1e5, 1e8)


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


# supply against ripple frequency

def read_sweep(path):
    """Frequencies and complex columns of a wrdata file of an ac run, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two frequencies")
    names = lines[0].split()
    if names[0] != "frequency" or len(names) % 2 != 1 or len(names) < 3:
        raise MeasureError(f"{path}: header must be frequency and pairs of columns")
    if any(real != imag for real, imag in zip(names[1::2], names[2::2])):
        raise MeasureError(f"{path}: columns do not pair")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        values = numbers(line.split(), f"{path}:{number}")
        if len(values) != len(names):
            raise MeasureError(f"{path}:{number}: expected {len(names)} numbers")
        rows.append(values)
    table = np.array(rows)
    frequency = table[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequencies must be positive and rise")
    columns = {name: table[:, 2 * index + 1] + 1j * table[:, 2 * index + 2]
               for index, name in enumerate(names[1::2])}
    return frequency, columns


def log_sensitivity(low, high):
    """(dG/dv) / G from the gains at two voltages, each given as (v, G): the
    real part is the relative change of magnitude and the imaginary part the
    change of phase in rad, both per volt."""
    (v_low, gain_low), (v_high, gain_high) = low, high
    if not v_high > v_low:
        raise MeasureError(f"the steps at {v_low} and {v_high} V do not rise")
    if gain_low == 0 or gain_high == 0:
        raise MeasureError("a stepped gain is zero")
    return complex(np.log(gain_high / gain_low)) / (v_high - v_low)


def supply_response(direct, partials, ripple):
    """Magnitude and phase sensitivities of the gain to ripple on vdd against
    frequency: the direct part, with every bias node held, plus each node's
    own sensitivity times the ripple that reaches it for 1 V on vdd."""
    if sorted(partials) != sorted(ripple):
        raise MeasureError(f"nodes {sorted(partials)} with a sensitivity, {sorted(ripple)} with a ripple")
    magnitude = direct.real + sum(partials[node].real * ripple[node] for node in partials)
    phase = direct.imag + sum(partials[node].imag * ripple[node] for node in partials)
    return magnitude, phase


def section_response(dc, sections, frequency):
    """The model's magnitude and phase sensitivities against frequency, from
    its static ones (s_mag, s_phase) and its (s_mag_k, s_phase_k, f_k)."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.full(frequency.shape, complex(dc[0]))
    phase = np.full(frequency.shape, complex(dc[1]))
    for s_mag, s_phase, corner in sections:
        high_pass = (1j * frequency / corner) / (1 + 1j * frequency / corner)
        magnitude = magnitude - s_mag * high_pass
        phase = phase - s_phase * high_pass
    return magnitude, phase


def sidebands(magnitude, phase, peak):
    """Lower and upper sidebands against the carrier for a tone of this peak
    on vdd. A gain 1 + m(t) + j p(t), with m and p the real responses to the
    tone, puts (M + jP) peak / 2 at f0 + ft and (M* + jP*) peak / 2 at f0 - ft."""
    magnitude, phase = np.asarray(magnitude), np.asarray(phase)
    return peak / 2 * (np.conj(magnitude) + 1j * np.conj(phase)), peak / 2 * (magnitude + 1j * phase)


def larger_sideband_db(magnitude, phase, peak):
    lower, upper = sidebands(magnitude, phase, peak)
    return 20 * np.log10(np.maximum(np.abs(lower), np.abs(upper)))


def fit_sections(frequency, magnitude, phase, band=TONE_BAND):
    """Corners and weights of two first-order sections that match a supply
    response over the band, with the response at the lowest frequency, which
    must lie two decades under the band, as the static sensitivity. Returns the
    sections in rising order of corner and the worst error of the larger
    sideband over the band, in dB."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude, phase = np.asarray(magnitude, dtype=complex), np.asarray(phase, dtype=complex)
    if frequency[0] > band[0] / 100:
        raise MeasureError(f"the sweep starts at {frequency[0]:g} Hz, not two decades under {band[0]:g} Hz")
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 8:
        raise MeasureError(f"fewer than eight points from {band[0]:g} to {band[1]:g} Hz")
    dc = (magnitude[0].real, phase[0].real)
    points = frequency[inside]
    # a peak of 2 makes the sidebands M* + jP* and M + jP
    lower, upper = sidebands(magnitude[inside], phase[inside], 2.0)
    if np.any(np.abs(lower) == 0) or np.any(np.abs(upper) == 0):
        raise MeasureError("the supply response vanishes inside the band")

    # Each residual is relative, so the small response above the corners
    # weighs as much as the large one under them.
    def solve(corners):
        columns = []
        for corner in corners:
            high_pass = (1j * points / corner) / (1 + 1j * points / corner)
            column = np.concatenate([high_pass / np.abs(upper), np.conj(high_pass) / np.abs(lower)])
            columns += [column, 1j * column]
        base = np.concatenate([(dc[0] + 1j * dc[1] - upper) / np.abs(upper),
                               (dc[0] + 1j * dc[1] - lower) / np.abs(lower)])
        matrix = np.vstack([np.column_stack(columns).real, np.column_stack(columns).imag])
        target = np.concatenate([base.real, base.imag])
        weights = np.linalg.lstsq(matrix, target, rcond=None)[0]
        return weights, target - matrix @ weights

    # grid of corner pairs at least a factor 2 apart, then a refinement
    low, high = math.log10(band[0]) - 2, math.log10(band[1]) + 1
    grid = np.linspace(low, high, int(round((high - low) * 20)) + 1)
    pairs = [(first, second) for first in grid for second in grid if second - first >= math.log10(2)]
    best = min(pairs, key=lambda pair: np.sum(solve(10 ** np.array(pair))[1] ** 2))
    start = [best[0], best[1] - best[0]]
    refined = least_squares(lambda x: solve(10 ** np.array([x[0], x[0] + x[1]]))[1], start,
                            bounds=([low, math.log10(2)], [high, high - low]))
    if not refined.success:
        raise MeasureError(f"the supply sections did not fit: {refined.message}")
    corners = 10 ** np.array([refined.x[0], refined.x[0] + refined.x[1]])
    weights, _ = solve(corners)
    sections = [(float(weights[2 * k]), float(weights[2 * k + 1]), float(corners[k])) for k in range(SECTIONS)]

    fitted = section_response(dc, sections, points)
    error = larger_sideband_db(*fitted, 1.0) - larger_sideband_db(magnitude[inside], phase[inside], 1.0)
    return sections, float(np.max(np.abs(error)))


def interpolate_response(frequency, response, at):
    """A complex response at one frequency, linear in log frequency between the two nearest points."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz is outside the sweep")
    where = np.log10(frequency)
    return complex(np.interp(math.log10(at), where, np.real(response))
                   + 1j * np.interp(math.log10(at), where, np.imag(response)))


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
    names += ["a1", "p1", "phimax1", "a2", "p2", "phimax2", "s_mag", "s_phase"]
    names += [f"{name}_{k}" for k in range(1, SECTIONS + 1) for name in ("s_mag", "s_phase", "f")]
    names += ["t_delay", "tau"]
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
