"""Gain, isolation, stability and gain steps from the four code sweeps."""

import numpy as np
import skrf
from scipy.interpolate import CubicSpline

from waveform import CARRIER, LOAD, MeasureError, locate, run

CODES = range(4)
BAND = (2.4e9, 2.5e9)
SWEEP = (0.1e9, 10e9)
MATCH_FLOOR = 1e-10


def load(folder, code, sweep=SWEEP):
    path = folder / f"sparam_code{code}.s2p"
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise MeasureError(f"{path}: unreadable Touchstone ({error})") from None

    if network.nports != 2 or len(network.f) < 2 or np.any(np.diff(network.f) <= 0):
        raise MeasureError(f"{path}: not a two-port sweep of rising frequency")
    if not np.allclose(network.z0, LOAD):
        raise MeasureError(f"{path}: reference impedance is not {LOAD:g} ohm")
    if not np.all(np.isfinite(network.s)):
        raise MeasureError(f"{path}: non-finite S-parameters")
    if network.f[0] > sweep[0] * 1.001 or network.f[-1] < sweep[1] * 0.999:
        raise MeasureError(f"{path}: sweep does not cover {sweep[0] / 1e9:g} to {sweep[1] / 1e9:g} GHz")
    return network


def db(values):
    return 20 * np.log10(np.abs(values))


def s21_db(network, frequency=CARRIER):
    # interpolate the dB value, since a straight line between complex points shrinks |S21|
    return float(np.interp(frequency, network.f, db(network.s[:, 1, 0])))


def reflection_db(network, port, frequency=CARRIER):
    # floor at -200 dB, since a perfect match reads -inf and a figure must be finite
    magnitude = np.maximum(np.abs(network.s[:, port, port]), MATCH_FLOOR)
    return float(np.interp(frequency, network.f, db(magnitude)))


def worst_s12_db(network):
    frequency = network.f
    inside = (frequency > BAND[0]) & (frequency < BAND[1])
    edges = np.interp(BAND, frequency, db(network.s[:, 0, 1]))
    return max(edges.max(), db(network.s[inside, 0, 1]).max(initial=-np.inf))


def peak_hz(network):
    """Frequency of the highest |S21|, from a spline through the points around the top."""
    gain = db(network.s[:, 1, 0])
    top = int(np.argmax(gain))
    if top < 2 or top > len(gain) - 3:
        return float(network.f[top])
    near = slice(top - 2, top + 3)
    spline = CubicSpline(network.f[near], gain[near])
    grid = np.linspace(network.f[top - 1], network.f[top + 1], 401)
    return float(grid[np.argmax(spline(grid))])


def ripple_db(network):
    """Peak-to-peak |S21| over the band, band edges included."""
    frequency = network.f
    inside = (frequency > BAND[0]) & (frequency < BAND[1])
    gain = np.concatenate([np.interp(BAND, frequency, db(network.s[:, 1, 0])),
                           db(network.s[inside, 1, 0])])
    return float(gain.max() - gain.min())


def stability(network):
    """Rollett K and |delta| at every point of the sweep."""
    s = network.s
    inside = (network.f >= SWEEP[0] * 0.999) & (network.f <= SWEEP[1] * 1.001)
    s11, s12, s21, s22 = s[inside, 0, 0], s[inside, 0, 1], s[inside, 1, 0], s[inside, 1, 1]
    delta = np.abs(s11 * s22 - s12 * s21)
    with np.errstate(divide="ignore"):
        k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + delta**2) / (2 * np.abs(s12 * s21))
    return k, delta


def measure(argv):
    folder, _ = locate(argv, "sparam_code3.s2p")
    networks = [load(folder, code) for code in CODES]
    gains = [s21_db(network) for network in networks]
    k, delta = np.concatenate([stability(network) for network in networks], axis=1)

    figures = {
        "gain_db": gains[3],
        "isolation_db": max(worst_s12_db(network) for network in networks),
        "k_min": float(k.min()),
        "delta_max": float(delta.max()),
        "step_high_db": gains[3] - gains[2],
        "step_middle_db": gains[2] - gains[1],
        "step_low_db": gains[1] - gains[0],
        "peak_offset_mhz": (peak_hz(networks[3]) - CARRIER) / 1e6,
    }
    for code, network in zip(CODES, networks):
        figures[f"ripple_code{code}_db"] = ripple_db(network)

    # input and output match at 2.44 GHz
    for name, port in [("s11", 0), ("s22", 1)]:
        reflections = [reflection_db(network, port) for network in networks]
        figures[f"{name}_db"] = reflections[3]
        figures[f"{name}_max_db"] = max(reflections)
    return figures


if __name__ == "__main__":
    run(measure)
