"""Output 1 dB compression point from a transient with the input stepped."""

import numpy as np

from waveform import (MeasureError, dbm, locate, read_table, read_wrdata, require_whole_cycles,
                      run, tone)


def measure(argv):
    folder, path = locate(argv, "compression.txt")
    time, (outp, outn) = read_wrdata(path, 3)
    steps = read_table(folder / "steps.txt", 3)
    if len(steps) < 2:
        raise MeasureError(f"{folder / 'steps.txt'}: fewer than two steps")

    # output power of each step
    pin = steps[:, 2]
    pout = []
    for start, stop, _ in steps:
        require_whole_cycles(start, stop)
        pout.append(dbm(tone(time, outp - outn, start, stop)))
    order = np.argsort(pin)
    pin, pout = pin[order], np.array(pout)[order]

    # compression against the lowest step
    gain = pout - pin
    compression = gain[0] - gain
    beyond = np.nonzero(compression >= 1)[0]
    if len(beyond) == 0:
        raise MeasureError("no 1 dB compression within the sweep")

    # the first step past 1 dB and the one before it bracket the point
    upper = beyond[0]
    lower = upper - 1
    fraction = (1 - compression[lower]) / (compression[upper] - compression[lower])
    return {
        "op1db_dbm": float(pout[lower] + fraction * (pout[upper] - pout[lower])),
        "gain_ss_db": float(gain[0]),
    }


if __name__ == "__main__":
    run(measure)
