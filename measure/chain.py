"""Gain and supply power from a transient of the whole circuit."""

import numpy as np

from waveform import (dbm, locate, read_settings, read_window, read_wrdata, require_whole_cycles,
                      resample, run, tone)


def measure(argv):
    folder, path = locate(argv, "chain.txt")
    time, (outp, outn, supply) = read_wrdata(path, 4)
    settings = read_settings(folder / "pin.txt", ("pin_dbm", "vdd"))
    start, stop = read_window(folder)
    require_whole_cycles(start, stop)

    # ngspice reports a source's current into its positive terminal, which is
    # negative while the supply delivers power
    _, current = resample(time, -supply, start, stop)
    return {
        "gain_db": dbm(tone(time, outp - outn, start, stop)) - settings["pin_dbm"],
        "power_mw": float(np.mean(current)) * settings["vdd"] * 1e3,
    }


if __name__ == "__main__":
    run(measure)
