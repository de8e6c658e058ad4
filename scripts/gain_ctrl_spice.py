#!/usr/bin/env python3
"""Write circuits/TOP.spice from the Yosys JSON netlist of gain_ctrl or control."""

import json
import sys

# pins in the order of the .subckt line, buses from their top bit down
PORTS = {
    "gain_ctrl": [
        "en", "gain1", "gain0",
        "grp_on3", "grp_on2", "grp_on1", "grp_on0",
        "grp_off3", "grp_off2", "grp_off1", "grp_off0",
        "bias_en", "vdd", "vss",
    ],
    "control": [
        "en", "gain1", "gain0", "burst", "tx", "clk",
        "grp_on3", "grp_on2", "grp_on1", "grp_on0",
        "grp_off3", "grp_off2", "grp_off1", "grp_off0",
        "keep_on3", "keep_on2", "keep_on1", "keep_on0",
        "keep_off3", "keep_off2", "keep_off1", "keep_off0",
        "bias_en", "park", "lite", "fol_en", "hand_in", "hand_out",
        "ramp4", "ramp3", "ramp2", "ramp1", "ramp0", "ready", "vdd", "vss",
    ],
}
PORTS["control_static"] = PORTS["control"]
SOURCES = {
    "control_static": "rtl/control.sv with burst tied low (wrapper in the script)",
    "gain_ctrl": "rtl/gain_ctrl.sv",
    "control": "rtl/control.sv, rtl/sequencer.sv and rtl/gain_ctrl.sv",
}
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}

# inputs that a view leaves without load, since it ties their function off
UNUSED = {"control_static": {"burst", "tx", "clk"}}
CLOCK_GATE = "sg13g2_lgcp_1"
FLOP = "sg13g2_dfrbpq_1"


def header(top):
    lines = [
        "* GENERATED FILE, do not edit by hand.",
        f"* Written by scripts/gain_ctrl.tcl (Yosys, then scripts/gain_ctrl_spice.py) from {SOURCES[top]}.",
        "* Regenerate with: TMPDIR=/tmp yosys -q -c scripts/gain_ctrl.tcl",
        "* IHP SG13G2 standard cells, defined by the kit's sg13g2_stdcell.spice",
    ]
    if top == "control":
        lines.append("* Pin order is fixed: inputs, outputs with buses from the top bit down, vdd, vss")
    return "\n".join(lines) + "\n"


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


def port_nets(module, ports):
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
    expected = [port for port in ports if port not in SUPPLIES.values()]
    if sorted(names.values()) != sorted(expected):
        fail(f"ports {sorted(names.values())} differ from {sorted(expected)}")
    return names, inputs


def check_clocks(top, cells, nets):
    """Every flop runs on the gated clock, and the gate on the clk pin."""
    gates = [connections for _, kind, connections in cells if kind == CLOCK_GATE]
    flops = [connections for _, kind, connections in cells if kind == FLOP]
    if top != "control":
        if gates or flops:
            fail(f"{top} holds a clock gate or flops")
        return
    if len(gates) != 1:
        fail(f"{len(gates)} clock gates, want one")
    if nets[gates[0]["CLK"][0]] != "clk":
        fail(f"the clock gate runs on {nets[gates[0]['CLK'][0]]}, not clk")
    gated = gates[0]["GCLK"][0]
    for connections in flops:
        if connections["CLK"][0] != gated:
            fail(f"a flop runs on {nets[connections['CLK'][0]]}, not the gated clock")


def main():
    if len(sys.argv) != 5 or sys.argv[1] not in PORTS:
        fail(f"usage: gain_ctrl_spice.py {{{','.join(PORTS)}}} NETLIST.json KIT.spice OUT.spice")
    top, json_path, kit_path, out_path = sys.argv[1:]

    with open(json_path) as handle:
        modules = json.load(handle)["modules"]
    if top not in modules:
        fail(f"module {top} not in {json_path}")
    module = modules[top]
    pins = kit_pins(kit_path)
    nets, inputs = port_nets(module, PORTS[top])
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
        if bit not in port_outputs and bit not in loads and name not in UNUSED.get(top, ()):
            fail(f"net {name} has no load")

    check_clocks(top, cells, nets)

    # Pins go in the kit's .subckt order by name, because write_spice would
    # list them in Liberty order, which need not match the kit SPICE.
    lines = [header(top), f".subckt {top} {' '.join(PORTS[top])}"]
    for driven, kind, connections in sorted(cells):
        order = [SUPPLIES.get(pin) or nets[connections[pin][0]] for pin in pins[kind]]
        lines.append(f"x{driven} {' '.join(order)} {kind}")
    lines.append(f".ends {top}\n")
    with open(out_path, "w") as out:
        out.write("\n".join(lines))
    print(f"gain_ctrl_spice: {len(cells)} cells written to {out_path}")


if __name__ == "__main__":
    main()
