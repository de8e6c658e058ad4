"""Supply-tone sidebands around the carrier, relative to the carrier.

The deck levels the input for 0 dBm out before the tone run; a level more than
0.2 dB away fails, since the sidebands are judged at 0 dBm output.

The gain's sensitivity to vdd comes from the amplitude-modulation part of the
two sidebands. With complex amplitudes C, U and L at f0, f0 + ft and f0 - ft,
a gain (1 + m cos(2 pi ft t + theta)) gives U/C = L*/C* = m/2 e^(j theta),
and a phase modulation gives U/C = -L*/C*, so m = |U/C + (L/C)*|.
"""

import math

import numpy as np

from waveform import CARRIER, MeasureError, dbm, locate, read_window, read_wrdata, run, tone

TONE = 10e6
TONE_PEAK_V = 0.01
TARGET_DBM = 0.0
LEVEL_TOLERANCE_DB = 0.2


def measure(argv):
    folder, path = locate(argv, "supply_tone.txt")
    time, (outp, outn) = read_wrdata(path, 3)
    start, stop = read_window(folder)

    output = outp - outn
    carrier = tone(time, output, start, stop, CARRIER)
    lower = tone(time, output, start, stop, CARRIER - TONE)
    upper = tone(time, output, start, stop, CARRIER + TONE)
    pout = dbm(carrier)
    if abs(pout - TARGET_DBM) > LEVEL_TOLERANCE_DB:
        raise MeasureError(f"output level {pout:.3f} dBm is more than {LEVEL_TOLERANCE_DB} dB "
                           f"from {TARGET_DBM} dBm")

    modulation = abs(upper / carrier + np.conj(lower / carrier))
    return {
        "sideband_dbc": float(20 * np.log10(max(abs(lower), abs(upper)) / abs(carrier))),
        "pout_dbm": pout,
        "vdd_sensitivity_db_per_v": float(20 / math.log(10) * modulation / TONE_PEAK_V),
    }


if __name__ == "__main__":
    run(measure)
