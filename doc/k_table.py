"""Writes doc/k_table.rst from a run of the NAME_k05 and NAME_k07 corners of
benches/design.toml and a run of the sign-off corners (sparam, compression, supply_tone):
k_table.py COUPLING_RUN REFERENCE_RUN > doc/k_table.rst"""

import csv
import math
import re
import sys
from pathlib import Path

CORNERS = ["typ", "slow_hot", "slow_cold", "fast_cold"]
BENCHES = ["sparam", "compression", "supply_tone"]
HEADER = ["row", "where", "value", "unit", "netlist"]
EXTRACTED = "* core, extracted by the project"
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
PARAMETER = re.compile(r"\bxfmr_k\s*=\s*([-+0-9.eE]+)")

# heading, unit, specification row or (bench, printed name), decimals
COLUMNS = [
    ("Gain at 2.44 GHz", "dB", "gain", 2),
    ("Peak offset", "MHz", "tank_centring", 1),
    ("Ripple, code 3", "dB", ("sparam", "ripple_code3_db"), 2),
    ("Step 3 to 2", "dB", "gain_step_high", 2),
    ("Step 2 to 1", "dB", "gain_step_middle", 2),
    ("Step 1 to 0", "dB", "gain_step_low", 2),
    ("Output 1 dB point", "dBm", "output_p1db", 2),
    ("Stage-1 drain peak", "V", "stage1_voltage", 3),
    ("Stage-2 drain peak", "V", "stage2_voltage", 3),
    ("Sideband", "dBc", "sidebands", 1),
]


class TableError(Exception):
    pass


def finite(text, where):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{where}: {text} is not finite")
    return value


def read_values(path):
    """{(row, where): value} from signoff's spec/values.csv, one finite number each."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: missing")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != HEADER:
        raise TableError(f"{path}: header is not {','.join(HEADER)}")

    values = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(HEADER):
            raise TableError(f"{path}:{number}: {len(line)} fields, expected {len(HEADER)}")
        row, where, text = line[:3]
        if (row, where) in values:
            raise TableError(f"{path}:{number}: {row} at {where} is given twice")
        values[(row, where)] = finite(text, f"{path}:{number}")
    if not values:
        raise TableError(f"{path}: no values")
    return values


def read_printed(path, name):
    """The one value printed as `name = number` in a bench log."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: missing")
    found = [match.group(2) for match in map(LINE.match, path.read_text(errors="replace").splitlines())
             if match and match.group(1) == name]
    if len(found) != 1:
        raise TableError(f"{path}: {name} is printed {len(found)} times, expected once")
    return finite(found[0], f"{path}: {name}")


def coupling(deck):
    """The coupling that a run's deck gives both transformers.

    ngspice keeps the last .param of a name, so the last xfmr_k counts. Every
    xfmr instance must take it, or else a corner's xfmr_k would change nothing."""
    deck = Path(deck)
    if not deck.is_file():
        raise TableError(f"{deck}: missing")
    lines = deck.read_text(errors="replace").splitlines()

    instances = [line.split() for line in lines if line[:1].lower() == "x" and "xfmr" in line.lower().split()]
    if len(instances) < 2:
        raise TableError(f"{deck}: fewer than two xfmr instances")
    for words in instances:
        if "k={xfmr_k}" not in words:
            raise TableError(f"{deck}: {words[0]} does not take k={{xfmr_k}}")

    defined = [value for line in lines if line.lower().startswith(".param") for value in PARAMETER.findall(line)]
    if not defined:
        raise TableError(f"{deck}: xfmr_k is never defined")
    return finite(defined[-1], f"{deck}: xfmr_k")


def design(folder, expected):
    """What a bench run simulated besides the coupling: its deck less the
    xfmr_k lines, and its cells, whose core must be the extracted one."""
    found = coupling(folder / "run.sp")
    if not math.isclose(found, expected):
        raise TableError(f"{folder}: the deck sets xfmr_k to {found:g}, expected {expected:g}")
    deck = [line for line in (folder / "run.sp").read_text(errors="replace").splitlines()
            if not (line.lower().startswith(".param") and PARAMETER.search(line))]

    cells = folder / "cells.spice"
    if not cells.is_file() or EXTRACTED not in cells.read_text(errors="replace").splitlines():
        raise TableError(f"{cells}: the core is not the extracted one")
    return deck, cells.read_text(errors="replace")


def collect(coupling_run, reference_run):
    """{(corner, k): [figure of each column]} from the two runs."""
    sources = {0.5: (Path(coupling_run), "_k05"), 0.6: (Path(reference_run), ""),
               0.7: (Path(coupling_run), "_k07")}
    values = {run: read_values(run / "spec/values.csv") for run, _ in sources.values()}

    # Each signoff run copies the cells when it starts and the top with each deck,
    # and the two runs may start either side of a change to either, so the three
    # runs of a bench and corner must differ in xfmr_k alone.
    table = {}
    for corner in CORNERS:
        for bench in BENCHES:
            folders = {k: run / "spec" / bench / (corner + suffix) for k, (run, suffix) in sources.items()}
            designs = {k: design(folder, k) for k, folder in folders.items()}
            if designs[0.5] != designs[0.6] or designs[0.7] != designs[0.6]:
                raise TableError(f"{', '.join(map(str, folders.values()))} differ in more than xfmr_k")

        for k, (run, suffix) in sources.items():
            name = corner + suffix
            figures = []
            for _, _, source, _ in COLUMNS:
                if isinstance(source, tuple):
                    bench, printed = source
                    figures.append(read_printed(run / "spec" / bench / name / "post.log", printed))
                elif (source, name) in values[run]:
                    figures.append(values[run][(source, name)])
                else:
                    raise TableError(f"{run / 'spec/values.csv'}: no {source} at {name}")
            table[(corner, k)] = figures
    return table


def render(table, coupling_run, reference_run):
    lines = [f".. generated by doc/k_table.py from {coupling_run} (k = 0.5 and 0.7) and {reference_run} "
             "(k = 0.6); do not edit by hand", "",
             "The figures come from signoff sim of benches/design.toml, benches sparam, compression and",
             f"supply_tone without mismatch, in {coupling_run} at the corners NAME_k05 and NAME_k07 and in",
             f"{reference_run} at the sign-off corners. The core is the extracted one and every other",
             "block is on its schematic. Both transformers take the same coupling k.", "",
             ".. list-table:: Coupling of both transformers at the sign-off corners",
             "   :header-rows: 1", "",
             "   * - Corner", "     - k"]
    lines += [f"     - {heading} ({unit})" for heading, unit, _, _ in COLUMNS]
    for (corner, k), figures in table.items():
        lines += [f"   * - {corner}", f"     - {k:.1f}"]
        lines += [f"     - {value:.{decimals}f}" for value, (_, _, _, decimals) in zip(figures, COLUMNS)]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__)
    coupling_run, reference_run = (Path(folder).as_posix() for folder in argv)
    try:
        table = collect(coupling_run, reference_run)
    except (TableError, OSError) as error:
        sys.exit(f"k_table.py: {error}")
    sys.stdout.write(render(table, coupling_run, reference_run))


if __name__ == "__main__":
    main(sys.argv[1:])
