import numpy as np
import pytest

import cm_damping
from helpers import call

FREQUENCY = np.linspace(0.1e9, 10e9, 991)


def parallel_rlc(resistance, frequency0, quality):
    """Impedance of a parallel RLC whose Q is quality for a positive resistance."""
    omega = 2 * np.pi * FREQUENCY
    capacitance = quality / (2 * np.pi * frequency0 * abs(resistance))
    inductance = 1 / ((2 * np.pi * frequency0) ** 2 * capacitance)
    return 1 / (1 / resistance + 1j * omega * capacitance + 1 / (1j * omega * inductance))


def write_codes(folder, impedances):
    for code, impedance in enumerate(impedances):
        rows = [" frequency         vcm               vcm"]
        rows += [f" {f: .10e} {z.real: .10e} {z.imag: .10e}" for f, z in zip(FREQUENCY, impedance)]
        (folder / f"cm_code{code}.txt").write_text("\n".join(rows) + "\n")


def test_damping_is_one_over_two_q():
    assert cm_damping.damping(FREQUENCY, parallel_rlc(200, 3e9, 5)) == [pytest.approx(0.1, rel=0.02)]
    assert cm_damping.damping(FREQUENCY, parallel_rlc(200, 3e9, 2.5)) == [pytest.approx(0.2, rel=0.02)]


def test_negative_resistance_reads_negative():
    assert cm_damping.damping(FREQUENCY, parallel_rlc(-200, 3e9, 5)) == [pytest.approx(-0.1, rel=0.02)]


@pytest.mark.parametrize("worst", [0, 3])
def test_worst_code_in_either_place(tmp_path, worst):
    impedances = [parallel_rlc(100, 4e9, 1)] * 4
    impedances[worst] = parallel_rlc(100, 2e9, 10)
    write_codes(tmp_path, impedances)
    assert call(cm_damping, tmp_path)["cm_damping"] == pytest.approx(0.05, rel=0.02)


def test_two_resonances_in_one_code_both_orders():
    low_sharp = parallel_rlc(100, 2e9, 10) + parallel_rlc(100, 6e9, 2)
    high_sharp = parallel_rlc(100, 2e9, 2) + parallel_rlc(100, 6e9, 10)
    assert min(cm_damping.damping(FREQUENCY, low_sharp)) == pytest.approx(0.05, rel=0.15)
    assert min(cm_damping.damping(FREQUENCY, high_sharp)) == pytest.approx(0.05, rel=0.15)


def test_missing_code_fails(tmp_path):
    write_codes(tmp_path, [parallel_rlc(100, 3e9, 5)] * 3)
    outcome = call(cm_damping, tmp_path)
    assert outcome.code == 1 and "cm_code3" in outcome.stderr


def test_garbled_file_fails(tmp_path):
    write_codes(tmp_path, [parallel_rlc(100, 3e9, 5)] * 4)
    path = tmp_path / "cm_code1.txt"
    path.write_text(path.read_text().replace("e+", "x+", 1))
    assert call(cm_damping, tmp_path).code == 1
