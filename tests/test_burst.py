import numpy as np
import pytest

import burst
from helpers import CARRIER, call, write_wrdata

PERIOD = 62.5e-9
CLK_START = 20e-9
T_STATIC_EN = 1e-6
T_STATIC_OFF = 11.1e-6
T_EN = 12e-6
T_TX = 25e-6
T_OFF = 32.5e-6
T_STOP = 36.6e-6
READY = 24.1e-6
LEAD, MEASURED = 30, 20
RAMP_LEAD, RAMP_MEASURED = 16, 8
RAMP_WINDOWS = T_TX + 1.25e-6 + 0.125e-6 * np.arange(17)
WINDOWS = {"static_window": T_STATIC_OFF - 50e-9, "settle_window": T_TX + 4e-6,
           "final_window": T_OFF - 50e-9, "off_window": T_OFF + 4e-6}
FINAL = 0.4

# static turn-on: 29 mA reached 3.2 us after en, within 1 % from 4.5 us; vdd1 dips to 0.80 V
STATIC_A = 29e-3
STATIC_SETTLED = T_STATIC_EN + 4.5e-6

# supply current: 2 uA off, 0.5 mA standby, 22 steps of 1.25 mA with one of 2.5 mA, 30 mA on
OFF_A, STANDBY_A = 2e-6, 0.5e-3
STEPS = [1.25e-3] * 21 + [2.5e-3]
ON_A = STANDBY_A + sum(STEPS)
FIRST_STEP = CLK_START + PERIOD * 401


def grid():
    """Coarse steps with 30 points a carrier cycle inside every window, and a point at each clk edge."""
    edges = CLK_START + PERIOD * np.arange(585)
    pieces = [np.arange(0, T_STOP, 3.1e-9), edges, edges - 1e-12, [READY, READY - 1e-12]]
    for start in list(RAMP_WINDOWS):
        pieces.append(start + np.arange((RAMP_LEAD + RAMP_MEASURED) * 30 + 1) / (30 * CARRIER))
    for start in WINDOWS.values():
        pieces.append(start + np.arange((LEAD + MEASURED) * 30 + 1) / (30 * CARRIER))
    time = np.unique(np.round(np.concatenate(pieces + [[T_STOP]]), 14))
    time = time[np.concatenate([[True], np.diff(time) > 1e-13])]
    return time[time <= T_STOP]


def supply_current(time, steps=STEPS, ripple=True):
    level = np.where(time < T_EN, OFF_A, STANDBY_A)
    static = (time >= T_STATIC_EN) & (time < T_STATIC_OFF)
    rising = np.clip((time - T_STATIC_EN) / 3.2e-6, 0, 1) * STATIC_A
    level = np.where(static, np.where(time < STATIC_SETTLED, 0.9 * rising, STATIC_A), level)
    for index, size in enumerate(steps):
        up = FIRST_STEP + index * PERIOD
        down = FIRST_STEP + (index + 120) * PERIOD
        level = level + np.where((time >= up) & (time < down), size, 0)
    if ripple:
        # clk spikes that average to nothing over each period
        level = level + 1e-3 * np.sin(2 * np.pi * (time - CLK_START) / PERIOD)
    return level


def envelope(time):
    """Group steps from 1.6 us after tx, final from 2.6 us; settle window 0.3 dB low; off 60 dB down."""
    level = np.zeros_like(time)
    for index, size in enumerate([1, 1, 2, 4]):
        level = level + np.where(time >= T_TX + 1.6e-6 + index * 0.25e-6, size / 8 * FINAL, 0)
    settle = (time >= WINDOWS["settle_window"]) & (time < WINDOWS["settle_window"] + 30e-9)
    level = np.where(settle, FINAL * 10 ** (-0.3 / 20), level)
    level = np.where(time >= T_OFF, FINAL * 1e-3, level)
    static = (time >= WINDOWS["static_window"]) & (time < T_STATIC_OFF)
    return np.where(static, STATIC_LEVEL, level)


def write_run(folder, vdd1_dips=(-0.03, 0.02), static_db=-0.05, times_text=None, ready_at=READY,
              steps=STEPS):
    global STATIC_LEVEL
    STATIC_LEVEL = FINAL * 10 ** (-static_db / 20)
    time = grid()
    output = envelope(time) * np.cos(2 * np.pi * CARRIER * time + 0.4)

    # vdd1 at 0.87 V on, with two dips of known sign inside the burst spans; in the static
    # turn-on it reaches 0.87 V at 2 us after en, then dips to 0.80 V
    vdd1 = np.full_like(time, 0.87)
    vdd1 = np.where(time < T_STATIC_EN + 2e-6, 0.87 * np.clip((time - T_STATIC_EN) / 2e-6, 0, 1), vdd1)
    vdd1 = np.where((time > T_STATIC_EN + 2.5e-6) & (time < T_STATIC_EN + 2.6e-6), 0.80, vdd1)
    vdd1 = vdd1 + np.where((time > T_TX + 1e-6) & (time < T_TX + 1.1e-6), vdd1_dips[0], 0)
    vdd1 = vdd1 + np.where((time > T_OFF + 0.5e-6) & (time < T_OFF + 0.6e-6), vdd1_dips[1], 0)

    # vb1 1.5 mV above its standby value at ready, then 3 mV below its on value at tx + 4 us
    vb1 = np.where(time < ready_at + 0.2e-6, 0.4515, 0.45)
    vb1 = np.where((time >= T_TX) & (time < T_TX + 4.05e-6), 0.477, vb1)
    vb1 = np.where(time >= T_TX + 4.05e-6, 0.48, vb1)
    vb2 = np.full_like(time, 0.7)
    ready = np.where(time >= ready_at, 1.2, 0.0)
    write_wrdata(folder / "burst.txt", time,
                 [0.6 + output / 2, 0.6 - output / 2, -supply_current(time, steps), vdd1, vb1, vb2, ready],
                 ["v(out_p)", "v(out_n)", "i(vdd)", "v(vdd1)", "v(vb1)", "v(vb2)", "v(ready)"])

    if times_text is None:
        lines = [f"t_static_en {T_STATIC_EN}", f"t_static_off {T_STATIC_OFF}", f"t_en {T_EN}", f"t_tx {T_TX}", f"t_tx_off {T_OFF}", f"clk_period {PERIOD}",
                 f"clk_start {CLK_START}", f"lead_cycles {LEAD}", f"measured_cycles {MEASURED}",
                 f"ramp_lead_cycles {RAMP_LEAD}", f"ramp_measured_cycles {RAMP_MEASURED}", "vdd 1.2"]
        lines += [f"ramp_window {start:.10e}" for start in RAMP_WINDOWS]
        lines += [f"{key} {value:.10e}" for key, value in WINDOWS.items()]
        times_text = "\n".join(lines) + "\n"
    (folder / "burst_times.txt").write_text(times_text)


def test_known_burst(tmp_path):
    write_run(tmp_path)
    figures = call(burst, tmp_path).figures
    assert figures["off_current_ua"] == pytest.approx(2.0, abs=0.01)
    assert figures["standby_current_ma"] == pytest.approx(0.5, abs=0.001)
    assert figures["static_current_ma"] == pytest.approx(29.0, abs=0.001)
    assert figures["en_turn_on_us"] == pytest.approx(4.5, abs=PERIOD * 1e6 + 1e-6)
    assert figures["vdd1_static_low_v"] == pytest.approx(0.80, abs=1e-6)
    assert figures["on_current_ma"] == pytest.approx(ON_A * 1e3, abs=0.001)
    assert figures["ready_us"] == pytest.approx(12.1, abs=0.001)
    assert figures["vb1_ready_mv"] == pytest.approx(1.5, abs=0.01)
    assert figures["vb1_burst_mv"] == pytest.approx(3.0, abs=0.01)
    assert figures["vb2_ready_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["clk_step_ma"] == pytest.approx(2.5, abs=0.01)

    # 10 % of 29 mA is reached within the third step, 90 % within the 21st
    span = sum(STEPS)
    start = FIRST_STEP + (np.searchsorted(np.cumsum(STEPS), 0.1 * span) - 0.5) * PERIOD
    assert figures["rise_us"] > 15 * PERIOD * 1e6 and figures["rise_us"] < 20 * PERIOD * 1e6
    assert start > T_TX
    assert figures["vdd1_deviation_mv"] == pytest.approx(30.0, abs=0.01)
    assert figures["vdd1_peak_v"] == pytest.approx(0.89, abs=1e-6)
    assert figures["settle_db"] == pytest.approx(-0.3, abs=0.01)
    assert figures["match_db"] == pytest.approx(-0.05, abs=0.005)
    assert figures["off_db"] == pytest.approx(-60.0, abs=0.1)

    # 10 % is crossed in the first group step, 90 % at the last one
    assert 1.6 - 0.125 < figures["output_start_us"] < 1.6 + 0.125
    assert figures["ramp_output_us"] == pytest.approx(0.75, abs=0.13)


def test_deviation_in_both_orders(tmp_path):
    write_run(tmp_path, vdd1_dips=(0.02, -0.04))
    assert call(burst, tmp_path).figures["vdd1_deviation_mv"] == pytest.approx(40.0, abs=0.01)


def test_largest_step_in_either_direction(tmp_path):
    write_run(tmp_path, steps=[2.5e-3] + [1.25e-3] * 21)
    assert call(burst, tmp_path).figures["clk_step_ma"] == pytest.approx(2.5, abs=0.01)
    write_run(tmp_path, steps=[1.25e-3] * 10 + [4e-3] + [1.25e-3] * 11)
    assert call(burst, tmp_path).figures["clk_step_ma"] == pytest.approx(4.0, abs=0.01)


def test_match_sign(tmp_path):
    write_run(tmp_path, static_db=0.08)
    assert call(burst, tmp_path).figures["match_db"] == pytest.approx(0.08, abs=0.005)


def test_ready_after_tx_fails(tmp_path):
    write_run(tmp_path, ready_at=T_TX + 0.1e-6)
    result = call(burst, tmp_path)
    assert result.code != 0 and not result.stdout and "ready" in result.stderr


@pytest.mark.parametrize("damage", ["missing key", "repeated key", "unknown key", "not a number", "one ramp window"])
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
    else:
        lines = [line for line in lines if not line.startswith("ramp_window")] + ["ramp_window 2.7e-05"]
    (tmp_path / "burst_times.txt").write_text("\n".join(lines) + "\n")
    result = call(burst, tmp_path)
    assert result.code != 0 and not result.stdout and "burst_times.txt" in result.stderr


@pytest.mark.parametrize("damage", ["missing column", "short run", "no static settling"])
def test_bad_waves_fail(tmp_path, damage):
    write_run(tmp_path)
    path = tmp_path / "burst.txt"
    lines = path.read_text().splitlines()
    if damage == "missing column":
        lines = [" ".join(line.split()[:7]) for line in lines]
        path.write_text("\n".join(lines) + "\n")
    elif damage == "short run":
        keep = [lines[0]] + [line for line in lines[1:] if float(line.split()[0]) < 35e-6]
        path.write_text("\n".join(keep) + "\n")
    else:
        write_run(tmp_path)
        times = (tmp_path / "burst_times.txt").read_text().replace(f"t_static_off {T_STATIC_OFF}",
                                                                   "t_static_off 4e-06")
        (tmp_path / "burst_times.txt").write_text(times)
    result = call(burst, tmp_path)
    assert result.code != 0 and not result.stdout
