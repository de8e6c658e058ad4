import math

import numpy as np
import pytest

import sideband
from helpers import CARRIER, call, command, dbm_to_amplitude, uneven_time, write_wrdata

TONE = 10e6
START = 20e-9
STOP = 320e-9
AMPLITUDE = dbm_to_amplitude(0.0)


def write_output(folder, output, window=(START, STOP), tail=10e-9, tone=TONE):
    time = uneven_time(window[1] + tail)
    supply = 0.01 * np.sin(2 * np.pi * tone * time)
    write_wrdata(folder / "supply_tone.txt", time,
                 [0.6 + supply + output(time) / 2, 0.6 + supply - output(time) / 2],
                 ["v(outp)", "v(outn)"])
    (folder / "window.txt").write_text(f"{window[0]:.10e} {window[1]:.10e}\n")
    (folder / "tone.txt").write_text(f"{tone:g}\n")


def am(index, tone=TONE):
    def output(time):
        envelope = 1 + index * np.cos(2 * np.pi * tone * time + 0.7)
        return AMPLITUDE * envelope * np.cos(2 * np.pi * CARRIER * time)
    return output


def three_tones(lower, upper):
    def output(time):
        return AMPLITUDE * (np.cos(2 * np.pi * CARRIER * time)
                            + lower * np.cos(2 * np.pi * (CARRIER - TONE) * time + 1.1)
                            + upper * np.cos(2 * np.pi * (CARRIER + TONE) * time - 0.4))
    return output


@pytest.mark.parametrize("index", [0.02, 0.002])
def test_am_sidebands(tmp_path, index):
    write_output(tmp_path, am(index))
    result = call(sideband, tmp_path)
    assert result["sideband_dbc"] == pytest.approx(20 * math.log10(index / 2), abs=0.01)
    assert result["pout_dbm"] == pytest.approx(0.0, abs=0.003)
    expected = 20 / math.log(10) * index / 0.01
    assert result["vdd_sensitivity_db_per_v"] == pytest.approx(expected, rel=0.01)


def pm(index):
    def output(time):
        phase = index * np.cos(2 * np.pi * TONE * time + 0.7)
        return AMPLITUDE * np.cos(2 * np.pi * CARRIER * time + phase)
    return output


def test_phase_modulation_has_no_gain_sensitivity(tmp_path):
    write_output(tmp_path, pm(0.02))
    result = call(sideband, tmp_path)
    assert result["sideband_dbc"] == pytest.approx(20 * math.log10(0.01), abs=0.01)
    assert result["vdd_sensitivity_db_per_v"] < 0.01


@pytest.mark.parametrize("level_db", [0.25, -0.25])
def test_output_level_off_target_fails(tmp_path, level_db):
    scale = 10 ** (level_db / 20)
    write_output(tmp_path, lambda time: scale * am(0.02)(time))
    result = call(sideband, tmp_path)
    assert result.code != 0 and not result.stdout and "dBm" in result.stderr


def test_output_level_inside_tolerance_passes(tmp_path):
    scale = 10 ** (0.15 / 20)
    write_output(tmp_path, lambda time: scale * am(0.02)(time))
    assert call(sideband, tmp_path)["pout_dbm"] == pytest.approx(0.15, abs=0.003)


@pytest.mark.parametrize("lower, upper", [(0.01, 0.003), (0.003, 0.01)])
def test_larger_sideband_is_taken(tmp_path, lower, upper):
    write_output(tmp_path, three_tones(lower, upper))
    assert call(sideband, tmp_path)["sideband_dbc"] == pytest.approx(-40.0, abs=0.01)


def test_window_that_is_not_coherent_is_used_as_given(tmp_path):
    window = (START, STOP + 1e-9)
    write_output(tmp_path, am(0.02), window)

    grid = np.linspace(*window, 400000, endpoint=False)
    signal = am(0.02)(grid)

    def level(frequency):
        return abs(2 * np.mean(signal * np.exp(-2j * np.pi * frequency * grid)))

    expected = 20 * math.log10(max(level(CARRIER - TONE), level(CARRIER + TONE)) / level(CARRIER))
    result = call(sideband, tmp_path)
    assert result["sideband_dbc"] == pytest.approx(expected, abs=0.01)
    assert abs(expected - 20 * math.log10(0.01)) > 0.5


@pytest.mark.parametrize("tone", [1e6, 50e6])
def test_tone_of_the_run(tmp_path, tone):
    # the window, 1 us, holds whole periods of both tones
    write_output(tmp_path, am(0.02, tone), (START, START + 1e-6), tone=tone)
    result = call(sideband, tmp_path)
    assert result["sideband_dbc"] == pytest.approx(20 * math.log10(0.01), abs=0.01)
    assert result["vdd_sensitivity_db_per_v"] == pytest.approx(20 / math.log(10) * 0.02 / 0.01, rel=0.01)


def test_tone_other_than_the_run_misses_sidebands(tmp_path):
    write_output(tmp_path, am(0.02, 1e6), (START, START + 1e-6), tone=1e6)
    (tmp_path / "tone.txt").write_text("2e6\n")
    assert call(sideband, tmp_path)["sideband_dbc"] < -80


@pytest.mark.parametrize("text", ["0\n", "1e7 2e7\n", "ten\n"])
def test_garbled_tone_fails(tmp_path, text):
    write_output(tmp_path, am(0.02))
    (tmp_path / "tone.txt").write_text(text)
    result = call(sideband, tmp_path)
    assert result.code != 0 and not result.stdout and "tone.txt" in result.stderr


@pytest.mark.parametrize("start, stop, frequency", [(10e-9, 310e-9, 10e6), (10e-9, 1.01e-6, 1e6), (10e-9, 310e-9, 50e6)])
def test_whole_periods(start, stop, frequency):
    sideband.require_whole_periods(start, stop, frequency)


@pytest.mark.parametrize("start, stop, frequency, message", [
    (10e-9, 110e-9, 1e6, "periods"),
    (10e-9, 80e-9, 50e6, "periods"),
    (10e-9, 310.2e-9, 10e6, "carrier cycles"),
])
def test_window_not_whole_periods(start, stop, frequency, message):
    with pytest.raises(sideband.MeasureError, match=message):
        sideband.require_whole_periods(start, stop, frequency)


@pytest.mark.parametrize("missing", ["supply_tone.txt", "window.txt", "tone.txt"])
def test_missing_file_fails(tmp_path, missing):
    write_output(tmp_path, am(0.02))
    (tmp_path / missing).unlink()
    result = call(sideband, tmp_path)
    assert result.code != 0 and not result.stdout and missing in result.stderr


def test_reversed_window_fails(tmp_path):
    write_output(tmp_path, am(0.02), (STOP, START), tail=STOP - START)
    result = call(sideband, tmp_path)
    assert result.code != 0 and not result.stdout and "t_start < t_stop" in result.stderr


def test_window_past_the_data_fails(tmp_path):
    write_output(tmp_path, am(0.02), tail=-20e-9)
    result = call(sideband, tmp_path)
    assert result.code != 0 and not result.stdout and "outside" in result.stderr


def test_command_line(tmp_path):
    write_output(tmp_path, am(0.02))
    result = command("sideband", tmp_path)
    assert set(result.figures) == {"sideband_dbc", "pout_dbm", "vdd_sensitivity_db_per_v"}
    assert result["sideband_dbc"] == pytest.approx(-40.0, abs=0.01)

    (tmp_path / "window.txt").write_text("2e-08\n")
    result = command("sideband", tmp_path)
    assert result.code != 0 and not result.stdout and "window.txt" in result.stderr
