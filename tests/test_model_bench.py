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


# agreement at the far end of the supply range

def test_far_ends_of_supply_range():
    assert model_bench.far_ends(1.08) == [1.32]
    assert model_bench.far_ends(1.32) == [1.08]
    assert model_bench.far_ends(1.20) == [1.08, 1.32]


@pytest.mark.parametrize("vdd", [1.0, 1.4])
def test_far_ends_outside_range(vdd):
    with pytest.raises(MeasureError, match="outside the supply range"):
        model_bench.far_ends(vdd)


@pytest.mark.parametrize("low_error, high_error, worse", [(0.3, -0.8, 1.32), (-0.8, 0.3, 1.08)])
def test_cross_supply_takes_worse_end(low_error, high_error, worse):
    transistor = {1.08: 4.0 * np.exp(0.3j), 1.32: 10.0 * np.exp(-0.2j)}
    # the model's phase differs too, which the figure does not count
    model = {1.08: 4.0 * 10 ** (low_error / 20) * np.exp(1.3j), 1.32: 10.0 * 10 ** (high_error / 20)}
    result = model_bench.cross_supply([1.08, 1.32], model, transistor)
    assert result["cross_supply_vdd_v"] == worse
    assert result["cross_supply_error_db"] == pytest.approx(0.8)
    known = {1.08: 12.0412, 1.32: 20.0}
    error = {1.08: low_error, 1.32: high_error}
    assert result["cross_supply_transistor_gain_db"] == pytest.approx(known[worse], abs=1e-4)
    assert result["cross_supply_model_gain_db"] == pytest.approx(known[worse] + error[worse], abs=1e-4)


def test_cross_supply_skips_corner_end():
    # at a corner at 1.08 V only 1.32 V counts, though the model is further off at 1.08 V
    transistor = {1.08: 4.0, 1.32: 10.0}
    model = {1.08: 4.0 * 10 ** (2.0 / 20), 1.32: 10.0 * 10 ** (-0.25 / 20)}
    result = model_bench.cross_supply(model_bench.far_ends(1.08), model, transistor)
    assert result["cross_supply_vdd_v"] == 1.32
    assert result["cross_supply_error_db"] == pytest.approx(0.25)


def test_cross_supply_needs_an_end():
    with pytest.raises(MeasureError, match="no end"):
        model_bench.cross_supply([], {}, {})


# supply against ripple frequency, from the supply run's files

PARTIALS = {"vdd": 0.3 + 0.25j, "vdd1": 0.4 + 0.1j, "vb1": 2.3 - 0.9j, "vb2": 4.3 - 1.4j}
OPERATING = {"vdd": 1.2, "vdd1": 0.88, "vb1": 0.65, "vb2": 0.76}


def write_chain(path, gain):
    values = {"S_1_1": 0.1, "S_1_2": 0.001, "S_2_1": gain, "S_2_2": 0.2}
    header = " frequency" + "".join(f" {name} {name}" for name in values)
    row = f" {CARRIER:.10e}" + "".join(f" {complex(v).real:.12e} {complex(v).imag:.12e}" for v in values.values())
    path.write_text(f"{header}\n{row}\n")


def write_supply_run(folder, held_gain=None):
    """Gains stepped on each node by known log sensitivities, and a ripple on each bias node."""
    nominal = 7.0 * np.exp(-1.2j)
    write_chain(folder / "chain_free.txt", nominal)
    write_chain(folder / "chain_held.txt", nominal if held_gain is None else held_gain)
    for node, partial in PARTIALS.items():
        for side, sign in (("low", -1), ("high", 1)):
            step = sign * 0.01
            (folder / f"step_{node}_{side}.txt").write_text(f"{OPERATING[node] + step:.6f}\n")
            write_chain(folder / f"chain_{node}_{side}.txt", nominal * np.exp(partial * step))
    frequency = np.logspace(1, 9, 9)
    ripple = {"v(vdd1)": 0.03 + 0.75 / (1 + 1j * frequency / 1e6), "v(vb1)": np.full(9, 0.07 + 0j),
              "v(vb2)": 0.01 + 0.035 / (1 + 1j * frequency / 1e6)}
    header = " frequency" + "".join(f" {name} {name}" for name in ripple)
    rows = [f" {f:.12e}" + "".join(f" {ripple[name][i].real:.12e} {ripple[name][i].imag:.12e}" for name in ripple)
            for i, f in enumerate(frequency)]
    (folder / "ripple.txt").write_text(header + "\n" + "\n".join(rows) + "\n")
    return frequency, ripple


def test_supply_run_known_response(tmp_path):
    frequency, ripple = write_supply_run(tmp_path)
    found, magnitude, phase = model_bench.supply_run(tmp_path)
    assert found == pytest.approx(frequency)
    known = PARTIALS["vdd"] + sum(PARTIALS[node].real * ripple[f"v({node})"] for node in ("vdd1", "vb1", "vb2"))
    assert magnitude == pytest.approx(known.real + 1j * np.imag(known - PARTIALS["vdd"]), abs=1e-6)
    known_phase = PARTIALS["vdd"].imag + sum(PARTIALS[node].imag * ripple[f"v({node})"] for node in ("vdd1", "vb1", "vb2"))
    assert phase == pytest.approx(known_phase, abs=1e-6)


def test_supply_run_held_gain_must_match(tmp_path):
    write_supply_run(tmp_path, held_gain=7.0 * np.exp(-1.2j) * 1.001)
    with pytest.raises(MeasureError, match="moved the gain by 1.00e-03"):
        model_bench.supply_run(tmp_path)


def test_supply_run_needs_every_ripple(tmp_path):
    write_supply_run(tmp_path)
    text = (tmp_path / "ripple.txt").read_text().splitlines()
    kept = [" ".join(line.split()[:5]) for line in text]
    (tmp_path / "ripple.txt").write_text("\n".join(kept) + "\n")
    with pytest.raises(MeasureError, match="no ripple for vb2"):
        model_bench.supply_run(tmp_path)


@pytest.mark.parametrize("name", ["chain_vb1_high.txt", "step_vdd1_low.txt"])
def test_supply_run_missing_file(tmp_path, name):
    write_supply_run(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises((MeasureError, OSError)):
        model_bench.supply_run(tmp_path)


def test_supply_run_garbled_step(tmp_path):
    write_supply_run(tmp_path)
    (tmp_path / "step_vb2_high.txt").write_text("0.77 V\n")
    with pytest.raises(MeasureError):
        model_bench.supply_run(tmp_path)


def test_static_error_known():
    # the nodes add up to 0.95 + 0.25j against the chain's 1 + 0.25j
    error = model_bench.static_error((1.0, 0.25), 0.95 + 1e-4j, 0.25 - 2e-4j)
    assert error == pytest.approx(100 * 0.05 / abs(1 + 0.25j))


@pytest.mark.parametrize("magnitude", [0.9, 1.1])
def test_static_error_too_large(magnitude):
    with pytest.raises(MeasureError, match="a path from vdd to the gain is missing"):
        model_bench.static_error((1.0, 0.25), magnitude, 0.25)


def test_run_model_takes_the_control_logic(tmp_path):
    printed = model_bench.run_model(tmp_path, "model/burst_tb.sv", ROOT / "tests/cases/model_typ_example.params",
                                    "+code=0", "+en_ns=1000", "+tx_ns=14000", "+off_ns=17000", "+stop_ns=18000")
    assert [line.split()[0] for line in printed.splitlines()] == \
        ["ready_ns", "final", "settle_ns", "rise10_ns", "rise90_ns", "off_ns"]


def test_run_model_needs_the_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(MeasureError, match="PDK_ROOT"):
        model_bench.run_model(tmp_path, "model/burst_tb.sv", ROOT / "tests/cases/model_typ_example.params")


def test_burst_run_keeps_clk_phase(tmp_path):
    """The model's burst at the example fit, with a bench whose clk starts at 22.12 us: ready and
    the group steps keep their clk phase, and the samples before the first step read zero."""
    times = [2.108e-6, 2.358e-6, 3.108e-6]
    found, samples = model_bench.burst_run(tmp_path, ROOT / "tests/cases/model_typ_example.params",
                                           22.12e-6, 23e-6, 36e-6, 43.5e-6, times)
    # en 0.88 us after clk starts, ready 192 counts and the release flops later
    assert found["ready_ns"] % 62.5 == pytest.approx((22.12e-6 - 23e-6) * 1e9 % 62.5, abs=1e-6)
    assert 193 * 62.5 <= found["ready_ns"] <= 195 * 62.5
    assert [t for t, _ in samples] == pytest.approx(times)
    assert samples[0][1] == 0
    assert 0 < samples[1][1] < 0.5
    assert samples[2][1] == pytest.approx(1.0)


def test_burst_run_needs_clk_first(tmp_path):
    with pytest.raises(MeasureError, match="before clk starts"):
        model_bench.burst_run(tmp_path, ROOT / "tests/cases/model_typ_example.params",
                              24e-6, 23e-6, 36e-6, 43.5e-6, [1e-6])


def committed(tmp_path, monkeypatch, header):
    """The example fit under a header, standing in for the committed fit."""
    path = tmp_path / "params_typ.txt"
    path.write_text(header + (ROOT / "tests/cases/model_typ_example.params").read_text())
    monkeypatch.setattr(model_bench, "COMMITTED_FIT", str(path))
    monkeypatch.setenv("SIGNOFF_CORNER", "typ")


def test_committed_fit_against_the_transistors(tmp_path, monkeypatch):
    """The example fit turns on at t_delay + tau ln 100 = 0.3 + 0.5 * 4.605 us; the transistors
    here take a tenth longer."""
    committed(tmp_path, monkeypatch, "# fitted at corner typ, 1.2 V, to nothing (a test)\n")
    found = model_bench.committed_fit(tmp_path, 1.2, 1.1 * 2.6026e-6)
    assert found["committed_turn_on_us"] == pytest.approx(2.6026, abs=2e-3)
    assert found["committed_turn_on_error_pct"] == pytest.approx(100 / 11, abs=0.1)


def test_committed_fit_only_at_its_corner(tmp_path, monkeypatch):
    committed(tmp_path, monkeypatch, "# fitted at corner slow_hot, 1.08 V, to nothing (a test)\n")
    assert model_bench.committed_fit(tmp_path, 1.2, 8e-6) == {}


def test_committed_fit_needs_its_corner(tmp_path, monkeypatch):
    committed(tmp_path, monkeypatch, "")
    with pytest.raises(MeasureError, match="names no corner"):
        model_bench.committed_fit(tmp_path, 1.2, 8e-6)
