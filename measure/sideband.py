"""Supply-tone sidebands around the carrier, relative to the carrier."""

import numpy as np

from waveform import CARRIER, dbm, locate, read_window, read_wrdata, run, tone

TONE = 10e6


def measure(argv):
    folder, path = locate(argv, "supply_tone.txt")
    time, (outp, outn) = read_wrdata(path, 3)
    start, stop = read_window(folder)

    output = outp - outn
    carrier = abs(tone(time, output, start, stop, CARRIER))
    lower = abs(tone(time, output, start, stop, CARRIER - TONE))
    upper = abs(tone(time, output, start, stop, CARRIER + TONE))
    return {
        "sideband_dbc": float(20 * np.log10(max(lower, upper) / carrier)),
        "pout_dbm": dbm(carrier),
    }


if __name__ == "__main__":
    run(measure)
