import os
import subprocess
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


WIRING = ("# inner wiring\n"
          "source1_difference 0.42\n"
          "source1_common 2.04\n"
          "gate1 17.2\n")


def stage1(drain, gate, fingers):
    return [finger(f"X{drain}{k}", drain, gate, "vss") for k in range(fingers)]


def wired(tmp_path, text=WIRING):
    path = tmp_path / "core_inner_wiring.txt"
    path.write_text(text)
    lines = ([".subckt core d1_p d1_n rep1 vb1 vss\n"] + stage1("d1_p", "g_p", 40) + stage1("d1_n", "g_n", 20)
             + stage1("d1_n", "g_n2", 20) + stage1("rep1", "vb1", 2) + ["C1 g_p vss 2f\n", ".ends\n"])
    return rf_devices.wire(rf_devices.convert(lines), rf_devices.read_wiring(path))


def elements(out, letter):
    return {words[0]: words[1:] for words in (line.split() for line in out) if words and words[0][0] == letter}


def test_stage1_sources_and_gates_get_their_resistors(tmp_path):
    out = wired(tmp_path)
    devices, resistors = elements(out, "X"), elements(out, "R")
    assert resistors["Rsource1_p"] == ["source1_p", "source1_common", "0.42"]
    assert resistors["Rsource1_n"] == ["source1_n", "source1_common", "0.42"]
    assert resistors["Rsource1_common"] == ["source1_common", "vss", "2.04"]
    sides = {"d1_p": [], "d1_n": []}
    for name, nodes in devices.items():
        if nodes[0] == "rep1":
            assert nodes[1:4] == ["vb1", "source1_common", "source1_common"]
            continue
        side = "source1_p" if nodes[0] == "d1_p" else "source1_n"
        assert nodes[1] == f"{name.lower()}_gate" and nodes[2:4] == [side, side]
        assert resistors[f"Rgate_{name.lower()}"][0] == nodes[1]
        assert resistors[f"Rgate_{name.lower()}"][2] == "17.2"
        sides[nodes[0]].append(resistors[f"Rgate_{name.lower()}"][1])
    assert sorted(sides["d1_p"]) == ["g_p", "g_p"] and sorted(sides["d1_n"]) == ["g_n", "g_n2"]
    assert len(resistors) == 7 and "C1 g_p vss 2f" in out and out[-1] == ".ends"
    assert out.index(".ends") > max(out.index(line) for line in out if line.startswith("R"))


@pytest.mark.parametrize("text", [
    WIRING.replace("0.42", "0.42x"),
    WIRING.replace("gate1 17.2", "gate1"),
    WIRING.replace("gate1 17.2\n", ""),
    WIRING + "gate1 17.2\n",
    WIRING.replace("source1_common 2.04", "source1_common -2.04"),
    WIRING.replace("source1_common", "source_common"),
    WIRING.replace("17.2", "nan"),
])
def test_a_garbled_wiring_file_fails(tmp_path, text):
    with pytest.raises(ValueError, match="cannot read|no value"):
        wired(tmp_path, text)


def test_a_missing_wiring_file_fails(tmp_path):
    with pytest.raises(OSError):
        rf_devices.read_wiring(tmp_path / "core_inner_wiring.txt")


def test_stage1_devices_off_vss_fail(tmp_path):
    path = tmp_path / "core_inner_wiring.txt"
    path.write_text(WIRING)
    lines = stage1("d1_p", "g_p", 20) + stage1("rep1", "vb1", 2) + [finger(f"Xn{k}", "d1_n", "g_n", "vx")
                                                                   for k in range(20)]
    with pytest.raises(ValueError, match="not vss"):
        rf_devices.wire(rf_devices.convert(lines), rf_devices.read_wiring(path))


def test_the_script_needs_the_wiring_file(tmp_path):
    script = os.path.join(os.path.dirname(rf_devices.__file__), "rf_devices.py")
    magic = tmp_path / "core.spice"
    magic.write_text("".join(stage1("d1_p", "g_p", 20) + stage1("d1_n", "g_n", 20) + stage1("rep1", "vb1", 2)))
    run = subprocess.run([sys.executable, script, str(magic), str(tmp_path / "core_rf.spice")],
                         capture_output=True, text=True)
    assert run.returncode != 0 and "INNER_WIRING" in run.stderr
    assert not (tmp_path / "core_rf.spice").exists()
