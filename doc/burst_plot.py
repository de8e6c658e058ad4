"""Datasheet plot of one burst from a burst deck run: burst_plot.py RUN_FOLDER OUTPUT_PNG LABEL"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
import burst  # noqa: E402
from waveform import dbm, read_wrdata  # noqa: E402


def plot(folder, output, label):
    times, windows = burst.read_times(folder / "burst_times.txt")
    time, (out_p, out_n, supply, vdd1, _, _, _) = read_wrdata(folder / "burst.txt", 8, repeats=True)
    measured = times["measured_cycles"]
    t_tx, t_off = times["t_tx"], times["t_tx_off"]

    # carrier windows of the code-3 burst
    names = ["settle3", "final3", "off3"]
    chosen = [*windows["ramp"], *(windows[name] for name in names)]
    centres = np.array([burst.window_centre(window, measured) for window in chosen])
    levels = [dbm(burst.window_amplitude(time, out_p - out_n, window, measured)) for window in chosen]

    # supply current by clk period
    period = times["clk_period"]
    start = burst.clock_edge(times, t_tx - 1e-6)
    starts, means = burst.period_means(time, -supply, start, burst.clock_edge(times, t_off + 4.5e-6), period)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.6), dpi=100, sharex=True)
    top.plot((centres - t_tx) * 1e6, levels, "o-", markersize=4)
    top.set_ylabel("output (dBm)")
    top.set_title(f"One burst at code 3, {label}", fontsize=10)
    top.grid(alpha=0.3)

    bottom.step((starts - t_tx) * 1e6, means * 1e3, where="post", label="supply current")
    bottom.set_ylabel("supply current (mA)")
    bottom.set_xlabel("time from tx rising (us)")
    bottom.grid(alpha=0.3)
    right = bottom.twinx()
    inside = (time >= start) & (time <= t_off + 4.5e-6)
    right.plot((time[inside] - t_tx) * 1e6, vdd1[inside], color="tab:orange", linewidth=0.8, label="vdd1")
    right.set_ylabel("vdd1 (V)")
    for axes in (top, bottom):
        axes.axvline((t_off - t_tx) * 1e6, color="grey", linewidth=0.8)
    lines = bottom.get_legend_handles_labels()[0] + right.get_legend_handles_labels()[0]
    bottom.legend(lines, ["supply current", "vdd1"], fontsize=7, loc="center right")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: burst_plot.py RUN_FOLDER OUTPUT_PNG LABEL")
    plot(Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3])
