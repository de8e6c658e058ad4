import numpy as np
import pytest

import standby
from helpers import call, write_wrdata

PERIOD = 62.5e-9
CLK_START = 20e-9
T_EN = 1e-6
READY = 13.1e-6
STOP = 14.6e-6


def write_run(folder, ready_at=READY, repeat=False, times_text=None):
    time = np.union1d(np.arange(0, STOP, 1.3e-9), [STOP, ready_at, ready_at - 1e-12])
    if repeat:
        time = np.sort(np.append(time, time[5000]))

    # 1.5 uA off, then 0.7 mA with clk spikes that average to nothing over a period
    current = np.where(time < T_EN, 1.5e-6, 0.7e-3)
    current = current + np.where(time < T_EN, 0, 0.2e-3) * np.sin(2 * np.pi * (time - CLK_START) / PERIOD)

    # vdd1 overshoots to 1.1 V before it settles at 0.9 V; vb1 2 mV off at ready, then 1 mV
    vdd1 = np.where(time < T_EN, 0.1, np.where(time < T_EN + 2e-6, 1.1, 0.9))
    vb1 = np.where(time < ready_at + 0.3e-6, 0.612, 0.611)
    vb2 = np.full_like(time, 0.75)
    ready = np.where(time >= ready_at, 1.2, 0.0)
    write_wrdata(folder / "standby.txt", time, [-current, vdd1, vb1, vb2, ready],
                 ["i(vdd)", "v(vdd1)", "v(vb1)", "v(vb2)", "v(ready)"])
    if times_text is None:
        times_text = f"t_en {T_EN}\nclk_period {PERIOD}\nclk_start {CLK_START}\nvdd 1.2\n"
    (folder / "standby_times.txt").write_text(times_text)


def test_known_standby(tmp_path):
    write_run(tmp_path)
    figures = call(standby, tmp_path).figures
    assert figures["off_current_ua"] == pytest.approx(1.5, abs=0.001)
    assert figures["standby_current_ma"] == pytest.approx(0.7, abs=0.001)
    assert figures["ready_us"] == pytest.approx(12.1, abs=0.001)
    assert figures["vdd1_standby_v"] == pytest.approx(0.9, abs=1e-6)
    assert figures["vdd1_peak_v"] == pytest.approx(1.1, abs=1e-6)
    assert figures["vb1_ready_mv"] == pytest.approx(1.0, abs=0.001)
    assert figures["vb2_ready_mv"] == pytest.approx(0.0, abs=0.001)


def test_repeated_time_is_read(tmp_path):
    write_run(tmp_path, repeat=True)
    assert call(standby, tmp_path).figures["standby_current_ma"] == pytest.approx(0.7, abs=0.001)


def test_late_ready_fails(tmp_path):
    write_run(tmp_path, ready_at=STOP - 0.5e-6)
    result = call(standby, tmp_path)
    assert result.code != 0 and not result.stdout and "ready" in result.stderr


def test_missing_time_key_fails(tmp_path):
    write_run(tmp_path, times_text=f"t_en {T_EN}\nclk_period {PERIOD}\nvdd 1.2\n")
    result = call(standby, tmp_path)
    assert result.code != 0 and not result.stdout and "clk_start" in result.stderr
