import math
import shutil
import subprocess

import pytest

import noise
from helpers import call, command

# 4 k T0 Rs for the 100 ohm source
SOURCE_DENSITY = 4 * 1.380649e-23 * 290 * 100
FACTORS = {3: 2.0, 2: 3.0, 1: 5.0, 0: 9.0}
RT_P = "n.x1.xsignal.xrt_p.nr1"
RT_N = "n.x1.xsignal.xrt_n.nr1"
UNIT = "n.x1.xsignal.xcore.xcore.xrf1.nsg13_lv_nmos"
WINDING = "r.x1.xsignal.xt1.rsa"


def amplifier():
    """Devices as ngspice names them, each with its total and generators."""
    return {
        RT_P: {"body thermal noise": 0.9e-17, "end 1 resistance thermal noise": 0.1e-17},
        RT_N: {"body thermal noise": 0.9e-17, "end 1 resistance thermal noise": 0.1e-17},
        UNIT: {"idid": 5e-17, "igig": 1e-17, "flicker": 0.0, "flicker ": 0.0},
        WINDING: {"1overf": 0.0, "thermal": 2e-17},
    }


def write_summary(path, factor, devices, output=None, frequency=2.44e9):
    lines = [f"frequency = {frequency:.10e}",
             f"inoise_spectrum = {(factor - 1) * SOURCE_DENSITY:.10e}"]
    total = 0.0
    for device, generators in sorted(devices.items()):
        value = sum(generators.values())
        total += value
        lines.append(f"onoise_{device} = {value:.10e}")
        # the kit's PSP model gives two generators the same name
        lines += [f"onoise_{device}_{name.strip()} = {part:.10e}" for name, part in generators.items()]
    lines.append(f"onoise_spectrum = {total if output is None else output:.10e}")
    path.write_text("\n".join(lines) + "\n")


def write_codes(folder, devices=None, factors=FACTORS):
    for code, factor in factors.items():
        write_summary(folder / f"noise_code{code}.txt", factor, devices or amplifier())


def test_known_noise_figures(tmp_path):
    write_codes(tmp_path)
    result = call(noise, tmp_path)
    for code, figure in {3: 3.0103, 2: 4.7712, 1: 6.9897, 0: 9.5424}.items():
        assert result[f"nf_db_code{code}"] == pytest.approx(figure, abs=1e-4)
    assert result["nf_db"] == pytest.approx(3.0103, abs=1e-4)
    assert result["termination_share_pct"] == pytest.approx(20.0, abs=1e-4)
    assert result["noise_bad_devices"] == 0


@pytest.mark.parametrize("factor, figure", [(2.0, 3.0103), (3.0, 4.7712), (1.5, 1.7609)])
def test_factor_of_two_in_the_density(tmp_path, factor, figure):
    write_codes(tmp_path, factors={**FACTORS, 3: factor})
    assert call(noise, tmp_path)["nf_db"] == pytest.approx(figure, abs=1e-4)


def test_share_is_taken_at_code_3(tmp_path):
    write_codes(tmp_path)
    devices = amplifier()
    devices[RT_P]["body thermal noise"] = 2.9e-17
    write_summary(tmp_path / "noise_code0.txt", 9.0, devices)
    assert call(noise, tmp_path)["termination_share_pct"] == pytest.approx(20.0, abs=1e-4)

    write_summary(tmp_path / "noise_code3.txt", 2.0, devices)
    assert call(noise, tmp_path)["termination_share_pct"] == pytest.approx(100 * 4e-17 / 12e-17, abs=1e-4)


@pytest.mark.parametrize("code", [0, 3])
def test_negative_contribution_counts_at_any_code(tmp_path, capsys, code):
    write_codes(tmp_path)
    devices = amplifier()
    devices[UNIT]["flicker "] = -1e-20
    write_summary(tmp_path / f"noise_code{code}.txt", FACTORS[code], devices)
    assert call(noise, tmp_path)["noise_bad_devices"] == 1
    assert "x1.xsignal.xcore.xcore.xrf1.nsg13_lv_nmos" in capsys.readouterr().err


@pytest.mark.parametrize("code", [0, 3])
def test_nan_generator_counts(tmp_path, code):
    write_codes(tmp_path)
    path = tmp_path / f"noise_code{code}.txt"
    lines = path.read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if "_igig = " in line)
    lines[index] = lines[index].split(" = ")[0] + " = nan"
    path.write_text("\n".join(lines) + "\n")
    assert call(noise, tmp_path)["noise_bad_devices"] == 1


@pytest.mark.parametrize("first, second, count", [(UNIT, WINDING, 2), (WINDING, UNIT, 2), (UNIT, UNIT, 1)])
def test_bad_devices_across_codes(tmp_path, first, second, count):
    write_codes(tmp_path)
    for code, device in [(0, first), (3, second)]:
        devices = amplifier()
        devices[device]["1overf" if device == WINDING else "igig"] = -1e-18
        write_summary(tmp_path / f"noise_code{code}.txt", FACTORS[code], devices)
    assert call(noise, tmp_path)["noise_bad_devices"] == count


@pytest.mark.parametrize("code", [0, 3])
@pytest.mark.parametrize("termination", [RT_P, RT_N])
def test_silent_termination_fails(tmp_path, code, termination):
    write_codes(tmp_path)
    devices = amplifier()
    devices[termination] = {"body thermal noise": 0.0}
    write_summary(tmp_path / f"noise_code{code}.txt", FACTORS[code], devices)
    result = call(noise, tmp_path)
    assert result.code != 0 and not result.stdout
    assert "makes no noise" in result.stderr


def test_missing_termination_fails(tmp_path):
    devices = amplifier()
    del devices[RT_N]
    write_codes(tmp_path, devices)
    result = call(noise, tmp_path)
    assert result.code != 0 and "xrt_n" in result.stderr


@pytest.mark.parametrize("resistor", ["rs_p", "rs_n", "rpa"])
def test_noisy_source_or_load_fails(tmp_path, resistor):
    devices = amplifier()
    devices[resistor] = {"1overf": 0.0, "thermal": 1e-17}
    write_codes(tmp_path, devices)
    result = call(noise, tmp_path)
    assert result.code != 0 and "noisy=0" in result.stderr


def test_contributions_must_add_up(tmp_path):
    write_codes(tmp_path)
    write_summary(tmp_path / "noise_code2.txt", 3.0, amplifier(), output=2 * 10e-17)
    result = call(noise, tmp_path)
    assert result.code != 0 and "add up" in result.stderr


def test_missing_code_fails(tmp_path):
    write_codes(tmp_path)
    (tmp_path / "noise_code1.txt").unlink()
    result = call(noise, tmp_path)
    assert result.code != 0 and not result.stdout
    assert "noise_code1.txt" in result.stderr


@pytest.mark.parametrize("damage", ["letters", "no equals", "empty", "table", "no inoise",
                                    "two points", "nan total", "frequency", "no devices"])
def test_garbled_file_fails(tmp_path, damage):
    write_codes(tmp_path)
    path = tmp_path / "noise_code3.txt"
    lines = path.read_text().splitlines()
    if damage == "letters":
        lines[3] = lines[3].replace("e-", "x-")
    elif damage == "no equals":
        lines[3] = lines[3].replace(" = ", " ")
    elif damage == "empty":
        lines = []
    elif damage == "table":
        lines = ["Index   frequency       inoise_spectrum", "0\t2.440000e+09\t1.601e-18"]
    elif damage == "no inoise":
        lines = [line for line in lines if not line.startswith("inoise")]
    elif damage == "two points":
        lines.append(lines[1])
    elif damage == "nan total":
        lines[-1] = "onoise_spectrum = nan"
    elif damage == "frequency":
        lines[0] = "frequency = 2.4500000000e+09"
    elif damage == "no devices":
        lines = [line for line in lines if not line.startswith("onoise_") or "spectrum" in line]
    path.write_text("\n".join(lines) + "\n")

    result = call(noise, tmp_path)
    assert result.code != 0 and not result.stdout


DECK = """terminated amplifier of noise factor 1 + T / T0
.subckt termination a
r1 a 0 50
.ends
.subckt signal in_p in_n out_p out_n
xrt_p in_p termination
xrt_n in_n termination
e1 out_p 0 in_p in_n 5
e2 out_n 0 in_n in_p 5
.ends
.subckt amplifier in_p in_n out_p out_n
xsignal in_p in_n out_p out_n signal
.ends
vsrc src_p src_n dc 0 ac 1
rs_p src_p in_p 50 noisy=0
rs_n src_n in_n 50 noisy=0
rpa out_p out_n 100 noisy=0
x1 in_p in_n out_p out_n amplifier
.temp 16.85
.control
set sqrnoise
foreach code 0 1 2 3
  noise v(out_p, out_n) vsrc lin 1 2.44g 2.44g 1
  print all > noise_code{$code}.txt
end
.endc
.end
"""


def test_ngspice_noise(tmp_path):
    # matched 50 ohm terminations at 290 K double the source noise, 3.01 dB
    assert shutil.which("ngspice"), "ngspice is needed to write the noise summaries"
    (tmp_path / "noise.sp").write_text(DECK)
    subprocess.run(["ngspice", "-b", "noise.sp"], cwd=tmp_path, check=True,
                   capture_output=True, timeout=60)
    result = call(noise, tmp_path)
    assert result["nf_db"] == pytest.approx(3.0103, abs=1e-3)
    assert result["nf_db_code0"] == pytest.approx(3.0103, abs=1e-3)
    assert result["termination_share_pct"] == pytest.approx(100.0, abs=1e-3)
    assert "onoise_rs_p" not in (tmp_path / "noise_code3.txt").read_text()


def test_command_line(tmp_path):
    write_codes(tmp_path)
    result = command("noise", tmp_path)
    assert result.stdout.splitlines()[0] == "nf_db_code0 = 9.542425"
    assert list(result.figures) == ["nf_db_code0", "nf_db_code1", "nf_db_code2", "nf_db_code3",
                                    "nf_db", "termination_share_pct", "noise_bad_devices"]

    (tmp_path / "noise_code0.txt").unlink()
    result = command("noise", tmp_path)
    assert result.code != 0 and not result.stdout and "noise_code0.txt" in result.stderr
