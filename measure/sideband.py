"""Supply-tone sidebands around the carrier, relative to the carrier.

The deck levels the input for 0 dBm out before the tone run; a level more than
0.2 dB away fails, since the sidebands are judged at 0 dBm output.

The gain's sensitivity to vdd comes from the amplitude-modulation part of the
two sidebands. With complex amplitudes C, U and L at f0, f0 + ft and f0 - ft,
a gain (1 + m cos(2 pi ft t + theta)) gives U/C = L*/C* = m/2 e^(j theta),
and a phase modulation gives U/C = -L*/C*, so m = |U/C + (L/C)*|.
"""

import math
from pathlib import Path

import numpy as np

from waveform import (CARRIER, MeasureError, dbm, locate, read_table, read_window, read_wrdata,
                      require_whole_cycles, run, tone)

TONE = 10e6
TONE_PEAK_V = 0.01
TARGET_DBM = 0.0
LEVEL_TOLERANCE_DB = 0.2


def require_whole_periods(start, stop, frequency):
    """The window must hold whole periods of both the tone and the carrier."""
    periods = (stop - start) * frequency
    if frequency <= 0 or round(periods) < 1 or abs(periods - round(periods)) > 0.01:
        raise MeasureError(f"window {start:g} to {stop:g} s is not a whole number of {frequency:g} Hz periods")
    require_whole_cycles(start, stop)


def read_tone(folder):
    """The tone frequency that the deck wrote in tone.txt."""
    rows = read_table(Path(folder) / "tone.txt", 1)
    if len(rows) != 1 or rows[0, 0] <= 0:
        raise MeasureError(f"{folder}/tone.txt: expected one positive frequency")
    return rows[0, 0]


def sidebands(path, start, stop, frequency=TONE):
    """Carrier and both sidebands of the differential output, checked for 0 dBm."""
    time, (outp, outn) = read_wrdata(path, 3)
    output = outp - outn
    carrier = tone(time, output, start, stop, CARRIER)
    lower = tone(time, output, start, stop, CARRIER - frequency)
    upper = tone(time, output, start, stop, CARRIER + frequency)
    pout = dbm(carrier)
    if abs(pout - TARGET_DBM) > LEVEL_TOLERANCE_DB:
        raise MeasureError(f"{path}: output level {pout:.3f} dBm is more than "
                           f"{LEVEL_TOLERANCE_DB} dB from {TARGET_DBM} dBm")
    return carrier, lower, upper


def modulation(carrier, lower, upper):
    """Amplitude and phase modulation indices behind the two sidebands."""
    return abs(upper / carrier + np.conj(lower / carrier)), abs(upper / carrier - np.conj(lower / carrier))


def sideband_dbc(carrier, lower, upper):
    return float(20 * np.log10(max(abs(lower), abs(upper)) / abs(carrier)))


def measure(argv):
    folder, path = locate(argv, "supply_tone.txt")
    start, stop = read_window(folder)
    carrier, lower, upper = sidebands(path, start, stop, read_tone(folder))
    amplitude, _ = modulation(carrier, lower, upper)
    return {
        "sideband_dbc": sideband_dbc(carrier, lower, upper),
        "pout_dbm": dbm(carrier),
        "vdd_sensitivity_db_per_v": float(20 / math.log(10) * amplitude / TONE_PEAK_V),
    }


if __name__ == "__main__":
    run(measure)
