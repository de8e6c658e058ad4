"""Long records of the chip model, each checked at one transistor point.

Usage: model_records.py PARAMS MODEL_LOG SUPPLY_TONE_LOG OUTPUT_FOLDER
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

import model_bench  # noqa: E402
import model_fit  # noqa: E402
from waveform import MeasureError, dbm  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (-?[\d.]+(?:e[-+]?\d+)?)$")
INPUT_DBM = np.arange(-30.0, 15.01, 0.5)


def logged_figures(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def figure(figures, name, where):
    if name not in figures:
        raise MeasureError(f"{where}: no figure {name}")
    return figures[name]


def am_curves(folder, parameters, vdd):
    amplitudes = [math.sqrt(2 * model_fit.Z0 * 1e-3 * 10 ** (power / 10)) for power in INPUT_DBM]
    points = [(code, amplitude, vdd) for code in model_fit.CODES for amplitude in amplitudes]
    gains, outputs, _ = model_bench.probe(folder, parameters, points)
    rows, op1db = [], {}
    for code in model_fit.CODES:
        output = outputs[code * len(amplitudes):(code + 1) * len(amplitudes)]
        phase = np.degrees(np.angle(output / output[0]))
        pout = [dbm(value) for value in output]
        op1db[code] = model_fit.one_db_point(INPUT_DBM, pout)[0]
        rows += [f"{code} {pin:.2f} {out:.4f} {shift:.4f}" for pin, out, shift in zip(INPUT_DBM, pout, phase)]
    return rows, op1db


def sidebands(folder, parameters):
    printed = model_bench.run_model(folder, "model/sideband_tb.sv", parameters)
    rows = [line.split()[1:] for line in printed.splitlines() if line.startswith("sideband ")]
    if len(rows) != 10:
        raise MeasureError(f"expected 10 tone frequencies, found {len(rows)}")
    return np.array([[float(value) for value in row] for row in rows])


def main(parameters, model_log, tone_log, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    values = model_fit.read_parameters(parameters)
    transistor = logged_figures(model_log)
    tone = logged_figures(tone_log)

    # AM-AM and AM-PM, checked at the code-3 1 dB point and the code-0 compressed point
    rows, op1db = am_curves(folder, parameters, values["vdd0"])
    (folder / "am_curves.txt").write_text(
        "# model AM-AM and AM-PM at each code: code, available input dBm, output dBm, phase shift deg\n"
        + "\n".join(rows) + "\n")
    lines = [f"model_op1db_code{code}_dbm = {op1db[code]:.3f}" for code in model_fit.CODES]
    measured = figure(transistor, "transistor_op1db_dbm", model_log)
    lines.append(f"transistor_op1db_code3_dbm = {measured:.3f}")
    lines.append(f"op1db_code3_error_db = {abs(op1db[3] - measured):.3f}")
    measured = figure(transistor, "transistor_code0_op1db_dbm", model_log)
    lines.append(f"transistor_op1db_code0_dbm = {measured:.3f}")
    lines.append(f"op1db_code0_error_db = {abs(op1db[0] - measured):.3f}")

    # sidebands, checked at 10 MHz
    table = sidebands(folder, parameters)
    (folder / "sidebands.txt").write_text(
        "# model sidebands at 0 dBm out, code 3, 10 mV on vdd: tone Hz, lower dBc, upper dBc\n"
        + "\n".join(f"{row[0]:.6e} {row[1]:.3f} {row[2]:.3f}" for row in table) + "\n")
    at_10mhz = table[np.argmin(np.abs(table[:, 0] - 10e6))]
    model_sideband = max(at_10mhz[1], at_10mhz[2])
    measured = figure(tone, "sideband_dbc", tone_log)
    lines += [f"model_sideband_10mhz_dbc = {model_sideband:.3f}",
              f"transistor_sideband_10mhz_dbc = {measured:.3f}",
              f"sideband_10mhz_error_db = {abs(model_sideband - measured):.3f}",
              f"model_sideband_spread_db = {table[:, 1:].max() - table[:, 1:].min():.3f}"]
    (folder / "records.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit(__doc__.strip())
    try:
        main(*sys.argv[1:])
    except (MeasureError, OSError, ValueError) as error:
        sys.exit(f"model_records: {error}")
