"""Off and standby figures from the standby bench: burst mode from en low to ready and after."""

import numpy as np

from burst import first_rise, settled
from waveform import MeasureError, locate, read_settings, read_wrdata, run


def measure(argv):
    folder, path = locate(argv, "standby.txt")
    times = read_settings(folder / "standby_times.txt", ("t_en", "clk_period", "clk_start", "vdd"))
    time, (supply, vdd1, vb1, vb2, ready) = read_wrdata(path, 6, repeats=True)
    t_en, t_end = times["t_en"], time[-1]

    # ngspice gives the current into the source's positive terminal
    current = -supply
    ready_time = first_rise(time, ready, times["vdd"] / 2, t_en)
    if ready_time > t_end - 16 * times["clk_period"]:
        raise MeasureError(f"ready rises at {ready_time:g} s, too late to read the settled standby")

    figures = {"off_current_ua": settled(time, current, times, t_en) * 1e6,
               "standby_current_ma": settled(time, current, times, t_end) * 1e3,
               "ready_us": (ready_time - t_en) * 1e6,
               "vdd1_standby_v": settled(time, vdd1, times, t_end),
               "vdd1_peak_v": float(np.max(vdd1))}
    for name, net in (("vb1", vb1), ("vb2", vb2)):
        figures[f"{name}_ready_mv"] = abs(np.interp(ready_time, time, net) - settled(time, net, times, t_end)) * 1e3
    return figures


if __name__ == "__main__":
    run(measure)
