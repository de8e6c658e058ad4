import cmath
import math

import numpy as np
import pytest

import model_fit
import split_top
from waveform import MeasureError

Z0 = 100.0


def s_of_chain(chain, z0=Z0):
    (a, b), (c, d) = chain
    denominator = a + b / z0 + c * z0 + d
    return np.array([[(a + b / z0 - c * z0 - d) / denominator, 2 * (a * d - b * c) / denominator],
                     [2 / denominator, (-a + b / z0 - c * z0 + d) / denominator]])


# cascade

def test_series_then_shunt_cascade():
    series = np.array([[1, 50], [0, 1]], dtype=complex)
    shunt = np.array([[1, 0], [1 / 200, 1]], dtype=complex)
    chain = model_fit.abcd(s_of_chain(series)) @ model_fit.abcd(s_of_chain(shunt))
    # 2 / (2 + Z Y + Z / Z0 + Y Z0)
    assert model_fit.s21(chain) == pytest.approx(2 / (2 + 50 / 200 + 0.5 + 0.5))


def test_mismatched_amplifiers_cascade():
    # two unilateral blocks whose facing ports reflect: S21 = S21a S21b / (1 - S22a S11b)
    first = np.array([[0.1, 0], [4 * cmath.exp(-1j), 0.8 * cmath.exp(0.5j)]])
    second = np.array([[0.9 * cmath.exp(-0.3j), 0], [3j, 0.2]])
    chain = model_fit.abcd(first) @ model_fit.abcd(second)
    known = first[1, 0] * second[1, 0] / (1 - first[1, 1] * second[0, 0])
    assert model_fit.s21(chain) == pytest.approx(known)
    # the product of the two gains misses it by several dB
    assert abs(model_fit.db(known) - model_fit.db(first[1, 0] * second[1, 0])) > 3


def test_cascade_order_matters():
    first = np.array([[0.1, 0], [4, 0.8]], dtype=complex)
    second = np.array([[0.5, 0], [3, 0.2]], dtype=complex)
    forward = model_fit.s21(model_fit.abcd(first) @ model_fit.abcd(second))
    backward = model_fit.s21(model_fit.abcd(second) @ model_fit.abcd(first))
    assert forward == pytest.approx(12 / (1 - 0.4))
    assert backward == pytest.approx(12 / (1 - 0.02))


def test_chain_matrix_needs_transmission():
    with pytest.raises(MeasureError):
        model_fit.abcd(np.array([[0.5, 0.1], [0, 0.5]], dtype=complex))


# Rapp stage

def test_rapp_one_db_point():
    saturation, smoothness = 0.8, 2.0
    point = model_fit.one_db_amplitude(saturation, smoothness)
    assert point == pytest.approx(0.8 * (10 ** 0.2 - 1) ** 0.25)
    assert 20 * math.log10(model_fit.rapp(point, saturation, smoothness)) == pytest.approx(-1)


def test_rapp_fit_recovers_stage():
    amplitude = np.geomspace(0.01, 2.0, 20)
    gain = 3 * model_fit.rapp(amplitude, 0.7, 1.5) * np.exp(1j * (0.4 + model_fit.rapp_phase(amplitude, 0.7, 0.2)))
    saturation, smoothness, phase_max = model_fit.fit_rapp(amplitude, gain)
    assert saturation == pytest.approx(0.7, rel=1e-3)
    assert smoothness == pytest.approx(1.5, rel=1e-3)
    assert phase_max == pytest.approx(0.2, rel=2e-2)


def test_rapp_fit_sign_of_phase():
    amplitude = np.geomspace(0.01, 2.0, 20)
    gain = model_fit.rapp(amplitude, 0.7, 1.5) * np.exp(-1j * model_fit.rapp_phase(amplitude, 0.7, 0.2))
    assert model_fit.fit_rapp(amplitude, gain)[2] == pytest.approx(-0.2, rel=2e-2)


def test_rapp_fit_needs_rising_amplitudes():
    with pytest.raises(MeasureError):
        model_fit.fit_rapp([0.1, 0.3, 0.2, 0.4], [1, 1, 1, 1])


def test_one_db_point_of_sweep():
    pin = np.arange(-20.0, 0.0, 1.0)
    pout = pin + 10 - np.where(pin > -6, 0.5 * (pin + 6), 0)
    # 1 dB of compression at pin = -4, pout = 5; steps given in either order
    assert model_fit.one_db_point(pin, pout) == pytest.approx((5.0, -4.0))
    assert model_fit.one_db_point(pin[::-1], pout[::-1]) == pytest.approx((5.0, -4.0))


def test_one_db_point_missing():
    pin = np.arange(-20.0, 0.0, 1.0)
    with pytest.raises(MeasureError):
        model_fit.one_db_point(pin, pin + 10)


# turn-on

def test_turn_on_first_order():
    time = np.linspace(0, 20e-6, 20001)
    enable, delay, tau = 1e-6, 2e-6, 1e-6
    current = np.where(time > enable + delay, 1 - np.exp(-(time - enable - delay) / tau), 0) * 30e-3
    fitted_delay, fitted_tau, settle = model_fit.turn_on(time, current, enable)
    assert fitted_delay == pytest.approx(delay, rel=1e-2)
    assert fitted_tau == pytest.approx(tau, rel=1e-2)
    assert settle == pytest.approx(delay + tau * math.log(100), rel=1e-2)


def test_turn_on_overshoot_counts_last_entry():
    time = np.linspace(0, 10e-6, 10001)
    current = np.where(time > 2e-6, 1.0, 0.0)
    current[(time > 4e-6) & (time < 5e-6)] = 1.2
    assert model_fit.turn_on(time, current, 1e-6)[2] == pytest.approx(4e-6, rel=1e-3)


def test_turn_on_dead_supply():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasureError):
        model_fit.turn_on(time, np.zeros_like(time), 1e-6)


# parameter file

def parameters():
    values = {name: 0.0 for name in model_fit.parameter_names()}
    values.update(z0=100.0, vdd0=1.2, a1=1e3, p1=2.0, a2=1.5, p2=1.7, t_delay=1e-6, tau=1e-6)
    for code in model_fit.CODES:
        values.update(model_fit.chain_entries(f"t1_c{code}", np.eye(2, dtype=complex) * 2.0 ** (3 - code)))
    values.update(model_fit.chain_entries("t2", np.array([[0.5, 10], [0.001, 0.2]], dtype=complex)))
    return values


def test_parameters_round_trip(tmp_path):
    path = tmp_path / "model.params"
    model_fit.write_parameters(path, parameters(), "test")
    assert model_fit.read_parameters(path) == pytest.approx(parameters())


def test_parameters_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        model_fit.read_parameters(tmp_path / "none.params")


def test_parameters_garbled(tmp_path):
    path = tmp_path / "model.params"
    model_fit.write_parameters(path, parameters(), "test")
    text = path.read_text().replace("a2 1.5", "a2 1,5")
    path.write_text(text)
    with pytest.raises(MeasureError):
        model_fit.read_parameters(path)


def test_parameters_missing_name(tmp_path):
    path = tmp_path / "model.params"
    model_fit.write_parameters(path, parameters(), "test")
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("tau")))
    with pytest.raises(MeasureError, match="tau"):
        model_fit.read_parameters(path)


def test_model_gain_steps_by_code():
    values = parameters()
    gains = [model_fit.model_gain(values, code) for code in model_fit.CODES]
    # stage-1 chain matrices scale as 1/2 a code, so each code doubles the gain
    assert [model_fit.db(gains[code + 1] / gains[code]) for code in range(3)] == pytest.approx([6.0206] * 3)


def test_model_compresses_at_output_level():
    # stage 2 sits after the code gain, so every code compresses at the same output
    values = parameters()
    for code in (0, 3):
        linear = abs(model_fit.model_gain(values, code))
        point = model_fit.one_db_amplitude(values["a2"], values["p2"]) / linear
        small = abs(model_fit.model_output(values, code, 1e-6)) / 1e-6
        assert model_fit.db(abs(model_fit.model_output(values, code, point)) / point / small) == pytest.approx(-1, abs=0.01)


# wrdata of an sp run

def test_read_ports(tmp_path):
    path = tmp_path / "ports.txt"
    path.write_text(" frequency S_1_1 S_1_1 S_2_1 S_2_1\n"
                    " 2.42e9 0.1 0.2 3 4\n 2.44e9 0.5 -0.5 1 2\n")
    assert model_fit.read_ports(path) == {"S_1_1": 0.5 - 0.5j, "S_2_1": 1 + 2j}


def test_read_ports_without_carrier(tmp_path):
    path = tmp_path / "ports.txt"
    path.write_text(" frequency S_1_1 S_1_1\n 2.42e9 0.1 0.2\n")
    with pytest.raises(MeasureError, match="no point"):
        model_fit.read_ports(path)


def test_read_ports_garbled(tmp_path):
    path = tmp_path / "ports.txt"
    path.write_text(" frequency S_1_1 S_1_1\n 2.44e9 0.1 nan\n")
    with pytest.raises(MeasureError):
        model_fit.read_ports(path)


# split top

TOP = """* top
.subckt gisvane_static in_p in_n out_p out_n en gain1 gain0 vdd vss
Xsignal in_p in_n out_p out_n en gain1 gain0 bias_en vdd vss gisvane_signal
Xbias bias_en vdd vss gisvane_bias
.ends
.subckt gisvane_signal in_p in_n out_p out_n en gain1 gain0 bias_en vdd vss
Xcore in_p in_n d1_p d1_n g2_p g2_n d2_p d2_n
+ vss core_wiring
Xt1 d1_p d1_n vdd g2_p g2_n ct2 xfmr l1=6.5n
.ends
"""


def test_split_moves_only_the_core_gates():
    text = split_top.split(TOP)
    assert "Xcore in_p in_n d1_p d1_n g2c_p g2c_n d2_p d2_n vss core_wiring" in text
    assert "Xt1 d1_p d1_n vdd g2_p g2_n ct2 xfmr l1=6.5n" in text
    assert "Lsplit_p g2_p g2c_p 1" in text
    assert ".subckt gisvane_static_split in_p in_n out_p out_n en gain1 gain0 vdd vss g2_p g2_n g2c_p g2c_n" in text
    assert "Xsignal in_p in_n out_p out_n en gain1 gain0 bias_en vdd vss g2_p g2_n g2c_p g2c_n gisvane_signal_split" in text


def test_split_needs_one_core():
    with pytest.raises(MeasureError, match="Xcore"):
        split_top.split(TOP.replace("Xcore", "Xother"))


def test_split_of_real_top():
    from pathlib import Path
    text = split_top.split((Path(__file__).resolve().parents[1] / "circuits/gisvane.spice").read_text())
    assert text.count("g2c_p") >= 3


# supply against ripple frequency

def write_sweep(path, frequency, columns):
    names = "".join(f" {name} {name}" for name in columns)
    rows = [f" {f:.12e}" + "".join(f" {value.real:.12e} {value.imag:.12e}" for value in values)
            for f, *values in zip(frequency, *columns.values())]
    path.write_text(f" frequency{names}\n" + "\n".join(rows) + "\n")


def test_read_sweep(tmp_path):
    path = tmp_path / "ripple.txt"
    write_sweep(path, [10.0, 100.0], {"v(a)": np.array([1 + 2j, 3 - 4j]), "v(b)": np.array([0.5j, -0.5])})
    frequency, columns = model_fit.read_sweep(path)
    assert list(frequency) == [10.0, 100.0]
    assert list(columns["v(a)"]) == [1 + 2j, 3 - 4j]
    assert list(columns["v(b)"]) == [0.5j, -0.5]


@pytest.mark.parametrize("text, message", [
    (" frequency v(a) v(a)\n 10 1 nan\n 100 1 2\n", "non-finite"),
    (" frequency v(a) v(a)\n 10 1 2x\n 100 1 2\n", "not a number"),
    (" frequency v(a) v(b)\n 10 1 2\n 100 1 2\n", "do not pair"),
    (" frequency v(a) v(a)\n 100 1 2\n 10 1 2\n", "rise"),
    (" frequency v(a) v(a)\n 10 1 2\n", "fewer than two"),
    (" frequency v(a) v(a)\n 10 1 2\n 100 1\n", "expected 3 numbers"),
])
def test_read_sweep_garbled(tmp_path, text, message):
    path = tmp_path / "ripple.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        model_fit.read_sweep(path)


def test_read_sweep_missing(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        model_fit.read_sweep(tmp_path / "ripple.txt")


def test_log_sensitivity():
    # 2 % more gain and 10 mrad more phase over 20 mV
    low, high = (1.19, 2.0), (1.21, 2.0 * cmath.exp(0.02 + 0.01j))
    assert model_fit.log_sensitivity(low, high) == pytest.approx(1.0 + 0.5j)


def test_log_sensitivity_needs_rising_steps():
    with pytest.raises(MeasureError, match="do not rise"):
        model_fit.log_sensitivity((1.21, 2.0), (1.19, 2.1))


def test_supply_response_adds_nodes():
    ripple = {"vdd1": np.array([0.8, 0.02 - 0.1j]), "vb2": np.array([0.05, 0.01j])}
    partials = {"vdd1": 0.4 + 0.1j, "vb2": 4.0 - 1.5j}
    magnitude, phase = model_fit.supply_response(0.3 + 0.2j, partials, ripple)
    assert magnitude == pytest.approx([0.3 + 0.32 + 0.2, 0.3 + 0.4 * (0.02 - 0.1j) + 0.04j])
    assert phase == pytest.approx([0.2 + 0.08 - 0.075, 0.2 + 0.1 * (0.02 - 0.1j) - 0.015j])


def test_supply_response_needs_every_node():
    with pytest.raises(MeasureError, match="nodes"):
        model_fit.supply_response(0.3, {"vdd1": 0.4, "vb2": 4.0}, {"vdd1": np.ones(2)})


SECTIONS = [(0.45, -0.05, 150e3), (0.2, 0.04, 7e6)]


def test_section_response_limits():
    low, high = [1.0], [1e13]
    magnitude, phase = model_fit.section_response((1.0, 0.25), SECTIONS, low + high)
    assert magnitude[0] == pytest.approx(1.0, abs=1e-5)
    assert phase[0] == pytest.approx(0.25, abs=1e-5)
    assert magnitude[1] == pytest.approx(1.0 - 0.45 - 0.2, abs=1e-5)
    assert phase[1] == pytest.approx(0.25 + 0.05 - 0.04, abs=1e-5)


def test_section_response_at_corner():
    # alone, a section is half through at its corner, with a phase of 45 degrees
    magnitude, phase = model_fit.section_response((1.0, 0.0), [(0.6, 0.0, 1e6)], [1e6])
    assert magnitude[0] == pytest.approx(0.7 - 0.3j)
    assert phase[0] == pytest.approx(0.0)


@pytest.mark.parametrize("phase, larger", [(1j, "lower"), (-1j, "upper")])
def test_larger_sideband_either_side(phase, larger):
    # gain 1 + m + jp with M = 1 and P = +-j: one sideband cancels, the other doubles
    lower, upper = model_fit.sidebands(1.0, phase, 0.01)
    assert abs({"lower": lower, "upper": upper}[larger]) == pytest.approx(0.01)
    assert abs({"lower": upper, "upper": lower}[larger]) == pytest.approx(0.0, abs=1e-15)
    assert model_fit.larger_sideband_db(1.0, phase, 0.01) == pytest.approx(-40.0)


def test_am_sidebands_are_equal():
    lower, upper = model_fit.sidebands(0.9, 0.0, 0.01)
    assert lower == pytest.approx(upper) and abs(lower) == pytest.approx(0.0045)


def sweep():
    return np.logspace(1, 9, 161)


@pytest.mark.parametrize("order", [1, -1])
def test_fit_sections_recovers_two_sections(order):
    frequency = sweep()
    magnitude, phase = model_fit.section_response((1.0, 0.25), SECTIONS[::order], frequency)
    sections, error = model_fit.fit_sections(frequency, magnitude, phase)
    for fitted, known in zip(sections, SECTIONS):
        assert fitted[2] == pytest.approx(known[2], rel=1e-3)
        assert fitted[:2] == pytest.approx(known[:2], abs=1e-4)
    assert error < 1e-3


def test_fit_sections_of_one_node_held_by_a_capacitor():
    # a node that follows vdd at dc and is divided down to 3 % above 1 MHz
    frequency = sweep()
    ripple = {"vdd1": 0.03 + 0.75 / (1 + 1j * frequency / 1e6)}
    magnitude, phase = model_fit.supply_response(0.3 + 0.2j, {"vdd1": 0.4 + 0.1j}, ripple)
    sections, error = model_fit.fit_sections(frequency, magnitude, phase)
    assert error < 1e-3
    total = np.sum([section[:2] for section in sections], axis=0)
    assert total == pytest.approx([0.4 * 0.75, 0.1 * 0.75], abs=1e-4)


def test_fit_sections_needs_dc():
    frequency = np.logspace(3.5, 9, 111)
    magnitude, phase = model_fit.section_response((1.0, 0.25), SECTIONS, frequency)
    with pytest.raises(MeasureError, match="two decades"):
        model_fit.fit_sections(frequency, magnitude, phase)


def test_fit_sections_needs_the_band():
    frequency = np.array([10.0, 1e5, 1e6, 1e7])
    magnitude, phase = model_fit.section_response((1.0, 0.25), SECTIONS, frequency)
    with pytest.raises(MeasureError, match="fewer than eight"):
        model_fit.fit_sections(frequency, magnitude, phase)


def test_interpolate_response():
    frequency = np.array([1e6, 1e7])
    assert model_fit.interpolate_response(frequency, np.array([1 + 1j, 3 - 1j]), 10 ** 6.5) == pytest.approx(2)
    with pytest.raises(MeasureError, match="outside"):
        model_fit.interpolate_response(frequency, np.array([1, 3]), 5e7)
