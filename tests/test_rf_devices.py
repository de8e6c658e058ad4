import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))
import rf_devices  # noqa: E402


def finger(name, drain, gate, source, ad="0.19p", as_="0.19p"):
    return (f"{name} {drain} {gate} {source} vss sg13_lv_nmos ad={ad} pd=1.38u as={as_} ps=1.38u "
            "w=1u l=0.18u pre_layout=0\n")


def test_forty_fingers_become_two_devices_of_twenty():
    lines = [".subckt core d g vss\n"]
    for k in range(40):
        # every other finger drawn with source and drain exchanged, as Magic writes them
        lines.append(finger(f"X{k}", "d", "g", "vss", ad="0.2p", as_="0.1p") if k % 2
                     else finger(f"X{k}", "vss", "g", "d", ad="0.1p", as_="0.2p"))
    lines += ["C1 d vss 1.5f\n", ".ends\n"]
    out = rf_devices.convert(lines)
    devices = [line for line in out if line.startswith("XRF")]
    assert len(devices) == 2
    for device in devices:
        words = device.split()
        assert words[1:5] == ["d", "g", "vss", "vss"]
        params = dict(word.split("=") for word in words[6:])
        assert params["w"] == "20u" and params["ng"] == "20" and params["rfmode"] == "1"
        assert rf_devices.number(params["ad"]) == pytest.approx(20 * 0.2e-12)
        assert rf_devices.number(params["as"]) == pytest.approx(20 * 0.1e-12)
    assert "C1 d vss 1.5f" in out and out[-1] == ".ends"


def test_shorted_dummy_is_dropped_and_other_devices_kept():
    switch = "X9 vb on vbu vss sg13_lv_nmos w=1u l=0.13u\n"
    lines = [finger("X1", "vss", "vss", "vss"), switch, finger("X2", "rep", "vb", "vss"),
             finger("X3", "vss", "vb", "rep")]
    out = rf_devices.convert(lines)
    assert switch.strip() in out
    devices = [line for line in out if line.startswith("XRF")]
    assert len(devices) == 1 and "w=2u" in devices[0] and "ng=2" in devices[0]


def test_a_count_that_does_not_split_fails():
    lines = [finger(f"X{k}", "d", "g", "vss") for k in range(30)]
    with pytest.raises(ValueError):
        rf_devices.convert(lines)


def test_a_garbled_value_fails():
    with pytest.raises(ValueError):
        rf_devices.convert([finger("X1", "d", "g", "vss", ad="0.19q")])
