"""Common-mode damping of the stage-2 gates from the driving-point impedance."""

from pathlib import Path

import numpy as np

from waveform import MeasureError, locate, numbers, run

CODES = range(4)
SWEEP = (0.1e9, 10e9)
UNDAMPED = 1.0


def read_impedance(path):
    """Frequency and complex impedance from wrdata of one complex vector."""
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split()[:1] != ["frequency"] or len(lines[0].split()) != 3:
        raise MeasureError(f"{path}: header must be frequency and one complex vector")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        tokens = line.split()
        if len(tokens) != 3:
            raise MeasureError(f"{path}:{number}: expected 3 numbers")
        rows.append(numbers(tokens, f"{path}:{number}"))
    data = np.array(rows)
    if len(data) < 5 or np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: need a sweep of rising frequency")
    if data[0, 0] > SWEEP[0] * 1.001 or data[-1, 0] < SWEEP[1] * 0.999:
        raise MeasureError(f"{path}: sweep does not cover 0.1 to 10 GHz")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def damping(frequency, impedance):
    """Damping ratio of every resonance, -1 / (w0 dphi/dw) at each peak of |Z|.

    A parallel RLC gives 1 / (2Q) there, and a negative R turns the phase
    slope round, so a growing mode reads below zero.
    """
    omega = 2 * np.pi * frequency
    magnitude = np.abs(impedance)
    phase = np.unwrap(np.angle(impedance))
    slope = np.gradient(phase, omega)
    peaks = np.flatnonzero((magnitude[1:-1] > magnitude[:-2]) & (magnitude[1:-1] >= magnitude[2:])) + 1
    return [float(-1 / (omega[index] * slope[index])) if slope[index] != 0
            else UNDAMPED for index in peaks]


def measure(argv):
    folder, _ = locate(argv, "cm_code3.txt")
    ratios = []
    for code in CODES:
        ratios += damping(*read_impedance(Path(folder) / f"cm_code{code}.txt"))

    # a response with no peak has no lightly damped pole pair
    worst = min(ratios, default=UNDAMPED)
    return {"cm_damping": min(worst, UNDAMPED)}


if __name__ == "__main__":
    run(measure)
