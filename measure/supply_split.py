"""Supply-tone sidebands with the tone on one supply path at a time.

Each path prints its larger sideband and the sidebands that its amplitude and
phase modulation alone would give (m / 2 for either), all in dBc. The phase of
the amplitude modulation is against the tone, which starts at the same time on
every path, so two paths whose phases differ by about 180 degrees cancel.
"""

import numpy as np

from sideband import modulation, sideband_dbc, sidebands
from waveform import MeasureError, locate, read_window, run

PATHS = {1: "rest", 2: "stage1_feed", 3: "output_tap", 4: "bias"}


def measure(argv):
    folder, _ = locate(argv, "window.txt")
    start, stop = read_window(folder)
    figures = {}
    for number, name in PATHS.items():
        path = folder / f"split_path{number}"
        if not path.is_file():
            raise MeasureError(f"{path}: missing")
        carrier, lower, upper = sidebands(path, start, stop)
        amplitude, phase = modulation(carrier, lower, upper)
        figures[f"{name}_dbc"] = sideband_dbc(carrier, lower, upper)
        figures[f"{name}_am_dbc"] = float(20 * np.log10(amplitude / 2))
        figures[f"{name}_pm_dbc"] = float(20 * np.log10(phase / 2))
        figures[f"{name}_am_phase_deg"] = float(np.degrees(np.angle(upper / carrier + np.conj(lower / carrier))))
    return figures


if __name__ == "__main__":
    run(measure)
