"""Noise figure estimate at every gain code from the .noise summaries."""

import math
import sys
from pathlib import Path

from waveform import CARRIER, LOAD, MeasureError, locate, run

CODES = range(4)
BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE = LOAD
TERMINATIONS = ("x1.xsignal.xrt_p", "x1.xsignal.xrt_n")
NOISELESS = ("rs_p", "rs_n", "rpa")
SUMMARY = ("frequency", "inoise_spectrum", "onoise_spectrum")


def read_summary(path):
    """Every `name = value` line of `print all` on a one-point noise plot, as name -> values."""
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    vectors = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = line.rpartition(" = ")
        try:
            number_value = float(value)
        except ValueError:
            number_value = None
        if not equals or not name.strip() or number_value is None:
            raise MeasureError(f"{path}:{number}: not a 'name = number' line")
        vectors.setdefault(name.strip(), []).append(number_value)

    for name in SUMMARY:
        if len(vectors.get(name, [])) != 1:
            raise MeasureError(f"{path}: expected one value of {name}")
        if not math.isfinite(vectors[name][0]):
            raise MeasureError(f"{path}: {name} is not finite")
    if not math.isclose(vectors["frequency"][0], CARRIER, rel_tol=1e-6):
        raise MeasureError(f"{path}: noise point is not at {CARRIER / 1e9:g} GHz")
    return vectors


def devices(vectors):
    """Each device's total output noise, and its values with those of its generators.

    ngspice names a device's total onoise_DEVICE and each of its generators
    onoise_DEVICE_GENERATOR. Generator names can hold spaces and repeat, so we take
    a name as a generator when the summary also holds the part of it before an underscore.
    """
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    known = set(names)
    owner = {}
    for name in names:
        parents = [name[:index] for index, letter in enumerate(name)
                   if letter == "_" and index > len("onoise") and name[:index] in known]
        if parents:
            owner[name] = min(parents, key=len)

    totals = {name: vectors[name] for name in names if name not in owner}
    if not totals:
        raise MeasureError("no device contributions, the noise summary was not kept")
    for name, total in totals.items():
        if len(total) != 1:
            raise MeasureError(f"{name}: expected one value")
    values = {name: list(total) for name, total in totals.items()}
    for name, parent in owner.items():
        values[parent] += vectors[name]
    return {name: total[0] for name, total in totals.items()}, values


def path_of(device):
    """x1.xsignal.xrt_p.nr1 from onoise_n.x1.xsignal.xrt_p.nr1."""
    return device[len("onoise_"):].split(".", 1)[-1]


def figure_of(path):
    """Noise figure in dB, F = 1 + S_in / (4 k T0 Rs), the termination shares and the bad devices."""
    vectors = read_summary(path)
    totals, values = devices(vectors)
    output = vectors["onoise_spectrum"][0]
    input_density = vectors["inoise_spectrum"][0]
    if output <= 0 or input_density <= 0:
        raise MeasureError(f"{path}: no noise at the output")

    # the sum of the device totals must be ngspice's own total
    added = sum(totals.values())
    if math.isfinite(added) and not math.isclose(added, output, rel_tol=1e-4):
        raise MeasureError(f"{path}: device contributions add up to {added:.4e}, not {output:.4e}")

    for name in NOISELESS:
        if any(value != 0 for value in vectors.get(f"onoise_{name}", [])):
            raise MeasureError(f"{path}: {name} makes noise, it must be noisy=0")

    shares = {}
    for termination in TERMINATIONS:
        found = [total for device, total in totals.items()
                 if path_of(device).rsplit(".", 1)[0] == termination]
        if len(found) != 1:
            raise MeasureError(f"{path}: no single device of {termination} in the summary")
        if not found[0] > 0:
            raise MeasureError(f"{path}: {termination} makes no noise")
        shares[termination] = found[0] / output

    bad = {path_of(device) for device, all_values in values.items()
           if any(not value >= 0 for value in all_values)}
    factor = 1 + input_density / (4 * BOLTZMANN * T0 * SOURCE)
    return 10 * math.log10(factor), shares, bad


def measure(argv):
    folder, _ = locate(argv, "noise_code3.txt")
    figures = {}
    shares = {}
    bad = set()
    for code in CODES:
        figures[f"nf_db_code{code}"], shares[code], code_bad = figure_of(Path(folder) / f"noise_code{code}.txt")
        bad |= code_bad
    figures["nf_db"] = figures["nf_db_code3"]
    figures["termination_share_pct"] = 100 * sum(shares[3].values())
    figures["noise_bad_devices"] = len(bad)
    for device in sorted(bad):
        print(f"negative or nan noise: {device}", file=sys.stderr)
    return figures


if __name__ == "__main__":
    run(measure)
