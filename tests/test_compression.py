import math

import numpy as np
import pytest

import compression
from helpers import CARRIER, call, command, dbm_to_amplitude, uneven_time, write_wrdata

GAIN = 10.0
SATURATION = 1.0
SMOOTHNESS = 2.0
SETTLE = 10 / CARRIER
WINDOW = 20 / CARRIER


def rapp(amplitude):
    drive = GAIN * amplitude / SATURATION
    return GAIN * amplitude / (1 + drive ** (2 * SMOOTHNESS)) ** (1 / (2 * SMOOTHNESS))


def rapp_one_db():
    """Input and output power in dBm where the gain is 1 dB down."""
    # (1 + r^2p)^(1/2p) = 10^(1/20) with r = g x / A
    drive = (10 ** (SMOOTHNESS / 10) - 1) ** (1 / (2 * SMOOTHNESS))
    amplitude = SATURATION * drive / GAIN
    return dbm(amplitude), dbm(GAIN * amplitude * 10 ** (-1 / 20))


def dbm(amplitude):
    return 10 * math.log10(amplitude**2 / 200 / 1e-3)


def rapp_op1db():
    return rapp_one_db()[1]


# drain swing per volt of output amplitude, and the drains' dc levels
STAGE1 = (1.0, 0.8)
STAGE2 = (1.2, 1.5)


def write_sweep(folder, powers, response=rapp, scale=1.0, cycles=WINDOW, name="compression.txt",
                stage1=STAGE1, stage2=STAGE2):
    segment = SETTLE + WINDOW
    time = uneven_time(segment * len(powers))
    step = np.minimum((time // segment).astype(int), len(powers) - 1)
    amplitude = scale * np.array([response(dbm_to_amplitude(p)) for p in powers])[step]
    carrier = 2 * np.pi * CARRIER * time
    output = amplitude * (np.cos(carrier + 0.3) + 0.2 * np.cos(3 * carrier))
    write_wrdata(folder / name, time, [0.6 + output / 2, 0.6 - output / 2], ["v(outp)", "v(outn)"])

    # drains swing in antiphase about their dc levels
    drains = []
    for level, swing in (stage1, stage2):
        drains += [level + swing * amplitude * np.cos(carrier), level - swing * amplitude * np.cos(carrier)]
    write_wrdata(folder / "drains.txt", time, drains, ["v(d1p)", "v(d1n)", "v(d2p)", "v(d2n)"])

    lines = []
    for index, power in enumerate(powers):
        start = index * segment + SETTLE
        lines.append(f"{start:.10e} {start + cycles:.10e} {power:g}")
    (folder / "steps.txt").write_text("\n".join(lines) + "\n")


POWERS = np.arange(-30.0, -4.0, 1.0)


def test_rapp_one_db_point_on_a_step(tmp_path):
    write_sweep(tmp_path, rapp_one_db()[0] + np.arange(-16.0, 9.0))
    result = call(compression, tmp_path)
    assert result["gain_ss_db"] == pytest.approx(20.0, abs=0.003)
    assert result["op1db_dbm"] == pytest.approx(rapp_op1db(), abs=0.003)
    assert rapp_op1db() == pytest.approx(4.825, abs=0.001)


def test_rapp_one_db_point_between_steps(tmp_path):
    # linear interpolation across 1 dB steps reads about 0.02 dB low on this curve
    write_sweep(tmp_path, POWERS)
    result = call(compression, tmp_path)
    assert result["gain_ss_db"] == pytest.approx(20.0, abs=0.003)
    assert result["op1db_dbm"] == pytest.approx(rapp_op1db() - 0.02, abs=0.01)


def test_double_amplitude_moves_six_db(tmp_path):
    write_sweep(tmp_path, POWERS, scale=2.0)
    result = call(compression, tmp_path)
    assert result["gain_ss_db"] == pytest.approx(26.0206, abs=0.01)
    assert result["op1db_dbm"] == pytest.approx(rapp_op1db() + 6.0206, abs=0.03)


def test_step_order_does_not_matter(tmp_path):
    write_sweep(tmp_path, POWERS[::-1])
    assert call(compression, tmp_path)["op1db_dbm"] == pytest.approx(rapp_op1db(), abs=0.03)


def test_linear_amplifier_fails(tmp_path):
    write_sweep(tmp_path, POWERS, response=lambda amplitude: GAIN * amplitude)
    result = call(compression, tmp_path)
    assert result.code != 0 and not result.stdout
    assert "no 1 dB compression within the sweep" in result.stderr


def test_missing_column_fails(tmp_path):
    write_sweep(tmp_path, POWERS)
    path = tmp_path / "compression.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:2]) for line in lines) + "\n")
    result = call(compression, tmp_path)
    assert result.code != 0 and not result.stdout


@pytest.mark.parametrize("damage", ["partial window", "window past the end", "garbled step", "no steps"])
def test_bad_steps_fail(tmp_path, damage):
    write_sweep(tmp_path, POWERS, cycles=20.5 / CARRIER if damage == "partial window" else WINDOW)
    steps = tmp_path / "steps.txt"
    lines = steps.read_text().splitlines()
    if damage == "window past the end":
        lines.append("1e-6 1.0081967213e-06 0")
    elif damage == "garbled step":
        lines[3] = lines[3] + " 4"
    elif damage == "no steps":
        lines = []
    steps.write_text("\n".join(lines) + "\n")
    result = call(compression, tmp_path)
    assert result.code != 0 and not result.stdout


def test_command_line(tmp_path):
    write_sweep(tmp_path, POWERS)
    result = command("compression", tmp_path)
    assert set(result.figures) == {"op1db_dbm", "gain_ss_db", "stage1_peak_v", "stage2_peak_v",
                                   "max_input_dbm"}
    assert result["op1db_dbm"] == pytest.approx(rapp_op1db(), abs=0.03)

    (tmp_path / "compression.txt").write_text("")
    result = command("compression", tmp_path)
    assert result.code != 0 and not result.stdout and "empty" in result.stderr


def rapp_input_for(amplitude):
    """Available input power at which the Rapp output reaches this amplitude."""
    ratio = amplitude / SATURATION
    drive = ratio / (1 - ratio ** (2 * SMOOTHNESS)) ** (1 / (2 * SMOOTHNESS))
    return dbm(drive * SATURATION / GAIN)


def test_drain_peaks_at_one_db_point(tmp_path):
    write_sweep(tmp_path, rapp_one_db()[0] + np.arange(-16.0, 9.0))
    result = call(compression, tmp_path)
    output = math.sqrt(2 * 100 * 1e-3 * 10 ** (rapp_op1db() / 10))
    assert result["stage1_peak_v"] == pytest.approx(STAGE1[0] + STAGE1[1] * output, abs=0.01)
    assert result["stage2_peak_v"] == pytest.approx(STAGE2[0] + STAGE2[1] * output, abs=0.01)


@pytest.mark.parametrize("stage1, stage2, first", [((1.0, 0.8), (1.2, 2.5), 1), ((1.0, 0.6), (1.2, 3.0), 2)])
def test_max_input_takes_first_device(tmp_path, stage1, stage2, first):
    powers = np.arange(-30.0, 0.0, 0.1)
    write_sweep(tmp_path, powers, stage1=stage1, stage2=stage2)
    result = call(compression, tmp_path)
    level, swing = stage1 if first == 1 else stage2
    limit = 1.5 if first == 1 else 3.3
    assert result["max_input_dbm"] == pytest.approx(rapp_input_for((limit - level) / swing), abs=0.05)


def test_no_drain_at_its_maximum_fails(tmp_path):
    write_sweep(tmp_path, POWERS, stage1=(1.0, 0.1), stage2=(1.2, 0.1))
    result = call(compression, tmp_path)
    assert result.code != 0 and "no drain reaches its maximum" in result.stderr


def test_missing_drains_fail(tmp_path):
    write_sweep(tmp_path, POWERS)
    (tmp_path / "drains.txt").unlink()
    result = call(compression, tmp_path)
    assert result.code != 0 and not result.stdout
