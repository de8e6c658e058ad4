# Gisvane core layout, drawn with the SG13G2 PCells

import os
import klayout.db as db

# device sizes, equal to circuits/core.spice
CC = 11.3                            # coupling capacitor side
CN1 = 2.8                            # stage-1 neutralization capacitor side
CN2 = 20.6                           # stage-2 neutralization capacitor side
RB_W, RB_L = 0.5, 38.0               # unit gate bias resistor
UNIT_W, UNIT_L, UNIT_NG = 20.0, 0.18, 20
SLICE_W, SLICE_L, SLICE_NG = 160.0, 0.45, 16
SLICES = 16                          # per side
REP1_W, REP1_NG = 2.0, 2
REP2_W, REP2_NG = 20.0, 2
SERIES_W, SHUNT_W, SWITCH_L = 1.0, 2.0, 0.13

UNIT_GROUPS = [0, 1, 2, 2, 3, 3, 3, 3]      # group of units U0 ... U7
ROW_ORDER = [4, 2, 5, 1, 0, 6, 3, 7]        # units from left to right: groups 3 2 3 1 0 3 2 3

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Sheet and via resistances are the typical values of the kit's SG13G2
# interconnect technology description for parasitic extraction (typical
# corner, conductor and via tables): Metal1 110, Metal2 to Metal5 88,
# TopMetal1 18 and TopMetal2 11 mOhm/sq, Via1 to Via4 9, TopVia1 2.2 and
# TopVia2 1.1 Ohm per cut.
SHEET = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
         "TopMetal1": 0.018, "TopMetal2": 0.011}
CUT = {"Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2, "TopVia2": 1.1}

LAYER = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
         "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0),
         "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
         "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
MIN_WIDTH = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2,
             "TopMetal1": 1.64, "TopMetal2": 2.0}
# cut, size, space, enclosure by the metal below and above
VIA = {"Metal1": ("Via1", 0.19, 0.29, 0.06, 0.06), "Metal2": ("Via2", 0.19, 0.29, 0.06, 0.06),
       "Metal3": ("Via3", 0.19, 0.29, 0.06, 0.06), "Metal4": ("Via4", 0.19, 0.29, 0.06, 0.06),
       "Metal5": ("TopVia1", 0.42, 0.42, 0.1, 0.42), "TopMetal1": ("TopVia2", 0.9, 1.06, 0.5, 0.5)}

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("core")
IDENTITY = db.DCplxTrans()
ROTATED = db.DCplxTrans(1, 180, False, 0, 0)


def rect(layer, x1, y1, x2, y2, t=IDENTITY):
    box = t * db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layout.layer(*LAYER[layer])).insert(box)
    return box


def strap(layer, x1, y1, x2, y2, t=IDENTITY):
    """Draw a straight strap and give its resistance along its longer side."""
    rect(layer, x1, y1, x2, y2, t)
    length, width = sorted((abs(x2 - x1), abs(y2 - y1)), reverse=True)
    return SHEET[layer] * length / width


def via(x1, y1, x2, y2, bottom, upper, t=IDENTITY):
    """Via stack filling a box from one metal up to another; returns its resistance."""
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    levels = METALS[METALS.index(bottom):METALS.index(upper) + 1]
    for metal in levels:
        grow = max(0.0, (MIN_WIDTH[metal] - (x2 - x1)) / 2), max(0.0, (MIN_WIDTH[metal] - (y2 - y1)) / 2)
        rect(metal, x1 - grow[0], y1 - grow[1], x2 + grow[0], y2 + grow[1], t)
    ohms = 0.0
    for metal in levels[:-1]:
        cut, size, space, below, above = VIA[metal]
        margin = max(below, above)
        columns = max(1, int((x2 - x1 - 2 * margin + space) / (size + space) + 1e-6))
        rows = max(1, int((y2 - y1 - 2 * margin + space) / (size + space) + 1e-6))
        x0 = (x1 + x2) / 2 - (columns * size + (columns - 1) * space) / 2
        y0 = (y1 + y2) / 2 - (rows * size + (rows - 1) * space) / 2
        for i in range(columns):
            for j in range(rows):
                px, py = x0 + i * (size + space), y0 + j * (size + space)
                rect(cut, px, py, px + size, py + size, t)
        ohms += CUT[cut] / (columns * rows)
    return ohms


def label(layer, text, x, y):
    number = LAYER[layer][0]
    top.shapes(layout.layer(number, 25)).insert(db.DText(text, x, y))


def place(name, params, x, y, t=IDENTITY, anchor=None):
    """Place one PCell with the given point of its own (default its origin) at x, y."""
    cell = layout.create_cell(name, "SG13_dev", params)
    ax, ay = anchor(cell) if anchor else (0.0, 0.0)
    top.insert(db.DCellInstArray(cell.cell_index(), t * db.DCplxTrans(x - ax, y - ay)))
    return cell


def active_box(cell):
    boxes = [s.dbbox() for s in cell.shapes(layout.layer(*LAYER["Activ"])).each() if s.is_box()]
    return min(boxes, key=lambda box: box.area())


def rf_device(name, width, length, fingers, x, y, t=IDENTITY, gate="top", dummy=False, gate_span=0.19,
              comb=(0.5, 0.5)):
    """RF transistor with its active's lower left at x, y: sources join on a left comb, drains
    on a right comb (Metal2, comb gives their widths), and the guard ring is tied to the source
    comb. The gate ring gets a row of Via1 cuts gate_span wide; returns the active's corners
    and the cut count."""
    params = {"w": f"{width}u", "l": f"{length}u", "ng": str(fingers)}
    cell = place(name, params, x, y, t, lambda c: (active_box(c).left, active_box(c).bottom))
    active = active_box(cell)
    shift = db.DVector(x - active.left, y - active.bottom)
    strips = sorted((s.dbbox().moved(shift) for s in cell.shapes(layout.layer(*LAYER["Metal2"])).each()),
                    key=lambda box: box.bottom)
    x1, y1, x2, y2 = x, y, x + active.width(), y + active.height()
    for k, strip in enumerate(strips):
        if k % 2:
            rect("Metal2", strip.right, strip.bottom, x2 + 1.11, strip.top, t)
        else:
            rect("Metal2", x1 - 1.11, strip.bottom, strip.left, strip.top, t)
    sources, drains = strips[0::2], strips[1::2]
    rect("Metal2", x1 - 0.61 - comb[0], sources[0].bottom, x1 - 0.61, sources[-1].top, t)
    rect("Metal2", x2 + 0.61, drains[0].bottom, x2 + 0.61 + comb[1], drains[-1].top, t)
    cuts = y1 + 0.3
    while cuts + 0.19 < y2 - 0.3:
        rect("Via1", x1 - 1.045, cuts, x1 - 0.855, cuts + 0.19, t)
        cuts += 0.6
    middle = (x1 + x2) / 2
    ring = y2 + 0.235 if gate == "top" else y1 - 0.535
    if dummy:
        guard = (y2 + 1.215) if gate == "top" else (y1 - 1.215)
        rect("Metal1", middle - 1.0, ring, middle + 1.0, guard, t)
        return x1, y1, x2, y2, 0
    # a row of Via1 cuts along the gate ring's bar, under the gate strap
    span = min(gate_span, x2 - x1 - 0.4) / 2
    cuts = int((2 * span - 0.19) / 0.48 + 1e-6) + 1
    start = middle - (cuts * 0.19 + (cuts - 1) * 0.29) / 2
    for k in range(cuts):
        rect("Via1", start + 0.48 * k, ring + 0.055, start + 0.48 * k + 0.19, ring + 0.245, t)
    return x1, y1, x2, y2, cuts


def switch(kind, width, x, y, t, gate_pad_x):
    """Plain MOS switch with its active's lower left at x, y and a gate contact below it at
    gate_pad_x; returns the x of source, drain and gate pad."""
    place(kind, {"w": f"{width}u", "l": f"{SWITCH_L}u", "ng": "1"}, x, y, t)
    poly = x + 0.34
    rect("GatPoly", poly, y - 0.18, poly + SWITCH_L, y - 0.5, t)
    rect("GatPoly", min(gate_pad_x - 0.18, poly), y - 0.86, max(gate_pad_x + 0.18, poly + SWITCH_L), y - 0.5, t)
    rect("Cont", gate_pad_x - 0.08, y - 0.76, gate_pad_x + 0.08, y - 0.6, t)
    rect("Metal1", gate_pad_x - 0.15, y - 0.88, gate_pad_x + 0.15, y - 0.48, t)
    rect("Metal1", x + 0.04, y + 0.2, x + 0.26, y + width - 0.2, t)
    rect("Metal1", x + 0.55, y + 0.2, x + 0.77, y + width - 0.2, t)
    return x + 0.15, x + 0.66, gate_pad_x


def tap(x, y_from, y_to, t):
    """Metal2 drop from a Metal1 pad to a Metal3 bus."""
    rect("Via1", x - 0.095, y_from - 0.095, x + 0.095, y_from + 0.095, t)
    rect("Metal2", x - 0.15, min(y_from, y_to) - 0.2, x + 0.15, max(y_from, y_to) + 0.2, t)
    rect("Via2", x - 0.095, y_to - 0.095, x + 0.095, y_to + 0.095, t)


# stage-1 rows, from the axis of the stage outwards (p side up)
BUS_PITCH, BUS_WIDTH = 0.8, 0.4
BUSES = ["vss", "vb1", "grp_off0", "grp_off1", "grp_off2", "grp_off3",
         "grp_on0", "grp_on1", "grp_on2", "grp_on3"]


def bus_y(name):
    k = BUSES.index(name)
    return (1.0 + BUS_PITCH * (k // 2)) * (1 if k % 2 else -1)


BAND = 5.4                            # switches, each side of the buses
CN_X = 4.0                            # neutralization capacitor and gate spine
CN_Y = 8.6
D1_Y = CN_Y + 0.6 + CN1 + 1.8
VSS1_Y = D1_Y + 3.8
DEV1_Y = VSS1_Y + 1.6
UNIT_PITCH = 16.0
COMBS1 = (1.5, 1.3)                   # source and drain comb widths of a unit
RB_X = -CC / 2 - 1.9


def half(xc, side, group):
    """One side of a stage-1 unit; the n side is the p side turned by 180 degrees."""
    t = db.DCplxTrans(xc, 0) * (IDENTITY if side == "p" else ROTATED)
    sign = 1 if side == "p" else -1
    # neutralization capacitor of the other side, bottom plate on this side's gate
    place("cmim", {"w": f"{CN1}u", "l": f"{CN1}u"}, CN_X - CN1 / 2, CN_Y + 0.6, t)
    cross = strap("TopMetal1", CN_X - 0.82, CN_Y + 0.6 + CN1 / 2, CN_X + 0.82, -(D1_Y + 1.0), t)
    # RF device, drain to d1, source to vss
    # combs as wide as the space to the gate spine allows; each comb is a line fed at one
    # end and tapped evenly by the strips, so it counts a third of its length
    x1, y1, x2, y2, gate_cuts = rf_device("rfnmos", UNIT_W, UNIT_L, UNIT_NG, -0.5, DEV1_Y, t, comb=COMBS1)
    drain = via(x2 + 0.4, D1_Y + 0.2, x2 + 1.6, D1_Y + 2.8, "Metal2", "TopMetal1", t)
    rect("Metal2", x2 + 0.61, D1_Y + 2.8, x2 + 0.61 + COMBS1[1], (y1 + y2) / 2, t)
    drain += SHEET["Metal2"] * (y1 - D1_Y - 2.8) / COMBS1[1]
    drain += SHEET["Metal2"] * (y2 - y1) / COMBS1[1] / 3
    rect("Metal2", x1 - 2.1, VSS1_Y, x1 - 0.61, y1, t)
    source = via(x1 - 2.1, VSS1_Y + 0.1, x1 - 0.61, VSS1_Y + 1.9, "Metal2", "Metal4", t)
    source += SHEET["Metal2"] * (y2 - y1) / COMBS1[0] / 3
    # gate to the spine, spine to the coupling capacitor's bottom plate. The gate ring's
    # side bars feed the fingers from both ends, so they count a sixth of their length.
    gate_y = y2 + 1.6
    gate = CUT["Via1"] / gate_cuts + SHEET["Metal1"] * (y2 - y1) / 0.3 / 6
    gate += strap("Metal2", -0.25, y2 + 0.2, 0.25, gate_y + 0.5, t)
    gate += via(-0.5, gate_y, 0.5, gate_y + 1.0, "Metal2", "Metal5", t)
    gate += strap("Metal5", -0.5, gate_y, CN_X, gate_y + 1.0, t)
    cc_y = gate_y + 1.6
    rect("Metal5", CN_X - 1.5, BAND - 0.1, CN_X + 1.5, cc_y + 0.1, t)
    gate += SHEET["Metal5"] * (cc_y - gate_y - 0.5) / 3.0
    place("cmim", {"w": f"{CC}u", "l": f"{CC}u"}, -CC / 2, cc_y + 0.6, t)
    top_of_cc = cc_y + 0.6 + CC
    coupling = via(-CC / 2 + 0.6, top_of_cc - CC + 1.0, CC / 2 - 0.6, top_of_cc - 1.0, "TopMetal1", "TopMetal2", t)
    # bias resistor from the capacitor's bottom plate down to the unit's bias node
    place("rppd", {"w": f"{RB_W}u", "l": f"{RB_L}u"}, RB_X, top_of_cc - RB_L, t)
    via(RB_X - 0.2, top_of_cc + 0.05, RB_X + 0.7, top_of_cc + 0.55, "Metal1", "Metal5", t)
    rect("Metal5", RB_X - 0.2, top_of_cc + 0.05, -CC / 2, top_of_cc + 0.55, t)
    bottom = top_of_cc - RB_L - 0.28
    rect("Via1", RB_X + 0.155, bottom - 0.095, RB_X + 0.345, bottom + 0.095, t)
    rect("Metal2", RB_X + 0.1, bottom + 0.2, RB_X + 0.4, 0.0, t)
    via(RB_X + 0.05, -0.2, RB_X + 0.45, 0.2, "Metal2", "Metal4", t)
    rect("Metal4", RB_X + 0.05, -0.15, 0.0, 0.15, t)
    # series switch (nmos on the p side, pmos with its well on vb1 on the n side)
    kind = "nmos" if side == "p" else "pmos"
    s, d, g = switch(kind, SERIES_W, -5.4, BAND + 0.9, t, -6.1)
    rect("Metal1", RB_X + 0.1, BAND + 0.9, s + 0.11, BAND + 1.2, t)
    rect("Via1", RB_X + 0.155, BAND + 0.955, RB_X + 0.345, BAND + 1.145, t)
    tap(d, BAND + 1.5, sign * bus_y("vb1"), t)
    tap(g, BAND + 0.22, sign * bus_y(f"grp_{'on' if side == 'p' else 'off'}{group}"), t)
    if side == "n":
        place("ntap1", {"w": "1u", "l": "1u"}, -3.7, BAND + 0.9, t)
        rect("NWell", -5.71, BAND + 0.59, -2.46, BAND + 2.21, t)
        rect("Metal1", d - 0.11, BAND + 1.3, -3.2, BAND + 1.6, t)
    # shunt switch from the gate to vss, drain up into the gate spine
    s, d, g = switch("nmos", SHUNT_W, 0.7, BAND + 0.5, t, 0.3)
    via(d - 0.15, BAND + 0.9, d + 0.15, BAND + 2.1, "Metal1", "Metal5", t)
    rect("Metal5", d - 0.15, BAND + 0.9, CN_X, BAND + 2.1, t)
    tap(s, BAND + 1.5, sign * bus_y("vss"), t)
    tap(g, BAND - 0.18, sign * bus_y(f"grp_off{group}"), t)
    place("ptap1", {"w": "1u", "l": "1u"}, -1.9, BAND + 0.9, t)
    rect("Metal1", -1.5, BAND + 1.3, s, BAND + 1.6, t)
    return {"cross": cross, "drain": drain, "source": source, "gate": gate, "coupling": coupling,
            "cc_y": cc_y, "top": top_of_cc, "gate_y": gate_y}


units_x = [UNIT_PITCH * (slot + 1) for slot in range(len(ROW_ORDER))]
for slot, unit in enumerate(ROW_ORDER):
    for side in "pn":
        geometry = half(units_x[slot], side, UNIT_GROUPS[unit])

# Metal5 ties between the units join the p and n source buses where the units are, in
# the gap that the gate spines leave, so a unit's difference current closes locally
for x_tie in units_x[:-1]:
    x_tie += UNIT_PITCH / 2
    local_tie = strap("Metal5", x_tie - 1.5, -VSS1_Y - 2.0, x_tie + 1.5, VSS1_Y + 2.0)
    for sign in (1, -1):
        local_tie += via(x_tie - 1.5, sign * VSS1_Y, x_tie + 1.5, sign * (VSS1_Y + 2.0), "Metal4", "Metal5")


def per_um(*straps):
    """Resistance per micron of parallel straps, each given as (layer, width)."""
    return 1.0 / sum(width / SHEET[layer] for layer, width in straps)


# stage-1 buses
row_left, row_right = units_x[0] - UNIT_PITCH / 2, units_x[-1] + UNIT_PITCH / 2
bus_left = row_left - UNIT_PITCH - 4.0
for name in BUSES:
    y = bus_y(name)
    rect("Metal3", bus_left, y - BUS_WIDTH / 2, row_right, y + BUS_WIDTH / 2)
    label("Metal3", name, bus_left + 0.5, y)
cc_y, top_of_cc = geometry["cc_y"], geometry["top"]
for sign, side in ((1, "p"), (-1, "n")):
    rect("TopMetal1", row_left, sign * D1_Y, row_right, sign * (D1_Y + 3.0))
    label("TopMetal1", f"d1_{side}", (row_left + row_right) / 2, sign * (D1_Y + 1.5))
    rect("TopMetal2", row_left, sign * (top_of_cc - CC + 1.0), row_right, sign * (top_of_cc - 1.0))
    label("TopMetal2", f"in_{side}", (row_left + row_right) / 2, sign * (top_of_cc - CC / 2))
    rect("Metal3", bus_left, sign * VSS1_Y, row_right + 10.0, sign * (VSS1_Y + 2.0))
    rect("Metal4", bus_left, sign * VSS1_Y, row_right + 10.0, sign * (VSS1_Y + 2.0))

# stage-1 replica, left of the row and turned as the units' devices
rep_x = row_left - UNIT_PITCH / 2
x1, y1, x2, y2, _ = rf_device("rfnmos", REP1_W, UNIT_L, REP1_NG, rep_x - REP1_W / REP1_NG / 2, DEV1_Y, gate="bottom")
rect("Metal2", x1 - 2.1, VSS1_Y, x1 - 0.61, y1, IDENTITY)
via(x1 - 2.1, VSS1_Y + 0.1, x1 - 0.61, VSS1_Y + 1.9, "Metal2", "Metal4")
rect("Metal2", rep_x - 0.15, y1 - 0.2, rep_x + 0.15, bus_y("vb1") - 0.2)
rect("Via2", rep_x - 0.095, bus_y("vb1") - 0.095, rep_x + 0.095, bus_y("vb1") + 0.095)
rect("Metal2", x2 + 0.61, (y1 + y2) / 2, x2 + 1.11, y2 + 2.0)
label("Metal2", "rep1", x2 + 0.86, y2 + 1.5)

# stage 2: p and n slices interleaved, a dummy at each end, Cn2 at the ends of the row
stage2_y = -(top_of_cc + 40.0)
probe = layout.create_cell("rfnmosHV", "SG13_dev", {"w": f"{SLICE_W}u", "l": f"{SLICE_L}u", "ng": str(SLICE_NG)})
finger = SLICE_W / SLICE_NG
height = active_box(probe).height()
layout.delete_cell(probe.cell_index())
SLICE_PITCH = finger + 4.6
GATE_BUS = 5.0
COMBS2 = (1.0, 1.3)                   # source and drain comb widths, up to the next slice's via
VSS2_M34 = 2.9                        # half width of the Metal3 and Metal4 vss strap, to the drain stacks
bottom2, top2 = stage2_y - height / 2, stage2_y + height / 2
order = ["dummy"] + ["p", "n"] * SLICES + ["dummy"]
first = 30.0
slices = {"p": [], "n": []}
for k, role in enumerate(order):
    x1 = first + k * SLICE_PITCH
    gate = "bottom" if role == "n" else "top"
    x1, y1, x2, y2, cuts = rf_device("rfnmosHV", SLICE_W, SLICE_L, SLICE_NG, x1, bottom2, gate=gate,
                                     dummy=role == "dummy", gate_span=finger - 0.6, comb=COMBS2)
    rect("Metal2", x1 - 2.0, stage2_y - 1.5, x1 - 0.61, stage2_y + 1.5)
    source2 = via(x1 - 2.0, stage2_y - 1.5, x1 - 0.61, stage2_y + 1.5, "Metal2", "TopMetal1")
    # the source comb carries the strips above and below the via: two fed lines in parallel
    source2 += SHEET["Metal2"] * (height / 2 - 1.5) / COMBS2[0] / 6
    middle = (x1 + x2) / 2
    if role == "dummy":
        via(x2 + 0.61, stage2_y - 1.0, x2 + 1.11, stage2_y + 1.0, "Metal2", "Metal3")
        continue
    sign = 1 if role == "p" else -1
    slices[role].append(middle)
    # drain stack as tall as the TopMetal1 spacing to the vss strap and gate bus allows, and
    # its TopMetal1 run out far enough for two TopVia2 cuts
    low, high = (stage2_y + sign * 3.2, stage2_y + sign * 6.6)
    drain2 = via(x2 + 0.61, low, x2 + 2.71, high, "Metal2", "TopMetal1")
    drain2 += via(x2 + 0.61, low, x2 + 4.5, high, "TopMetal1", "TopMetal2")
    drain2 += SHEET["Metal2"] * (height / 2 + 3.2) / COMBS2[1] / 3
    # gate: the cut row on the ring's bar, a strap as wide as the fingers, and a stack
    # into the bus; the ring's side bars feed the fingers from both ends
    edge = y2 if role == "p" else y1
    reach = finger / 2 - 0.2
    gate2 = CUT["Via1"] / cuts + SHEET["Metal1"] * height / 0.3 / 6
    rect("Metal2", middle - reach, edge + sign * 0.2, middle + reach, edge + sign * 4.5)
    gate2 += SHEET["Metal2"] * 1.3 / (2 * reach)      # from the cut row to the stack
    gate2 += via(middle - reach, edge + sign * 1.5, middle + reach, edge + sign * 4.5, "Metal2", "TopMetal1")
row2_left, row2_right = first - 4.0, first + len(order) * SLICE_PITCH - 2.0

# stage-2 replica right of the row
rep2_x = row2_right + 4.0
x1, y1, x2, y2, _ = rf_device("rfnmosHV", REP2_W, SLICE_L, REP2_NG, rep2_x, stage2_y - 2.0, gate="bottom")
rect("Metal2", x1 - 2.0, stage2_y - 1.5, x1 - 0.61, y1)
via(x1 - 2.0, stage2_y - 1.5, x1 - 0.61, stage2_y + 1.5, "Metal2", "TopMetal1")
middle = (x1 + x2) / 2
rect("Metal2", middle - 0.25, y1 - 0.2, middle + 0.25, y1 - 3.0)
via(middle - 0.5, y1 - 3.5, middle + 0.5, y1 - 2.5, "Metal2", "Metal3")
label("Metal3", "vb2", middle, y1 - 3.0)
rect("Metal2", x2 + 0.61, (y1 + y2) / 2, x2 + 1.11, y2 + 2.5)
label("Metal2", "rep2", x2 + 0.86, y2 + 2.0)
rep2_right = x2 + 2.0

# Cn2 at both ends, each turned 180 degrees from the other about the row centre
centre2 = ((row2_left - CN2 - 4.0) + (rep2_right + CN2 + 4.0)) / 2
for side, t in (("p", IDENTITY), ("n", db.DCplxTrans(1, 180, False, 2 * centre2, 2 * stage2_y))):
    x0 = row2_left - CN2 - 3.0
    gate_bus = stage2_y - height / 2 - 2.0 - GATE_BUS + 0.5
    place("cmim", {"w": f"{CN2}u", "l": f"{CN2}u"}, x0, gate_bus + 0.6, t)
    via(x0 + 0.6, stage2_y + 2.5 + 0.5, x0 + CN2 - 0.6, stage2_y + 8.5 - 0.5, "TopMetal1", "TopMetal2", t)
    rect("Metal5", x0 + CN2 + 0.6, gate_bus, row2_left + 3.0, gate_bus + GATE_BUS, t)

# stage-2 buses
for sign, side in ((1, "p"), (-1, "n")):
    gate_low = stage2_y + sign * (height / 2 + 1.5)
    gate_high = gate_low + sign * GATE_BUS
    start = row2_left if side == "p" else row2_left - CN2 - 3.0
    end = rep2_right + CN2 + 3.0 if side == "p" else row2_right
    rect("Metal5", start if side == "n" else row2_left, gate_low, end, gate_high)
    rect("TopMetal1", row2_left, gate_low, row2_right, gate_high)
    label("TopMetal1", f"g2_{side}", centre2, (gate_low + gate_high) / 2)
    d_start = row2_left - CN2 - 3.0 if side == "p" else row2_left
    d_end = row2_right if side == "p" else rep2_right + CN2 + 3.0
    rect("TopMetal2", d_start, stage2_y + sign * 2.5, d_end, stage2_y + sign * 8.5)
    label("TopMetal2", f"d2_{side}", centre2, stage2_y + sign * 5.5)
rect("TopMetal1", row2_left + 1.0, stage2_y - 1.5, rep2_right, stage2_y + 1.5)
for metal in ("Metal3", "Metal4"):
    rect(metal, row2_left + 1.0, stage2_y - VSS2_M34, rep2_right, stage2_y + VSS2_M34)
label("TopMetal1", "vss", centre2, stage2_y)

# vss ties from stage 1 down to the stage-2 vss strap, on Metal4
jog_y = stage2_y + height / 2 + 10.0
left_land = (row2_left - 2.0, first - 0.7)
right_slot = min(range(len(order)), key=lambda k: abs(first + k * SLICE_PITCH - row_right - 7.0))
right_land = (first + right_slot * SLICE_PITCH - 1.6, first + right_slot * SLICE_PITCH - 0.6)
VSS1_BUS = per_um(("Metal3", 2.0), ("Metal4", 2.0))            # one stage-1 vss bus
VSS2_STRAP = per_um(("TopMetal1", 3.0), ("Metal3", 2 * VSS2_M34), ("Metal4", 2 * VSS2_M34))
ties = []
for x_tie, (land_left, land_right) in ((bus_left + 3.0, left_land), (row_right + 7.0, right_land)):
    ohms = strap("Metal4", x_tie - 3.0, -VSS1_Y, x_tie + 3.0, jog_y + 4.0)
    rect("Metal4", x_tie - 3.0, -VSS1_Y, x_tie + 3.0, VSS1_Y + 2.0)
    via(x_tie - 3.0, bus_y("vss") - 0.2, x_tie + 3.0, bus_y("vss") + 0.2, "Metal3", "Metal4")
    ohms += strap("Metal4", min(x_tie - 3.0, land_left), jog_y, max(x_tie + 3.0, land_right), jog_y + 4.0)
    ohms += strap("Metal4", land_left, stage2_y, land_right, jog_y)
    ohms += VSS2_STRAP * abs(centre2 - land_left)
    ties.append(ohms)
rect("Metal3", row_right, bus_y("vss") - BUS_WIDTH / 2, row_right + 10.0, bus_y("vss") + BUS_WIDTH / 2)

layout.write(os.path.join(ROOT, "build", "gds", "core.gds"))

# Wiring resistance of the RF and source paths, for circuits/core_wiring.spice.
# A bus fed at its port and tapped by equal devices gets the resistance that
# dissipates the same power: each segment's resistance times the square of the
# share of the current that it carries. Each device's own branch (straps and vias)
# is divided by the number of devices in parallel. The poly gate fingers are left
# out, since the rfmode models hold them.


def ladder(places, port, ohms_per_um):
    ohms = 0.0
    for side in (sorted(x for x in places if x >= port), sorted((x for x in places if x < port), reverse=True)):
        here, beyond = port, len(side)
        for x in side:
            ohms += ohms_per_um * abs(x - here) * (beyond / len(places)) ** 2
            here, beyond = x, beyond - 1
    return ohms


centre1 = (row_left + row_right) / 2
units = len(units_x)
d1_wire = ladder(units_x, centre1, per_um(("TopMetal1", 3.0))) + geometry["drain"] / units
in_wire = ladder(units_x, centre1, per_um(("TopMetal2", CC - 2.0))) + geometry["coupling"] / units
g2_wire = ladder(slices["p"], centre2, per_um(("TopMetal1", GATE_BUS), ("Metal5", GATE_BUS))) + gate2 / SLICES
d2_wire = ladder(slices["p"], centre2, per_um(("TopMetal2", 6.0))) + drain2 / SLICES
vss2_wire = ladder(slices["p"] + slices["n"], centre2, VSS2_STRAP) + source2 / (2 * SLICES)

# stage-1 sources to the vss port: both end ties in parallel, then the stage-1 vss bus
# from the nearer tie. The difference current of a unit's halves closes through the
# Metal5 ties between units, and sees its source branch and a share of those ties.
nearer = [min(abs(x - bus_left - 3.0), abs(x - row_right - 7.0)) for x in units_x]
bus1 = VSS1_BUS * sum(nearer) / len(nearer)
vss1_wire = 1.0 / sum(1.0 / ohms for ohms in ties) + bus1 + geometry["source"] / (2 * units)
vss1_difference = (geometry["source"] + local_tie / 2) / units + VSS1_BUS * UNIT_PITCH / 4

# stage-1 source network and gate branch inside the core
# The common current of the stage-1 halves also passes the two side resistors in
# parallel, and the vss port resistor, so the common resistor takes what is left of
# the sources' path to the port.
vss1_common = vss1_wire - vss2_wire - vss1_difference / 2
if vss1_common <= 0:
    raise ValueError(f"stage-1 common return {vss1_wire:.3g} Ohm is under the stage-2 and side shares")
gate1_wire = geometry["gate"]
with open(os.path.join(ROOT, "build", "gds", "core_inner_wiring.txt"), "w") as table:
    table.write("# Generated by layout/core.py from the drawn metal of the core: the stage-1 wiring\n"
                "# inside the core in Ohm, placed by layout/rf_devices.py. Do not edit by hand.\n"
                f"source1_difference {vss1_difference:.4g}\n"
                f"source1_common {vss1_common:.4g}\n"
                f"gate1 {gate1_wire:.4g}\n")

# port resistors
WIRING = {"in": in_wire, "d1": d1_wire, "g2": g2_wire, "d2": d2_wire}
PORTS = ("in_p in_n d1_p d1_n g2_p g2_n d2_p d2_n vb1 vb2 rep1 rep2 "
         "grp_on3 grp_on2 grp_on1 grp_on0 grp_off3 grp_off2 grp_off1 grp_off0 vss").split()
lines = ["* Generated by layout/core.py from the drawn metal of the core. Do not edit by hand.",
         "",
         f"* Stage-1 sources see {vss1_wire:.3g} Ohm from vss, and stage-2 sources {vss2_wire:.3g} Ohm.",
         f"* The difference current of the stage-1 halves sees {vss1_difference:.3g} Ohm on each side,",
         f"* and the branch from each unit's coupling capacitor to its gate is {gate1_wire:.3g} Ohm.",
         "* The one vss resistor carries the stage-2 value, since the vss port sits on the stage-2 strap.",
         "* The stage-1 source network and gate branches sit inside the core. layout/rf_devices.py",
         "* places them in the extracted core from build/gds/core_inner_wiring.txt, with",
         f"* {vss1_common:.3g} Ohm from the stage-1 common source node to vss.",
         ".subckt core_wiring " + " ".join(PORTS[:12]),
         "+ " + " ".join(PORTS[12:])]
inner = [f"{port}_wire" if port[:2] in WIRING or port == "vss" else port for port in PORTS]
lines += ["Xcore " + " ".join(inner[:12]), "+ " + " ".join(inner[12:]) + " core"]
for port in PORTS:
    if port[:2] in WIRING or port == "vss":
        ohms = WIRING[port[:2]] if port != "vss" else vss2_wire
        lines.append(f"Rwire_{port} {port} {port}_wire {ohms:.3g}")
lines.append(".ends")
with open(os.path.join(ROOT, "circuits", "core_wiring.spice"), "w") as netlist:
    netlist.write("\n".join(lines) + "\n")
