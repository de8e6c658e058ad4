#!/usr/bin/env python3
"""Write circuits/gain_ctrl.spice from the Yosys JSON netlist of gain_ctrl."""

import json
import sys

TOP = "gain_ctrl"
PORTS = [
    "en", "gain1", "gain0",
    "grp_on3", "grp_on2", "grp_on1", "grp_on0",
    "grp_off3", "grp_off2", "grp_off1", "grp_off0",
    "bias_en", "vdd", "vss",
]
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
HEADER = """\
* GENERATED FILE, do not edit by hand.
* Written by scripts/gain_ctrl.tcl (Yosys, then scripts/gain_ctrl_spice.py) from rtl/gain_ctrl.sv.
* Regenerate with: TMPDIR=/tmp yosys -q -c scripts/gain_ctrl.tcl
* IHP SG13G2 standard cells, defined by the kit's sg13g2_stdcell.spice
"""


def fail(message):
    sys.exit(f"gain_ctrl_spice: {message}")


def kit_pins(path):
    pins = {}
    with open(path) as kit:
        for line in kit:
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt":
                pins[fields[1]] = fields[2:]
    if not pins:
        fail(f"no .subckt lines in {path}")
    return pins


def port_nets(module):
    names = {}
    inputs = set()
    for port, info in module["ports"].items():
        bits = info["bits"]
        if info.get("upto") or info.get("offset", 0):
            fail(f"port {port} is not declared [N:0]")
        for index, bit in enumerate(bits):
            if not isinstance(bit, int):
                fail(f"port {port} is tied to constant {bit!r}")
            if bit in names:
                fail(f"port {port} shares a net with {names[bit]}, a buffer is missing")
            names[bit] = port if len(bits) == 1 else f"{port}{index}"
            if info["direction"] == "input":
                inputs.add(bit)
    expected = [port for port in PORTS if port not in SUPPLIES.values()]
    if sorted(names.values()) != sorted(expected):
        fail(f"ports {sorted(names.values())} differ from {sorted(expected)}")
    return names, inputs


def main():
    if len(sys.argv) != 4:
        fail("usage: gain_ctrl_spice.py NETLIST.json KIT.spice OUT.spice")
    json_path, kit_path, out_path = sys.argv[1:]

    with open(json_path) as handle:
        modules = json.load(handle)["modules"]
    if TOP not in modules:
        fail(f"module {TOP} not in {json_path}")
    module = modules[TOP]
    pins = kit_pins(kit_path)
    nets, inputs = port_nets(module)
    port_outputs = set(nets) - inputs

    # cells against the kit pins, each named after the net it drives
    drivers = {}
    loads = {}
    cells = []
    for cell in module["cells"].values():
        kind = cell["type"]
        if not kind.startswith("sg13g2_") or kind not in pins:
            fail(f"cell type {kind} is not in the kit SPICE")
        signal_pins = [pin for pin in pins[kind] if pin not in SUPPLIES]
        if len(signal_pins) + len(SUPPLIES) != len(pins[kind]):
            fail(f"{kind} lacks a VDD or VSS pin in the kit SPICE")
        if sorted(cell["connections"]) != sorted(signal_pins):
            fail(f"{kind} connects {sorted(cell['connections'])}, kit has {signal_pins}")
        outputs = []
        for pin, bits in cell["connections"].items():
            if len(bits) != 1 or not isinstance(bits[0], int):
                fail(f"{kind} pin {pin} is tied to {bits}")
            bit = bits[0]
            nets.setdefault(bit, f"n{bit}")
            if cell["port_directions"][pin] == "output":
                if bit in drivers or bit in inputs:
                    fail(f"net {nets[bit]} has more than one driver")
                drivers[bit] = kind
                outputs.append(bit)
            else:
                loads[bit] = loads.get(bit, 0) + 1
        if len(outputs) != 1:
            fail(f"{kind} has {len(outputs)} outputs")
        cells.append((nets[outputs[0]], kind, cell["connections"]))

    # drivers and loads
    for bit, name in nets.items():
        if bit not in inputs and bit not in drivers:
            fail(f"net {name} has no driver cell")
        if bit not in port_outputs and bit not in loads:
            fail(f"net {name} has no load")

    # Pins go in the kit's .subckt order by name, because write_spice would
    # list them in Liberty order, which need not match the kit SPICE.
    lines = [HEADER, f".subckt {TOP} {' '.join(PORTS)}"]
    for driven, kind, connections in sorted(cells):
        order = [SUPPLIES.get(pin) or nets[connections[pin][0]] for pin in pins[kind]]
        lines.append(f"x{driven} {' '.join(order)} {kind}")
    lines.append(f".ends {TOP}\n")
    with open(out_path, "w") as out:
        out.write("\n".join(lines))
    print(f"gain_ctrl_spice: {len(cells)} cells written to {out_path}")


if __name__ == "__main__":
    main()
