import shutil
import subprocess

import numpy as np
import pytest

import chain
from helpers import CARRIER, call, command, uneven_time, write_wrdata

STOP = 40e-9
START = STOP - 61 / CARRIER


def write_run(folder, amplitude=0.5, current=-22.5e-3, settings="pin_dbm -25\nvdd 1.2\n",
              window=(START, STOP)):
    time = uneven_time(STOP)
    carrier = 2 * np.pi * CARRIER * time
    output = amplitude * np.cos(carrier + 0.5)
    supply = current + 5e-3 * np.cos(carrier) + 2e-3 * np.sin(2 * carrier)
    write_wrdata(folder / "chain.txt", time, [0.6 + output / 2, 0.6 - output / 2, supply],
                 ["v(outp)", "v(outn)", "i(vdd)"])
    (folder / "window.txt").write_text(f"{window[0]:.10e} {window[1]:.10e}\n")
    (folder / "pin.txt").write_text(settings)


def test_known_sine_and_current(tmp_path):
    # 0.5 V peak across 100 ohm is 1.25 mW, or 0.969 dBm
    write_run(tmp_path)
    result = call(chain, tmp_path)
    assert result["gain_db"] == pytest.approx(25.969, abs=0.002)
    assert result["power_mw"] == pytest.approx(27.0, abs=0.01)


def test_supply_voltage_from_file(tmp_path):
    write_run(tmp_path, settings="vdd 1.08\npin_dbm -20\n")
    result = call(chain, tmp_path)
    assert result["gain_db"] == pytest.approx(20.969, abs=0.002)
    assert result["power_mw"] == pytest.approx(24.3, abs=0.01)


def test_current_sign_follows_ngspice(tmp_path):
    write_run(tmp_path, current=+22.5e-3)
    assert call(chain, tmp_path)["power_mw"] == pytest.approx(-27.0, abs=0.01)


@pytest.mark.parametrize("settings", ["pin_dbm -25\n", "pin_dbm -25\nvdd 1.2\nvdd 1.2\n",
                                      "pin_dbm -25 dBm\nvdd 1.2\n", "pin_dbm nan\nvdd 1.2\n",
                                      "pin -25\nvdd 1.2\n"])
def test_bad_settings_fail(tmp_path, settings):
    write_run(tmp_path, settings=settings)
    result = call(chain, tmp_path)
    assert result.code != 0 and not result.stdout and "pin.txt" in result.stderr


@pytest.mark.parametrize("damage", ["missing column", "nan", "header only", "no header", "several scales",
                                    "partial window"])
def test_bad_wave_fails(tmp_path, damage):
    write_run(tmp_path, window=(START + 0.5 / CARRIER, STOP) if damage == "partial window" else (START, STOP))
    path = tmp_path / "chain.txt"
    lines = path.read_text().splitlines()
    if damage == "missing column":
        lines = [" ".join(line.split()[:3]) for line in lines]
    elif damage == "nan":
        lines[-50] = lines[-50].rsplit(" ", 1)[0] + " nan"
    elif damage == "header only":
        lines = lines[:1]
    elif damage == "no header":
        lines = lines[1:]
    elif damage == "several scales":
        lines[0] = " time v(outp) time v(outn)"
    path.write_text("\n".join(lines) + "\n")
    result = call(chain, tmp_path)
    assert result.code != 0 and not result.stdout


DECK = """differential sine and a 22.5 mA supply
vp outp 0 sin(0.6 0.25 2.44g)
vn outn 0 sin(0.6 -0.25 2.44g)
rp outp 0 1k
rn outn 0 1k
vdd supply 0 1.2
rsupply supply 0 {rsupply}
.control
set wr_singlescale
set wr_vecnames
tran 5p 40n
wrdata chain.txt v(outp) v(outn) i(vdd)
.endc
.end
"""


def test_ngspice_wrdata(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed to write the waveform"
    (tmp_path / "chain.sp").write_text(DECK.format(rsupply=1.2 / 22.5e-3))
    subprocess.run(["ngspice", "-b", "chain.sp"], cwd=tmp_path, check=True,
                   capture_output=True, timeout=60)
    (tmp_path / "window.txt").write_text(f"{START:.10e} {STOP:.10e}\n")
    (tmp_path / "pin.txt").write_text("pin_dbm -25\nvdd 1.2\n")

    result = call(chain, tmp_path / "chain.txt")
    assert result["gain_db"] == pytest.approx(25.969, abs=0.002)
    assert result["power_mw"] == pytest.approx(27.0, abs=0.01)


def test_command_line(tmp_path):
    write_run(tmp_path)
    result = command("chain", tmp_path)
    assert result.stdout.splitlines() == [line for line in result.stdout.splitlines() if " = " in line]
    assert result["power_mw"] == pytest.approx(27.0, abs=0.01)

    (tmp_path / "pin.txt").unlink()
    result = command("chain", tmp_path)
    assert result.code != 0 and not result.stdout and "pin.txt" in result.stderr
