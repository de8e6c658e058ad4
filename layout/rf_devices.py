"""Extracted core with its RF transistors as the schematic draws them.

Magic extracts every finger of an RF transistor as a device of its own, which
the kit's models then simulate without the finger count that their RF network
(rfmode=1) scales with, and which makes the whole-circuit transients ten times
slower. This script reads Magic's netlist of the core (signoff extract), joins
the fingers that share all four nets into devices of the schematic's finger
count, each with rfmode=1 and the sum of its fingers' junction areas and
perimeters, drops dummies whose four terminals are one net, and keeps every
other device and every capacitor of the extraction as it is. It then places the
stage-1 wiring inside the core that layout/core.py works out (source network
and gate branches) as plain resistors, since Magic's netlist has one vss net.

    python3 layout/rf_devices.py build/extracted/core.spice build/extracted/core_rf.spice \
        build/gds/core_inner_wiring.txt
"""

import math
import re
import sys
from collections import OrderedDict

# RF finger (model, finger width, length) -> fingers per device in circuits/core.spice
FINGERS = {("sg13_lv_nmos", "1u", "0.18u"): 20, ("sg13_hv_nmos", "10u", "0.45u"): 16}
AREAS = ("ad", "as", "pd", "ps")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# stage-1 wiring inside the core: drain net of each side -> its source node
INNER = ("source1_difference", "source1_common", "gate1")
STAGE1_MODEL = "sg13_lv_nmos"
SIDES = {"d1_p": "source1_p", "d1_n": "source1_n"}
COMMON = "source1_common"
REPLICA = "rep1"


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-z]?)", text)
    if not match or match.group(2) not in SCALE:
        raise ValueError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def join(lines):
    """Continuation lines (+) joined to the line they continue."""
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.rstrip("\n"))
    return out


def convert(lines):
    groups = OrderedDict()
    out, devices, place = [], 0, None
    for line in join(lines):
        words = line.split()
        if not words or not words[0].upper().startswith("X") or len(words) < 6:
            out.append(line)
            continue
        nets, model = words[1:5], words[5]
        params = dict(word.split("=", 1) for word in words[6:])
        key = (model, params.get("w"), params.get("l"))
        if key not in FINGERS:
            out.append(line)
            continue
        drain, gate, source, bulk = nets
        if len({drain, gate, source, bulk}) == 1:
            continue                                   # a dummy: all four terminals on one net
        if drain == bulk or (source != bulk and drain > source):
            drain, source = source, drain              # the bulk side is the source
            params["ad"], params["as"] = params["as"], params["ad"]
            params["pd"], params["ps"] = params["ps"], params["pd"]
        groups.setdefault((key, drain, gate, source, bulk), []).append(params)
        if place is None:
            place = len(out)                           # the joined devices go where the first finger was
    merged = []
    for (key, drain, gate, source, bulk), fingers in groups.items():
        model, width, length = key
        count = min(FINGERS[key], len(fingers))
        if len(fingers) % count:
            raise ValueError(f"{len(fingers)} fingers of {model} on {drain} {gate} {source} "
                             f"do not split into devices of {count}")
        for first in range(0, len(fingers), count):
            part = fingers[first:first + count]
            sums = {name: sum(number(finger[name]) for finger in part) for name in AREAS}
            devices += 1
            merged.append(f"XRF{devices} {drain} {gate} {source} {bulk} {model} "
                          f"w={number(width) * count * 1e6:.6g}u l={length} ng={count} "
                          + " ".join(f"{name}={sums[name]:.6g}" for name in AREAS)
                          + " pre_layout=0 rfmode=1")
    place = len(out) if place is None else place
    return out[:place] + merged + out[place:]


def read_wiring(path):
    """Inner wiring of the core from layout/core.py, a name and its ohms a line."""
    ohms = {}
    with open(path) as table:
        for count, line in enumerate(table, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            try:
                value = float(words[1]) if len(words) == 2 else None
            except ValueError:
                value = None
            if words[0] not in INNER or words[0] in ohms or value is None or not 0 < value < math.inf:
                raise ValueError(f"{path}, line {count}: cannot read {line.strip()!r}")
            ohms[words[0]] = value
    missing = [name for name in INNER if name not in ohms]
    if missing:
        raise ValueError(f"{path}: no value for {', '.join(missing)}")
    return ohms


def wire(lines, ohms):
    """Stage-1 sources and bulks onto their side nodes, the replica onto the common node,
    and a gate branch resistor in front of every stage-1 gate."""
    nodes = {word for line in lines for word in line.split()[1:] if "=" not in word}
    out, resistors, made, last = [], [], {*SIDES.values(), COMMON}, None
    found = {drain: 0 for drain in (*SIDES, REPLICA)}
    for line in lines:
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("XRF") or words[5] != STAGE1_MODEL \
                or words[1] not in found:
            out.append(line)
            continue
        name, drain, gate, source, bulk = words[:5]
        if source != "vss" or bulk != "vss":
            raise ValueError(f"{name} on {drain} has its source and bulk on {source} and {bulk}, not vss")
        found[drain] += 1
        if drain == REPLICA:
            words[3:5] = [COMMON, COMMON]
        else:
            inside = f"{name.lower()}_gate"
            made.add(inside)
            words[2:5] = [inside, SIDES[drain], SIDES[drain]]
            resistors.append(f"Rgate_{name.lower()} {inside} {gate} {ohms['gate1']:.6g}")
        out.append(" ".join(words))
        last = len(out)
    if not found[REPLICA] or not found["d1_p"] or found["d1_p"] != found["d1_n"]:
        raise ValueError("expected stage-1 devices on d1_p and d1_n in equal numbers and a replica on "
                         f"{REPLICA}, found {found['d1_p']}, {found['d1_n']} and {found[REPLICA]}")
    for side in SIDES.values():
        resistors.append(f"R{side} {side} {COMMON} {ohms['source1_difference']:.6g}")
    resistors.append(f"R{COMMON} {COMMON} vss {ohms['source1_common']:.6g}")
    if taken := nodes & made:
        raise ValueError(f"the extraction already has the nodes {' '.join(sorted(taken))}")
    return out[:last] + resistors + out[last:]


def main(source, target, wiring):
    ohms = read_wiring(wiring)
    with open(source) as netlist:
        lines = netlist.readlines()
    converted = wire(convert(lines), ohms)
    header = [f"* Generated by layout/rf_devices.py from {source} and {wiring}.",
              "* RF fingers joined into the schematic's devices with rfmode=1, every capacitor kept, and",
              "* the stage-1 source network and gate branches placed as resistors. Do not edit by hand."]
    with open(target, "w") as netlist:
        netlist.write("\n".join(header + converted) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: rf_devices.py MAGIC_NETLIST OUTPUT INNER_WIRING (the inner wiring file is written by make layout)")
    try:
        main(*sys.argv[1:])
    except (OSError, ValueError) as error:
        sys.exit(f"rf_devices.py: {error}")
