"""Shared reading and tone measurement for the post scripts in measure/."""

import math
import os
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

CARRIER = 2.44e9
LOAD = 100.0
POINTS_PER_CYCLE = 64


class MeasureError(Exception):
    pass


def run(measure):
    """Print the figures of measure(argv), or exit non-zero with the reason."""
    name = Path(sys.argv[0]).stem
    try:
        figures = measure(sys.argv[1:])
        for key, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{key} is not finite")
    except (MeasureError, OSError, ValueError) as error:
        sys.exit(f"{name}: {error}")
    for key, value in figures.items():
        print(f"{key} = {value:.6f}")


def locate(argv, default_name):
    """Return (folder, file) from an optional argument or $SIGNOFF_DIR."""
    if len(argv) > 1:
        raise MeasureError("expected at most one argument, a folder or a file")
    if argv:
        path = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"])
    else:
        raise MeasureError("no folder given and SIGNOFF_DIR is not set")
    if path.is_dir():
        return path, path / default_name
    return path.parent, path


def numbers(tokens, where):
    try:
        values = [float(token) for token in tokens]
    except ValueError:
        raise MeasureError(f"{where}: not a number in {' '.join(tokens)!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{where}: non-finite value")
    return values


def read_table(path, width):
    """Rows of exactly `width` numbers, skipping blank lines and # comments."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        tokens = line.split("#", 1)[0].split()
        if not tokens:
            continue
        if len(tokens) != width:
            raise MeasureError(f"{path}:{number}: expected {width} numbers")
        rows.append(numbers(tokens, f"{path}:{number}"))
    if not rows:
        raise MeasureError(f"{path}: no data")
    return np.array(rows)


def read_window(folder):
    """The single `t_start t_stop` line of window.txt."""
    rows = read_table(Path(folder) / "window.txt", 2)
    if len(rows) != 1 or rows[0, 1] <= rows[0, 0]:
        raise MeasureError(f"{folder}/window.txt: expected one line with t_start < t_stop")
    return rows[0]


def read_settings(path, keys):
    """Lines of `key value`, every key in keys exactly once."""
    settings = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        tokens = line.split("#", 1)[0].split()
        if not tokens:
            continue
        if len(tokens) != 2 or tokens[0] not in keys or tokens[0] in settings:
            raise MeasureError(f"{path}:{number}: unexpected line {line.strip()!r}")
        settings[tokens[0]] = numbers(tokens[1:], f"{path}:{number}")[0]
    missing = [key for key in keys if key not in settings]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return settings


def read_wrdata(path, columns, repeats=False):
    """Time and columns of a transient wrdata file written with wr_singlescale and wr_vecnames.
    With repeats, a row whose time prints equal to the one before replaces it: a mixed-signal
    run takes steps shorter than the ten digits that wrdata prints."""
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # header
    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: header must start with time")
    if "time" in names[1:]:
        raise MeasureError(f"{path}: several time columns, wr_singlescale was not set")
    if len(names) != columns:
        raise MeasureError(f"{path}: {len(names)} columns, expected {columns}")

    # rows
    rows = []
    for number, line in enumerate(lines[1:], 2):
        tokens = line.split()
        if len(tokens) != columns:
            raise MeasureError(f"{path}:{number}: expected {columns} numbers")
        rows.append(numbers(tokens, f"{path}:{number}"))
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if repeats:
        data = data[np.concatenate([np.diff(data[:, 0]) != 0, [True]])]
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return data[:, 0], [data[:, column] for column in range(1, columns)]


def require_whole_cycles(start, stop):
    # allow 0.01 cycle, since ngspice's echo of a vector keeps only six digits
    cycles = (stop - start) * CARRIER
    if stop <= start or abs(cycles - round(cycles)) > 0.01:
        raise MeasureError(f"window {start:g} to {stop:g} s is not a whole number of carrier cycles")


def resample(time, signal, start, stop):
    """Uniform samples over [start, stop) from ngspice's uneven time steps."""
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the data")
    count = max(math.ceil((stop - start) * CARRIER * POINTS_PER_CYCLE), 16)
    grid = start + (stop - start) * np.arange(count) / count

    # We fit a cubic spline because linear interpolation loses about 0.07 dB
    # of a tone at 20 steps a cycle. A few points beyond each edge are kept.
    first = max(np.searchsorted(time, start) - 8, 0)
    last = np.searchsorted(time, stop) + 8
    return grid, CubicSpline(time[first:last], signal[first:last])(grid)


def tone(time, signal, start, stop, frequency=CARRIER):
    """Peak complex amplitude of one frequency over a window (single-bin DFT)."""
    grid, samples = resample(time, signal, start, stop)
    return 2 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid))


def dbm(amplitude, load=LOAD):
    """Power of a sine of this peak amplitude into the load, in dBm."""
    return 10 * math.log10(abs(amplitude) ** 2 / (2 * load) / 1e-3)
