import math

import numpy as np
import pytest

import supply_split
from helpers import CARRIER, call, dbm_to_amplitude, uneven_time, write_wrdata

TONE = 10e6
START = 10e-9
STOP = 110e-9
AMPLITUDE = dbm_to_amplitude(0.0)


def modulated(am_index, am_phase, pm_index):
    def output(time):
        envelope = 1 + am_index * np.cos(2 * np.pi * TONE * time + am_phase)
        phase = pm_index * np.cos(2 * np.pi * TONE * time)
        return AMPLITUDE * envelope * np.cos(2 * np.pi * CARRIER * time + phase)
    return output


def write_paths(folder, outputs, skip=None):
    time = uneven_time(STOP + 5e-9)
    for number, output in enumerate(outputs, 1):
        if number != skip:
            write_wrdata(folder / f"split_path{number}", time, [0.6 + output(time) / 2, 0.6 - output(time) / 2],
                         ["v(outp)", "v(outn)"])
    (folder / "window.txt").write_text(f"{START:.10e} {STOP:.10e}\n")


PATHS = [modulated(0.02, 0.7, 1e-4), modulated(1e-4, 0.0, 0.01), modulated(0.004, 0.7 + math.pi, 1e-4),
         modulated(0.001, -1.0, 0.002)]


def test_each_path_alone(tmp_path):
    write_paths(tmp_path, PATHS)
    result = call(supply_split, tmp_path)
    assert result["rest_am_dbc"] == pytest.approx(20 * math.log10(0.01), abs=0.02)
    assert result["rest_dbc"] == pytest.approx(20 * math.log10(0.01), abs=0.05)
    assert result["stage1_feed_pm_dbc"] == pytest.approx(20 * math.log10(0.005), abs=0.02)
    assert result["stage1_feed_am_dbc"] < -70
    assert result["output_tap_am_dbc"] == pytest.approx(20 * math.log10(0.002), abs=0.02)
    assert result["bias_pm_dbc"] == pytest.approx(20 * math.log10(0.001), abs=0.05)

    # opposite amplitude modulation reads 180 degrees apart
    difference = result["output_tap_am_phase_deg"] - result["rest_am_phase_deg"]
    assert abs(math.remainder(difference, 360)) == pytest.approx(180, abs=0.5)
    assert result["rest_am_phase_deg"] == pytest.approx(math.degrees(0.7), abs=0.5)


def test_missing_path_fails(tmp_path):
    write_paths(tmp_path, PATHS, skip=3)
    result = call(supply_split, tmp_path)
    assert result.code != 0 and "split_path3" in result.stderr


def test_path_off_level_fails(tmp_path):
    paths = list(PATHS)
    paths[1] = lambda time: 1.1 * modulated(1e-4, 0.0, 0.01)(time)
    write_paths(tmp_path, paths)
    result = call(supply_split, tmp_path)
    assert result.code != 0 and "more than 0.2 dB" in result.stderr
