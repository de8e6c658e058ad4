"""Output 1 dB compression point and drain peaks from a transient with the input stepped."""

import numpy as np

from waveform import (MeasureError, dbm, locate, read_table, read_wrdata, require_whole_cycles,
                      run, tone)


# maximum drain-source voltage of the kit's lv and hv model cards
STAGE1_MAX_V = 1.5
STAGE2_MAX_V = 3.3


def step_peaks(folder, steps):
    """Highest stage-1 and stage-2 drain voltage within each step, in time order."""
    time, (d1p, d1n, d2p, d2n) = read_wrdata(folder / "drains.txt", 5)
    stage1 = np.maximum(d1p, d1n)
    stage2 = np.maximum(d2p, d2n)
    peaks = []
    begin = time[0]
    for _, stop, _ in steps:
        inside = (time >= begin) & (time <= stop)
        if stop > time[-1] or not np.any(inside):
            raise MeasureError(f"step ending at {stop:g} s is outside drains.txt")
        peaks.append((stage1[inside].max(), stage2[inside].max()))
        begin = stop
    return np.array(peaks)


def crossing(pin, peak, limit):
    """Input power where a rising peak first reaches its limit, or None."""
    above = np.nonzero(peak >= limit)[0]
    if len(above) == 0:
        return None
    upper = above[0]
    if upper == 0:
        return float(pin[0])
    lower = upper - 1
    return float(pin[lower] + (limit - peak[lower]) / (peak[upper] - peak[lower]) * (pin[upper] - pin[lower]))


def measure(argv):
    folder, path = locate(argv, "compression.txt")
    time, (outp, outn) = read_wrdata(path, 3)
    steps = read_table(folder / "steps.txt", 3)
    if len(steps) < 2:
        raise MeasureError(f"{folder / 'steps.txt'}: fewer than two steps")

    # output power and drain peaks of each step
    steps = steps[np.argsort(steps[:, 1])]
    peaks = step_peaks(folder, steps)
    pin = steps[:, 2]
    pout = []
    for start, stop, _ in steps:
        require_whole_cycles(start, stop)
        pout.append(dbm(tone(time, outp - outn, start, stop)))
    order = np.argsort(pin)
    pin, pout, peaks = pin[order], np.array(pout)[order], peaks[order]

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

    # drain peaks up to the 1 dB point
    at_point = peaks[lower] + fraction * (peaks[upper] - peaks[lower])
    stage1_peak, stage2_peak = np.maximum(peaks[: lower + 1].max(axis=0), at_point)

    # The absolute maximum input is where the first device reaches its limit.
    limits = [crossing(pin, peaks[:, 0], STAGE1_MAX_V), crossing(pin, peaks[:, 1], STAGE2_MAX_V)]
    limits = [value for value in limits if value is not None]
    if not limits:
        raise MeasureError("no drain reaches its maximum voltage within the sweep")
    return {
        "op1db_dbm": float(pout[lower] + fraction * (pout[upper] - pout[lower])),
        "gain_ss_db": float(gain[0]),
        "stage1_peak_v": float(stage1_peak),
        "stage2_peak_v": float(stage2_peak),
        "max_input_dbm": min(limits),
    }


if __name__ == "__main__":
    run(measure)
