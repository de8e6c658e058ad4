import numpy as np
import pytest

import burst
from helpers import CARRIER, call, write_wrdata

PERIOD = 62.5e-9
CLK_START = 18.12e-6
T_STATIC_EN = 0.1e-6
T_GAIN0 = 17e-6
T_STATIC_OFF = 18.1e-6
T_EN = 19e-6
T_TX = 32e-6
T_OFF = 39.5e-6
T_TX0 = 43.7e-6
T_OFF0 = 49.2e-6
T_STOP = 53.3e-6
READY = 31.1e-6
LEAD, MEASURED = 15, 8
RAMP_LEAD = 16
RAMP_WINDOWS = T_TX + 2.1e-6 + 0.25e-6 * np.arange(5)
WINDOWS = {"static3": T_GAIN0 - 50e-9, "static0_early": T_GAIN0 + 0.5e-6, "static0": T_STATIC_OFF - 50e-9,
           "settle3": T_TX + 4e-6, "final3": T_OFF - 50e-9, "off3": T_OFF + 4e-6,
           "settle0": T_TX0 + 4e-6, "final0": T_OFF0 - 50e-9, "off0": T_OFF0 + 4e-6}
FINAL3, FINAL0 = 0.4, 0.04

# static turn-on: 29 mA reached 3.2 us after en, within 1 % from 4.5 us; vdd1 dips to 0.80 V
STATIC_A = 29e-3
STATIC_SETTLED = T_STATIC_EN + 4.5e-6

# supply current: 2 uA off, 0.5 mA standby, 22 steps of 1.25 mA with one of 2.5 mA
OFF_A, STANDBY_A = 2e-6, 0.5e-3
STEPS = [1.25e-3] * 21 + [2.5e-3]
FIRST_STEP = CLK_START + PERIOD * 223
FIRST_STEP0 = CLK_START + PERIOD * 411


def grid():
    """Coarse steps, 16 a clk period while clk runs, with 30 points a carrier cycle inside every
    window, and a point at each clk edge."""
    edges = CLK_START + PERIOD * np.arange(564)
    clk_grid = CLK_START + PERIOD / 16 * np.arange(int((T_STOP - CLK_START) / (PERIOD / 16)) + 1)
    pieces = [np.arange(0, CLK_START, 3.1e-9), clk_grid, edges, edges - 1e-12, [READY, READY - 1e-12]]
    for start in list(RAMP_WINDOWS):
        pieces.append(start + np.arange((RAMP_LEAD + MEASURED) * 30 + 1) / (30 * CARRIER))
    for start in WINDOWS.values():
        pieces.append(start + np.arange((LEAD + MEASURED) * 30 + 1) / (30 * CARRIER))
    time = np.unique(np.round(np.concatenate(pieces + [[T_STOP]]), 14))
    time = time[np.concatenate([[True], np.diff(time) > 1e-13])]
    return time[time <= T_STOP]


def supply_current(time, steps, steps0):
    rising = np.clip((time - T_STATIC_EN) / 3.2e-6, 0, 1) * STATIC_A
    static = np.where(time < STATIC_SETTLED, 0.9 * rising, STATIC_A)
    level = np.where(time < T_STATIC_OFF, static, np.where(time < T_EN, OFF_A, STANDBY_A))
    for first, sizes in ((FIRST_STEP, steps), (FIRST_STEP0, steps0)):
        for index, size in enumerate(sizes):
            up = first + index * PERIOD
            down = first + (index + 120) * PERIOD
            # the grid's times are rounded to 10 fs
            level = level + np.where((time >= up - 1e-14) & (time < down - 1e-14), size, 0)
    # clk spikes that average to nothing over each period
    return level + np.where(time >= CLK_START, 1e-3 * np.sin(2 * np.pi * (time - CLK_START) / PERIOD), 0)


def envelope(time, static_db, static0_drift_db):
    """Code 3: group steps from 2.2 us after tx, settle window 0.3 dB low, off 60 dB down.
    Code 0: on from 1.6 us after tx, settle window 0.1 dB high, off 50 dB down."""
    level = np.zeros_like(time)
    for index, size in enumerate([1, 1, 2, 4]):
        level = level + np.where((time >= T_TX + 2.2e-6 + index * 0.25e-6) & (time < T_OFF), size / 8 * FINAL3, 0)
    level = np.where((time >= T_OFF) & (time < T_TX0), FINAL3 * 1e-3, level)
    level = np.where(time >= T_TX0 + 1.6e-6, FINAL0, level)
    level = np.where(time >= T_OFF0, FINAL0 * 10 ** (-50 / 20), level)
    for name, db in (("settle3", -0.3), ("settle0", 0.1)):
        inside = (time >= WINDOWS[name]) & (time < WINDOWS[name] + 30e-9)
        level = np.where(inside, level * 10 ** (db / 20), level)
    static3 = FINAL3 * 10 ** (-static_db / 20)
    static0 = FINAL0 * 10 ** (0.04 / 20)
    level = np.where(time < T_GAIN0, static3, level)
    level = np.where((time >= T_GAIN0) & (time < T_STATIC_OFF), static0, level)
    early = (time >= WINDOWS["static0_early"]) & (time < WINDOWS["static0_early"] + 30e-9)
    return np.where(early, static0 * 10 ** (-static0_drift_db / 20), level)


def write_run(folder, vdd1_dips=(-0.03, 0.02), vdd1_dip0=0.0, static_db=-0.05, static0_drift_db=0.01,
              times_text=None, ready_at=READY, steps=STEPS, steps0=STEPS, stop=T_STOP):
    time = grid()
    time = time[time <= stop]
    output = envelope(time, static_db, static0_drift_db) * np.cos(2 * np.pi * CARRIER * time + 0.4)

    # vdd1 at 0.87 V, with dips of known sign inside the burst spans; in the static turn-on
    # it reaches 0.87 V 2 us after en, then dips to 0.80 V
    vdd1 = np.full_like(time, 0.87)
    vdd1 = np.where(time < T_STATIC_EN + 2e-6, 0.87 * np.clip((time - T_STATIC_EN) / 2e-6, 0, 1), vdd1)
    vdd1 = np.where((time > T_STATIC_EN + 2.5e-6) & (time < T_STATIC_EN + 2.6e-6), 0.80, vdd1)
    vdd1 = vdd1 + np.where((time > T_TX + 1e-6) & (time < T_TX + 1.1e-6), vdd1_dips[0], 0)
    vdd1 = vdd1 + np.where((time > T_OFF + 0.5e-6) & (time < T_OFF + 0.6e-6), vdd1_dips[1], 0)
    vdd1 = vdd1 + np.where((time > T_TX0 + 1e-6) & (time < T_TX0 + 1.1e-6), vdd1_dip0, 0)

    # vb1 1.5 mV above its standby value at ready, then 3 mV below its on value at tx + 4 us,
    # and 1 mV below it at the second burst
    vb1 = np.where(time < ready_at + 0.2e-6, 0.4515, 0.45)
    vb1 = np.where((time >= T_TX) & (time < T_TX + 4.05e-6), 0.477, vb1)
    vb1 = np.where((time >= T_TX + 4.05e-6) & (time < T_TX0), 0.48, vb1)
    vb1 = np.where((time >= T_TX0) & (time < T_TX0 + 4.05e-6), 0.469, vb1)
    vb1 = np.where(time >= T_TX0 + 4.05e-6, 0.47, vb1)
    vb2 = np.full_like(time, 0.7)
    ready = np.where(time >= ready_at, 1.2, 0.0)
    write_wrdata(folder / "burst.txt", time,
                 [0.6 + output / 2, 0.6 - output / 2, -supply_current(time, steps, steps0), vdd1, vb1, vb2,
                  ready],
                 ["v(out_p)", "v(out_n)", "i(vdd)", "v(vdd1)", "v(vb1)", "v(vb2)", "v(ready)"])

    if times_text is None:
        lines = [f"t_static_en {T_STATIC_EN}", f"t_gain0 {T_GAIN0}", f"t_static_off {T_STATIC_OFF}", f"t_en {T_EN}", f"t_tx {T_TX}",
                 f"t_tx_off {T_OFF}", f"t_tx0 {T_TX0}", f"t_tx0_off {T_OFF0}", f"clk_period {PERIOD}",
                 f"clk_start {CLK_START}", f"measured_cycles {MEASURED}", "vdd 1.2"]
        lines += [f"window {name} {start:.10e} {LEAD}" for name, start in list(WINDOWS.items())[:3]]
        lines += [f"window ramp {start:.10e} {RAMP_LEAD}" for start in RAMP_WINDOWS]
        lines += [f"window {name} {start:.10e} {LEAD}" for name, start in list(WINDOWS.items())[3:]]
        times_text = "\n".join(lines) + "\n"
    (folder / "burst_times.txt").write_text(times_text)


def test_known_burst(tmp_path):
    write_run(tmp_path)
    figures = call(burst, tmp_path).figures
    assert figures["static_current_ma"] == pytest.approx(29.0, abs=0.001)
    assert figures["en_turn_on_us"] == pytest.approx(4.5, abs=PERIOD * 1e6 + 1e-6)
    assert figures["vdd1_static_low_v"] == pytest.approx(0.80, abs=1e-6)
    assert figures["standby_current_ma"] == pytest.approx(0.5, abs=0.001)
    on = (STANDBY_A + sum(STEPS)) * 1e3
    assert figures["on3_current_ma"] == pytest.approx(on, abs=0.001)
    assert figures["on0_current_ma"] == pytest.approx(on, abs=0.001)
    assert figures["ready_us"] == pytest.approx(12.1, abs=0.001)
    assert figures["vb1_ready_mv"] == pytest.approx(1.5, abs=0.01)
    assert figures["vb1_burst3_mv"] == pytest.approx(3.0, abs=0.01)
    assert figures["vb1_burst0_mv"] == pytest.approx(1.0, abs=0.01)
    assert figures["vb1_burst_mv"] == pytest.approx(3.0, abs=0.01)
    assert figures["vb2_ready_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["clk_step_ma"] == pytest.approx(2.5, abs=0.01)

    # 10 % of the rise is reached within the third step, 90 % within the 21st
    for code in (3, 0):
        assert 15 * PERIOD * 1e6 < figures[f"rise{code}_us"] < 20 * PERIOD * 1e6
        assert 15 * PERIOD * 1e6 < figures[f"fall{code}_us"] < 20 * PERIOD * 1e6
    assert figures["vdd1_deviation3_mv"] == pytest.approx(30.0, abs=0.01)
    assert figures["vdd1_deviation0_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["vdd1_deviation_mv"] == pytest.approx(30.0, abs=0.01)
    assert figures["vdd1_peak_v"] == pytest.approx(0.89, abs=1e-6)
    assert figures["settle3_db"] == pytest.approx(-0.3, abs=0.01)
    assert figures["settle0_db"] == pytest.approx(0.1, abs=0.01)
    assert figures["match3_db"] == pytest.approx(-0.05, abs=0.005)
    assert figures["match0_db"] == pytest.approx(-0.04, abs=0.005)
    assert figures["static0_drift_db"] == pytest.approx(0.01, abs=0.002)
    assert figures["off3_db"] == pytest.approx(-60.0, abs=0.1)
    assert figures["off0_db"] == pytest.approx(-50.0, abs=0.1)

    # 10 % is crossed after the first group step, 90 % after the last one
    assert 2.3 - 0.13 < figures["output_start_us"] < 2.3 + 0.13
    assert figures["ramp_output_us"] == pytest.approx(0.75, abs=0.13)

    # settled from the ramp window after the last group step on, at its centre
    assert figures["settling_us"] == pytest.approx(3.1 + (RAMP_LEAD + MEASURED / 2) / CARRIER * 1e6, abs=1e-6)


def test_deviation_in_both_orders_and_bursts(tmp_path):
    write_run(tmp_path, vdd1_dips=(0.02, -0.04))
    assert call(burst, tmp_path).figures["vdd1_deviation_mv"] == pytest.approx(40.0, abs=0.01)
    write_run(tmp_path, vdd1_dip0=-0.06)
    figures = call(burst, tmp_path).figures
    assert figures["vdd1_deviation_mv"] == pytest.approx(60.0, abs=0.01)
    assert figures["vdd1_deviation3_mv"] == pytest.approx(30.0, abs=0.01)


def test_largest_step_in_either_direction_and_burst(tmp_path):
    write_run(tmp_path, steps=[2.5e-3] + [1.25e-3] * 21)
    assert call(burst, tmp_path).figures["clk_step_ma"] == pytest.approx(2.5, abs=0.01)
    write_run(tmp_path, steps0=[1.25e-3] * 10 + [4e-3] + [1.25e-3] * 11)
    figures = call(burst, tmp_path).figures
    assert figures["clk_step_ma"] == pytest.approx(4.0, abs=0.01)
    assert figures["clk_step3_ma"] == pytest.approx(2.5, abs=0.01)


def test_match_sign(tmp_path):
    write_run(tmp_path, static_db=0.08)
    assert call(burst, tmp_path).figures["match3_db"] == pytest.approx(0.08, abs=0.005)


def test_ready_after_tx_fails(tmp_path):
    write_run(tmp_path, ready_at=T_TX + 0.1e-6)
    result = call(burst, tmp_path)
    assert result.code != 0 and not result.stdout and "ready" in result.stderr


@pytest.mark.parametrize("damage", ["missing key", "repeated key", "unknown key", "not a number",
                                    "one ramp window", "missing window", "repeated window", "out of order"])
def test_bad_times_fail(tmp_path, damage):
    write_run(tmp_path)
    lines = (tmp_path / "burst_times.txt").read_text().splitlines()
    if damage == "missing key":
        lines = [line for line in lines if not line.startswith("t_tx ")]
    elif damage == "repeated key":
        lines.append(f"t_en {T_EN}")
    elif damage == "unknown key":
        lines.append("t_rx 1e-6")
    elif damage == "not a number":
        lines = [line.replace(f"t_tx_off {T_OFF}", "t_tx_off late") for line in lines]
    elif damage == "one ramp window":
        lines = [line for line in lines if not line.startswith("window ramp")] + ["window ramp 3.41e-05 16"]
    elif damage == "missing window":
        lines = [line for line in lines if not line.startswith("window final0 ")]
    elif damage == "repeated window":
        lines.append(f"window settle3 {T_TX + 4e-6} 15")
    else:
        lines = [line.replace(f"t_tx0 {T_TX0}", "t_tx0 3.5e-05") for line in lines]
    (tmp_path / "burst_times.txt").write_text("\n".join(lines) + "\n")
    result = call(burst, tmp_path)
    assert result.code != 0 and not result.stdout and "burst_times.txt" in result.stderr


@pytest.mark.parametrize("damage", ["missing column", "short run", "no static settling"])
def test_bad_waves_fail(tmp_path, damage):
    if damage == "short run":
        write_run(tmp_path, stop=52e-6)
    elif damage == "no static settling":
        write_run(tmp_path)
        times = (tmp_path / "burst_times.txt").read_text().replace(f"t_static_en {T_STATIC_EN}",
                                                                   "t_static_en 1.65e-05")
        (tmp_path / "burst_times.txt").write_text(times)
    else:
        write_run(tmp_path)
        path = tmp_path / "burst.txt"
        lines = [" ".join(line.split()[:7]) for line in path.read_text().splitlines()]
        path.write_text("\n".join(lines) + "\n")
    result = call(burst, tmp_path)
    assert result.code != 0 and not result.stdout


@pytest.mark.parametrize("points, settled", [
    ([(1.0, 0.01), (2.0, 0.9), (3.0, 1.02), (4.0, 0.99)], 3.0),
    ([(1.0, 1.0), (2.0, 0.5), (3.0, 1.0)], 3.0),
    ([(1.0, 1.0), (2.0, 1.0)], 1.0),
    ([(1.0, 0.5), (2.0, 1.0), (3.0, 0.9)], None),
    ([(1.0, 0.0), (2.0, 1.0)], 2.0),
])
def test_settling_time(points, settled):
    assert burst.settling_time(points) == settled
