"""Long records of the chip model, each checked against transistor points.

Usage: model_records.py PARAMS MODEL_LOG TONE_LOG_1MHZ TONE_LOG_10MHZ TONE_LOG_50MHZ OUTPUT_FOLDER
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
from sideband import read_tone  # noqa: E402
from waveform import MeasureError, dbm  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (-?[\d.]+(?:e[-+]?\d+)?)$")
INPUT_DBM = np.arange(-30.0, 15.01, 0.5)
TONES = (1e6, 10e6, 50e6)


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


def transistor_sideband(log, tone):
    """The larger sideband of one supply-tone run, whose folder must say that it ran this tone."""
    folder = Path(log).parent
    ran = read_tone(folder)
    if abs(ran - tone) > 1e-6 * tone:
        raise MeasureError(f"{log}: the run is at {ran:g} Hz, not {tone:g} Hz")
    return figure(logged_figures(log), "sideband_dbc", log)


def tone_rows(table, transistors):
    """Model, transistors and their difference at each tone of the supply-tone runs."""
    lines = []
    for tone, measured in zip(TONES, transistors):
        index = np.nonzero(np.abs(table[:, 0] - tone) <= 1e-6 * tone)[0]
        if len(index) != 1:
            raise MeasureError(f"the model's record has no tone at {tone:g} Hz")
        model = max(table[index[0], 1], table[index[0], 2])
        name = f"{tone / 1e6:.0f}mhz"
        lines += [f"model_sideband_{name}_dbc = {model:.3f}",
                  f"transistor_sideband_{name}_dbc = {measured:.3f}",
                  f"sideband_{name}_difference_db = {model - measured:.3f}"]
    return lines


def main(parameters, model_log, tone_1mhz, tone_10mhz, tone_50mhz, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    values = model_fit.read_parameters(parameters)
    transistor = logged_figures(model_log)
    transistors = [transistor_sideband(log, tone) for log, tone in zip((tone_1mhz, tone_10mhz, tone_50mhz), TONES)]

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

    # sidebands, checked at 1, 10 and 50 MHz
    table = sidebands(folder, parameters)
    (folder / "sidebands.txt").write_text(
        "# model sidebands at 0 dBm out, code 3, 10 mV on vdd: tone Hz, lower dBc, upper dBc\n"
        + "\n".join(f"{row[0]:.6e} {row[1]:.3f} {row[2]:.3f}" for row in table) + "\n")
    lines += tone_rows(table, transistors)
    lines.append(f"model_sideband_spread_db = {table[:, 1:].max() - table[:, 1:].min():.3f}")
    (folder / "records.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) != 7:
        sys.exit(__doc__.strip())
    try:
        main(*sys.argv[1:])
    except (MeasureError, OSError, ValueError) as error:
        sys.exit(f"model_records: {error}")
