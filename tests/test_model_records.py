import importlib.util

import numpy as np
import pytest

from helpers import ROOT
from waveform import MeasureError

spec = importlib.util.spec_from_file_location("model_records", ROOT / "scripts/model_records.py")
model_records = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_records)


def write_run(folder, tone, sideband=-52.0):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "tone.txt").write_text(f"{tone:g}\n")
    (folder / "post.log").write_text(f"sideband_dbc = {sideband:.6f}\npout_dbm = 0.001000\n")
    return folder / "post.log"


def test_transistor_sideband(tmp_path):
    log = write_run(tmp_path / "run", 10e6, sideband=-51.25)
    assert model_records.transistor_sideband(log, 10e6) == pytest.approx(-51.25)


def test_transistor_sideband_of_another_tone(tmp_path):
    log = write_run(tmp_path / "run", 50e6)
    with pytest.raises(MeasureError, match="not 1e\\+07 Hz"):
        model_records.transistor_sideband(log, 10e6)


def test_transistor_sideband_needs_tone_file(tmp_path):
    log = write_run(tmp_path / "run", 10e6)
    (tmp_path / "run/tone.txt").unlink()
    with pytest.raises(OSError):
        model_records.transistor_sideband(log, 10e6)


def test_transistor_sideband_needs_figure(tmp_path):
    log = write_run(tmp_path / "run", 10e6)
    log.write_text("pout_dbm = 0.001000\n")
    with pytest.raises(MeasureError, match="no figure sideband_dbc"):
        model_records.transistor_sideband(log, 10e6)


def table():
    # the larger sideband is the lower one at 1 and 50 MHz and the upper one at 10 MHz
    return np.array([[1e5, -47.0, -48.0], [1e6, -49.5, -50.5], [1e7, -52.0, -51.0], [5e7, -53.2, -53.6]])


def test_tone_rows_take_larger_sideband():
    lines = model_records.tone_rows(table(), [-49.0, -52.0, -53.5])
    assert lines == ["model_sideband_1mhz_dbc = -49.500", "transistor_sideband_1mhz_dbc = -49.000",
                     "sideband_1mhz_difference_db = -0.500",
                     "model_sideband_10mhz_dbc = -51.000", "transistor_sideband_10mhz_dbc = -52.000",
                     "sideband_10mhz_difference_db = 1.000",
                     "model_sideband_50mhz_dbc = -53.200", "transistor_sideband_50mhz_dbc = -53.500",
                     "sideband_50mhz_difference_db = 0.300"]


def test_tone_rows_need_each_tone():
    with pytest.raises(MeasureError, match="no tone at 5e\\+07 Hz"):
        model_records.tone_rows(table()[:3], [-49.0, -52.0, -53.5])
