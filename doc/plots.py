"""Datasheet curves from named runs: plots.py TOUCHSTONE_FOLDER RECORDS_FOLDER OUTPUT_FOLDER"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
import skrf  # noqa: E402

CORNERS = ["typ", "slow_hot", "slow_cold", "fast_cold"]


def records(folder):
    values = {}
    for line in (folder / "records.txt").read_text().splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def s21_plot(touchstone, output):
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    for code in range(4):
        network = skrf.Network(str(touchstone / f"gisvane_typ_code{code}.s2p"))
        band = (network.f > 1.5e9) & (network.f < 3.5e9)
        axes.plot(network.f[band] / 1e9, network.s_db[band, 1, 0], label=f"code {code}, typ")
    for corner in CORNERS[1:]:
        network = skrf.Network(str(touchstone / f"gisvane_{corner}_code3.s2p"))
        band = (network.f > 1.5e9) & (network.f < 3.5e9)
        axes.plot(network.f[band] / 1e9, network.s_db[band, 1, 0], ":", label=f"code 3, {corner}")
    axes.axvline(2.44, color="grey", linewidth=0.8)
    axes.axhline(12, color="red", linewidth=0.8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|S21| (dB)")
    axes.set_title("S21, extracted core", fontsize=10)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output / "s21_codes.png")


def am_plot(folder, output):
    table = np.loadtxt(folder / "am_curves.txt")
    values = records(folder)
    figure, (amplitude, phase) = plt.subplots(1, 2, figsize=(8, 3.4), dpi=100)
    for code in range(4):
        rows = table[table[:, 0] == code]
        amplitude.plot(rows[:, 1], rows[:, 2], label=f"code {code}")
        phase.plot(rows[:, 1], rows[:, 3], label=f"code {code}")
    amplitude.axhline(values["transistor_op1db_code3_dbm"], color="black", linestyle="--", linewidth=0.8,
                      label="transistors, 1 dB point, code 3")
    amplitude.axhline(values["transistor_op1db_code0_dbm"], color="grey", linestyle="--", linewidth=0.8,
                      label="transistors, 1 dB point, code 0")
    amplitude.set_xlabel("available input (dBm)")
    amplitude.set_ylabel("output (dBm)")
    phase.set_xlabel("available input (dBm)")
    phase.set_ylabel("phase shift (deg)")
    amplitude.set_title("AM-AM, model at typ", fontsize=10)
    phase.set_title("AM-PM, model at typ", fontsize=10)
    amplitude.legend(fontsize=7)
    for axes in (amplitude, phase):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output / "am_curves.png")


def sideband_plot(folder, output):
    table = np.loadtxt(folder / "sidebands.txt")
    values = records(folder)
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    axes.semilogx(table[:, 0], np.maximum(table[:, 1], table[:, 2]), "o-", label="model, typ")
    tones = (1, 10, 50)
    axes.semilogx([tone * 1e6 for tone in tones],
                  [values[f"transistor_sideband_{tone}mhz_dbc"] for tone in tones], "s", color="black",
                  label="transistors, typ")
    axes.axhline(-40, color="red", linewidth=0.8, label="limit")
    axes.axhline(-50, color="red", linewidth=0.8, linestyle=":", label="stretch")
    axes.set_xlabel("tone frequency (Hz)")
    axes.set_ylabel("larger sideband (dBc)")
    axes.set_title("10 mV on vdd, 0 dBm out, code 3", fontsize=10)
    axes.set_ylim(-60, -30)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(output / "sidebands.png")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    touchstone, folder, output = map(Path, sys.argv[1:])
    s21_plot(touchstone, output)
    am_plot(folder, output)
    sideband_plot(folder, output)
