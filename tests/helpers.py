"""Writers for synthetic bench outputs and a runner for the post scripts."""

import contextlib
import io
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import waveform

ROOT = Path(__file__).resolve().parents[1]

CARRIER = 2.44e9
FIGURE = re.compile(r"^(\w+) = (-?\d+\.\d+)$")


def uneven_time(stop, step=1 / (CARRIER * 30), seed=1):
    """Time points with uneven steps from 0.5 to 1.5 times `step`, as ngspice takes."""
    random = np.random.default_rng(seed)
    steps = step * random.uniform(0.5, 1.5, int(1.2 * stop / step) + 10)
    time = np.concatenate([[0], np.cumsum(steps)])
    return np.append(time[time < stop - step / 2], stop)


def write_wrdata(path, time, columns, names):
    """Write columns as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    lines = ["".join(f" {name:<16}" for name in ["time", *names])]
    table = np.column_stack([time, *columns])
    lines += ["".join(f" {value: .10e}" for value in row) for row in table]
    Path(path).write_text("\n".join(lines) + "\n")


def write_s2p(path, frequency, s, z0=100):
    """Write a Touchstone v1 two-port in ngspice's wrs2p layout (S11 S21 S12 S22)."""
    lines = ["!2-port S-parameter file", f"# Hz S RI R {z0}"]
    for point, matrix in zip(frequency, s):
        values = [matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1]]
        lines.append(f" {point:e}" + "".join(f"  {v.real: e}  {v.imag: e}" for v in values))
    Path(path).write_text("\n".join(lines) + "\n")


def dbm_to_amplitude(power_dbm, load=100.0):
    return math.sqrt(2 * load * 1e-3 * 10 ** (power_dbm / 10))


class Outcome:
    def __init__(self, code, stdout, stderr):
        self.code = code
        self.stdout = stdout
        self.stderr = stderr
        self.figures = {}
        for line in stdout.splitlines():
            name, value = FIGURE.match(line).groups()
            self.figures[name] = float(value)

    def __getitem__(self, name):
        assert self.code == 0, self.stderr
        return self.figures[name]


def call(module, *args):
    """Run a post script's measure() through waveform.run, as its command line does."""
    stdout = io.StringIO()
    argv = [module.__file__, *map(str, args)]
    with contextlib.redirect_stdout(stdout), patched_argv(argv):
        try:
            waveform.run(module.measure)
        except SystemExit as exit:
            return Outcome(1, stdout.getvalue(), str(exit.code))
    return Outcome(0, stdout.getvalue(), "")


@contextlib.contextmanager
def patched_argv(argv):
    saved = sys.argv
    sys.argv = argv
    try:
        yield
    finally:
        sys.argv = saved


def command(script, folder):
    """Run measure/SCRIPT.py from the project root with SIGNOFF_DIR set."""
    result = subprocess.run(
        [sys.executable, f"measure/{script}.py"],
        cwd=ROOT,
        env={**os.environ, "SIGNOFF_DIR": str(folder)},
        capture_output=True,
        text=True,
        timeout=60,
    )
    return Outcome(result.returncode, result.stdout, result.stderr)
