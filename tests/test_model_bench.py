import os
import subprocess
import sys

import numpy as np
import pytest

import model_bench
from helpers import CARRIER, ROOT, uneven_time, write_wrdata
from waveform import MeasureError


def test_needs_signoff_environment(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "measure/model_bench.py")], env=environment,
                            capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


@pytest.mark.parametrize("line", ["Error: no such vector", "doAnalyses: Timestep too small",
                                  "Note: Transient op started", "simulation(s) aborted"])
def test_failed_runs_are_seen(line):
    assert model_bench.FAILED.search(f"Circuit: x\n{line}\n")


def test_device_warnings_pass():
    log = ("OSDI(debug) n.x1.xrt_p.nr1: WARNING: V(i2,c) voltage is greater than specified by vmax\n"
           "Warning: Dynamic gmin stepping failed\nNote: Source stepping completed\n")
    assert not model_bench.FAILED.search(log)


def write_steps(folder, gains, levels):
    """A stepped sweep whose stage-2 gate and output follow the incident wave by known complex gains."""
    period = 1 / CARRIER
    step_time = 8 * period
    stop = 16 * period + len(levels) * step_time
    time = uneven_time(stop)
    index = np.clip(np.floor((time - 16 * period) / step_time), 0, len(levels) - 1).astype(int)
    emf = np.array(levels)[index]
    phase = 2 * np.pi * CARRIER * time
    source = emf * np.sin(phase)
    incident = emf / 2
    gate = np.abs(gains[0]) * incident * np.sin(phase + np.angle(gains[0]))
    output = np.abs(gains[1]) * incident * np.sin(phase + np.angle(gains[1]))
    write_wrdata(folder / "waves.txt", time,
                 [source / 2, -source / 2, gate / 2, -gate / 2, output / 2, -output / 2],
                 ["v(src_p)", "v(src_n)", "v(g2_p)", "v(g2_n)", "v(out_p)", "v(out_n)"])
    lines = [f"{16 * period + (k + 1) * step_time - 3 * period:.12e} {16 * period + (k + 1) * step_time:.12e} "
             f"{-20 + k}" for k in range(len(levels))]
    (folder / "steps.txt").write_text("# t_start t_stop pin_dbm\n" + "\n".join(lines) + "\n")


def test_steps_known_phasors(tmp_path):
    gains = (2.2 * np.exp(0.7j), 7.5 * np.exp(-1.1j))
    write_steps(tmp_path, gains, [0.1, 0.2, 0.3, 0.4])
    incident, gate, output, pin = model_bench.steps(tmp_path)
    assert np.abs(incident) == pytest.approx([0.05, 0.1, 0.15, 0.2], rel=1e-3)
    assert gate / incident == pytest.approx([gains[0]] * 4, rel=3e-3)
    assert output / incident == pytest.approx([gains[1]] * 4, rel=3e-3)
    assert list(pin) == [-20, -19, -18, -17]


def test_steps_too_few(tmp_path):
    write_steps(tmp_path, (1, 1), [0.1, 0.2, 0.3])
    with pytest.raises(MeasureError, match="fewer than four"):
        model_bench.steps(tmp_path)
