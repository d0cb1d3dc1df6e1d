# Ring VCO layout

import json
import os
import subprocess

import gdstk

# Device sizes as in blocks/vco.sp: kind, w and l in um, fingers
SIZES = {
    "xnib": ("nmos", 40, 1, 4),
    "xnfollow": ("nmos", 10, 1, 1),
    "xrvgs": ("rppd", 1, 28.3),
    "xnmi": ("nmos", 100, 1, 10),
    "xrfloor": ("rppd", 10, 28.3),
    "xrf": ("rppd", 0.5, 985),
    "xcf": ("cmim", 36.5, 36.5),
    "xnvi": ("nmos", 360, 0.5, 36),
    "xrv": ("rppd", 6, 23.08),
    "xpd": ("pmos", 720, 1, 72),
    "xph": ("pmos", 720, 1, 72),
    "xcvr": ("cmim", 24.49, 24.49),
    "xpbi": ("pmos", 1, 0.13, 1),
    "xnbi": ("nmos", 0.5, 0.13, 1),
    "xpi": ("pmos", 18, 0.13, 2),
    "xni": ("nmos", 9, 0.13, 1),
    "xcx": ("cmim", 4.08, 4.08),
    "xc0": ("cmim", 5.39, 5.39),
    "xc1": ("cmim", 6.86, 6.86),
    "xc2": ("cmim", 12.11, 12.11),
    "xnsw0": ("nmos", 5.35, 0.13, 1),
    "xnsw1": ("nmos", 5.5, 0.13, 1),
    "xnsw2": ("nmos", 13.41, 0.13, 2),
    "xnhold": ("nmos", 0.15, 0.13, 1),
    "xpo": ("pmos", 3, 0.13, 1),
    "xno": ("nmos", 4, 0.13, 1),
}

# Mirror devices drawn as halves, filter resistor as series segments
HALVES = 2
RF_SEGMENTS = 25

BUILD = "build/gds"
GRID = 0.005
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0),
    "nwell": (31, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0),
    "tm1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
CUTS = ["via1", "via2", "via3", "via4", "topvia1"]


def snap(value):
    return round(value / GRID) * GRID


def um(value):
    return f"{value:g}u"


# Kit cells, one per distinct device
def variants():
    table = []
    for name, (kind, w, l, *fingers) in SIZES.items():
        if kind == "cmim":
            params = {"w": um(w), "l": um(l)}
        elif kind == "rppd":
            count = RF_SEGMENTS if name == "xrf" else 1
            params = {"w": um(w), "l": um(round(l / count, 4))}
        else:
            parts = HALVES if name in ("xpd", "xph") else 1
            params = {"w": um(round(w / parts, 4)), "l": um(l), "ng": str(fingers[0] // parts)}
        table.append([name, kind, params])
    return table


def kit_cells():
    os.makedirs(BUILD, exist_ok=True)
    spec = os.path.join(BUILD, "vco_devices.json")
    gds = os.path.join(BUILD, "vco_devices.gds")
    with open(spec, "w") as file:
        json.dump(variants(), file, indent=1)
    subprocess.run([os.environ["PYTHON_EXE"], "layout/pcells.py", spec, gds], check=True)
    return {cell.name: cell for cell in gdstk.read_gds(gds).cells}


CELLS = kit_cells()
top = gdstk.Cell("vco")


# Drawing primitives
def rect(layer, x0, y0, x1, y1):
    number, datatype = LAYERS[layer]
    top.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                            (snap(max(x0, x1)), snap(max(y0, y1))), layer=number, datatype=datatype))


def box(layer, x, y, w, h):
    rect(layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)


def place(name, x, y):
    top.add(gdstk.Reference(CELLS[name], (snap(x), snap(y))))


# Ports get a pin shape, inner nets a text label only
def label(text, layer, x, y, port=False):
    number = LAYERS[layer][0]
    top.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=2 if port else 25))
    if port:
        top.add(gdstk.rectangle((snap(x - 0.1), snap(y - 0.1)), (snap(x + 0.1), snap(y + 0.1)),
                                layer=number, datatype=2))


# Via stack with a pad on every level; land=False leaves the bottom pad to a thin rail
def via(x, y, low, high, land=True):
    first, last = METALS.index(low), METALS.index(high)
    for level in range(first, last + 1):
        metal = METALS[level]
        if level > first or land:
            size = {"tm1": 1.64, "m5": 0.62 if last == 5 else 0.39}.get(metal, 0.39)
            box(metal, x, y, size, size)
        if level < last:
            cut = 0.42 if CUTS[level] == "topvia1" else 0.19
            box(CUTS[level], x, y, cut, cut)


def via1(x, y, w=0.21, h=0.29):
    box("m1", x, y, w, h)
    box("via1", x, y, 0.19, 0.19)


def spans(cell, layer):
    boxes = set()
    for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        boxes.add((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(boxes)


# Kit transistor with vertical fingers, its strips and gates read from the cell
class Mos:
    def __init__(self, name, x, y):
        cell = CELLS[name]
        place(name, x, y)
        self.x, self.y = snap(x), snap(y)
        activ = spans(cell, LAYERS["activ"])
        self.bottom = self.y + min(b[1] for b in activ)
        self.top = self.y + max(b[3] for b in activ)
        self.right = self.x + max(b[2] for b in activ)
        strips = [b for b in spans(cell, LAYERS["m1"]) if b[3] - b[1] > 0.2]
        self.strips = [self.x + (b[0] + b[2]) / 2 for b in strips]
        self.strip_bottom = self.y + min(b[1] for b in strips)
        self.strip_top = self.y + max(b[3] for b in strips)
        gates = spans(cell, LAYERS["poly"])
        self.gates = [(self.x + b[0], self.x + b[2]) for b in gates]
        self.gate_bottom = self.y + min(b[1] for b in gates)
        self.gate_top = self.y + max(b[3] for b in gates)

    # Join the gates by a poly bar with contacts and an M1 line; returns the line's centre.
    # The line keeps M1 spacing from strips that stop short of the active edge.
    def gate(self, side):
        if side == "bottom":
            bar1 = self.gate_bottom + 0.02
            middle = min(bar1 - 0.20, self.strip_bottom - 0.33)
            bar0 = middle - 0.20
        else:
            bar0 = self.gate_top - 0.02
            middle = max(bar0 + 0.20, self.strip_top + 0.33)
            bar1 = middle + 0.20
        centres = [(g0 + g1) / 2 for g0, g1 in self.gates]
        rect("poly", min(self.gates[0][0], centres[0] - 0.15), bar0,
             max(self.gates[-1][1], centres[-1] + 0.15), bar1)
        for centre in centres:
            box("cont", centre, middle, 0.16, 0.16)
        self.line = (centres[0] - 0.17, centres[-1] + 0.17)
        rect("m1", self.line[0], middle - 0.145, self.line[1], middle + 0.145)
        return middle

    # Strap the chosen strips at height y with an M2 bar
    def strap(self, strips, y):
        xs = [self.strips[i] for i in strips]
        for x in xs:
            via1(x, y)
        rect("m2", xs[0] - 0.15, y - 0.15, xs[-1] + 0.15, y + 0.15)

    # Carry the chosen strips out of the active area to height y on M1
    def extend(self, strips, y):
        edge = self.top if y > self.top else self.bottom
        for i in strips:
            rect("m1", self.strips[i] - 0.08, edge, self.strips[i] + 0.08, y)


# Well and substrate ties: a contact row in n+ or p+ active
def ntap(x0, y0, x1, y1):
    rect("activ", x0, y0, x1, y1)
    along = x1 - x0 > y1 - y0
    length = (x1 - x0) if along else (y1 - y0)
    count = int((length - 0.3) // 0.36) + 1
    start = (length - (count - 1) * 0.36) / 2
    for i in range(count):
        if along:
            box("cont", x0 + start + i * 0.36, (y0 + y1) / 2, 0.16, 0.16)
        else:
            box("cont", (x0 + x1) / 2, y0 + start + i * 0.36, 0.16, 0.16)
    if along:
        rect("m1", x0 + 0.02, y0 + 0.05, x1 - 0.02, y1 - 0.05)
    else:
        rect("m1", x0 + 0.05, y0 + 0.02, x1 - 0.05, y1 - 0.02)


def ptap(x0, y0, x1, y1):
    ntap(x0, y0, x1, y1)
    rect("psd", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)


# Ring band, from the bottom: vr tie row, ring PMOS, node tracks, ring NMOS, vss tie row, banks
TILE = 18.4
CAP_X = 6.6
FINGER_P = SIZES["xpi"][1] / SIZES["xpi"][3]
FINGER_N = SIZES["xni"][1] / SIZES["xni"][3]
PMOS_Y = 1.4
TRACK_PITCH = 2.0
TRACKS = [PMOS_Y + FINGER_P + 1.3 + k * TRACK_PITCH for k in range(3)]
NMOS_Y = TRACKS[-1] + 1.2
TIE_Y = NMOS_Y + FINGER_N + 0.5
BANK_Y = TIE_Y + 1.2


# Inverter with the gates joined by an M1 spine on its left and the drains on M2
def inverter(p_name, n_name, x, p_y):
    p = Mos(p_name, x, p_y)
    n = Mos(n_name, x, NMOS_Y)
    p_line = p.gate("top")
    n_line = n.gate("bottom")
    spine = x - 0.45
    rect("m1", spine - 0.13, p_line - 0.145, p.line[1], p_line + 0.145)
    rect("m1", spine - 0.13, n_line - 0.145, n.line[1], n_line + 0.145)
    rect("m1", spine - 0.13, p_line - 0.145, spine + 0.13, n_line + 0.145)
    drain = p.strips[1]
    via1(drain, p.top - 0.4)
    via1(drain, n.bottom + 0.4)
    rect("m2", drain - 0.15, p.top - 0.55, drain + 0.15, n.bottom + 0.55)
    n.extend([0], TIE_Y + 0.05)
    return p, n, spine, drain


# Place the three stages alike, one tile each
stages = [inverter("xpi", "xni", k * TILE + CAP_X - 0.66, PMOS_Y) for k in range(3)]
for p, n, spine, drain in stages:
    p.extend([0, 2], 0.81)
inputs = [stage[2] for stage in stages]
outputs = [stage[3] for stage in stages]

# Place the output inverter beside the third stage, in its own vdd well
out_y = PMOS_Y + FINGER_P - SIZES["xpo"][1]
po, no, out_spine, out = inverter("xpo", "xno", 2 * TILE + CAP_X + 4.6, out_y)
rect("nwell", po.x - 0.31, po.bottom - 1.14, po.x + 1.72, po.top + 0.31)
ntap(po.x - 0.07, po.bottom - 0.9, po.x + 1.4, po.bottom - 0.54)
po.extend([0], po.bottom - 0.59)

# Run one track per node across every stage, so n1, n2 and n3 carry equal wiring
track_left = inputs[0] - 0.3
track_right = out_spine + 0.3
for y in TRACKS:
    rect("m3", track_left, y - 0.15, track_right, y + 0.15)
for k in range(3):
    via(outputs[k], TRACKS[k], "m2", "tm1")
    via(inputs[(k + 1) % 3], TRACKS[k], "m1", "m3")
via(out_spine, TRACKS[2], "m1", "m3")

# Tie the vr well under the ring PMOS
well_left = stages[0][0].x - 0.61
well_right = stages[2][0].x + 1.93
rect("nwell", well_left, 0.26, well_right, PMOS_Y + FINGER_P + 0.31)
ntap(well_left + 0.3, 0.5, well_right - 0.3, 0.86)

# Tie the substrate above the ring NMOS
COLUMNS = 4
ptap(stages[0][0].x - 0.6, TIE_Y, COLUMNS * TILE - 4.4, TIE_Y + 0.36)

# Stack each node's capacitors over its stage, largest on top
CAPS = ["xcx", "xc0", "xc1", "xc2"]
cap_y = []
y = BANK_Y + 0.6
for name in CAPS:
    cap_y.append(y)
    y += SIZES[name][1] + 2.0
SWITCH_X = CAP_X + 6.8
switch_y = [cap_y[j + 1] + 0.6 for j in range(3)]
column_top = switch_y[2] + SIZES["xnsw2"][1] / 2 + 0.6


# Bank column: a switch per bit with the vss tie on its left and the bit's plate hold beside it.
# The switch gates go down to the drive lines on M2, the hold gates up to the bit lines on M3.
SWITCHES = ["xnsw0", "xnsw1", "xnsw2"]


def bank_column(x0, cx):
    ptap(x0 - 0.8, TIE_Y + 0.36, x0 - 0.44, column_top)
    rect("m1", x0 - 0.75, TIE_Y + 0.05, x0 - 0.49, TIE_Y + 0.6)
    for j, ys in enumerate(switch_y):
        n = Mos(SWITCHES[j], x0, ys)
        hold = Mos("xnhold", x0 + 1.9, ys - 0.05)
        line = n.gate("bottom")
        hold.gate("bottom")

        # switch source to the vss tie
        rect("m1", x0 - 0.75, n.top - 0.45, n.strips[0] + 0.08, n.top - 0.15)
        if len(n.strips) > 2:
            n.strap([0, 2], n.top - 0.3)

        # bottom plate down to the switch drain, and on to the hold
        edge = cx + SIZES[CAPS[j + 1]][1] / 2
        rect("m5", edge, ys - 0.01, n.strips[1] + 0.31, ys + 0.61)
        via1(n.strips[1], ys + 0.3, 0.21, 0.39)
        via(n.strips[1], ys + 0.3, "m1", "m5")
        rect("m2", n.strips[1] - 0.15, ys + 0.01, hold.strips[0] + 0.15, ys + 0.45)
        via1(hold.strips[0], ys + 0.16, 0.31, 0.3)

        # hold drain up to the node's top plates
        drain = hold.strips[1]
        rect("m1", drain - 0.08, hold.strip_top - 0.1, drain + 0.08, ys + 1.0)
        via(drain, ys + 1.0, "m1", "tm1")
        rect("tm1", cx, ys + 0.18, drain + 0.82, ys + 1.82)

        # gates to the drive line and the bit line
        gx = (n.line[0] + n.line[1]) / 2
        box("via1", gx, line, 0.19, 0.19)
        rect("m2", gx - 0.15, ys - 1.05, gx + 0.15, line + 0.15)
        hx = (hold.line[0] + hold.line[1]) / 2
        box("via1", hx, line, 0.19, 0.19)
        rect("m2", hx - 0.24, line - 0.15, hx + 0.24, line + 0.15)
        box("via2", hx, line, 0.19, 0.19)


# Band-bit inverters: NMOS with the vss tie on the left, PMOS in a vdd well with its tie on the right
def band_column(x0):
    ptap(x0 - 0.8, TIE_Y + 0.36, x0 - 0.44, column_top)
    rect("m1", x0 - 0.75, TIE_Y + 0.05, x0 - 0.49, TIE_Y + 0.6)
    rect("nwell", x0 + 1.63, switch_y[0] - 1.0, x0 + 4.55, column_top)
    ntap(x0 + 3.95, switch_y[0] - 0.76, x0 + 4.31, column_top - 0.24)
    for ys in switch_y:
        n = Mos("xnbi", x0, ys)
        p = Mos("xpbi", x0 + 2.0, ys)
        line = n.gate("bottom")
        p.gate("bottom")

        # sources to the ties
        rect("m1", x0 - 0.75, n.top - 0.45, n.strips[0] + 0.08, n.top - 0.15)
        rect("m1", p.strips[-1] - 0.08, p.bottom + 0.03, x0 + 4.0, p.bottom + 0.25)

        # drains joined on M2 and down to the drive line
        via1(n.strips[1], ys + 0.3)
        rect("m2", n.strips[1] - 0.15, ys - 1.05, n.strips[1] + 0.15, ys + 0.45)
        rect("m2", n.strips[1] - 0.15, ys + 0.15, p.strips[0] + 0.15, ys + 0.45)
        via1(p.strips[0], ys + 0.5, 0.31, 0.3)
        box("m2", p.strips[0], ys + 0.5, 0.39, 0.39)

        # gates joined, up to the bit line
        rect("m1", n.line[0], line - 0.145, p.line[1], line + 0.145)
        box("via1", x0 + 1.4, line, 0.19, 0.19)
        rect("m2", x0 + 1.16, line - 0.15, x0 + 1.64, line + 0.15)
        box("via2", x0 + 1.4, line, 0.19, 0.19)
        via(x0 + 4.13, ys + 1.0, "m1", "m4")


# Draw each bank: capacitors, switches with their plate holds, and the top strap
for k in range(3):
    cx = k * TILE + CAP_X
    sx = k * TILE + SWITCH_X
    for name, y in zip(CAPS, cap_y):
        place(name, cx - SIZES[name][1] / 2, y)
    bank_column(sx, cx)

    # fixed plate to the vss tie, top plates to the stage output
    rect("m5", cx + SIZES["xcx"][1] / 2, cap_y[0] + 0.5, sx - 0.31, cap_y[0] + 1.5)
    via(sx - 0.62, cap_y[0] + 1.0, "m1", "m5")
    rect("tm1", cx - 0.82, TRACKS[0] - 0.82, cx + 0.82, cap_y[3] + SIZES["xc2"][1] / 2)

# Add the band-bit inverters as a fourth column, with the drive and bit lines across every bank
band_x = 3 * TILE + SWITCH_X
band_column(band_x)
for ys in switch_y:
    rect("m2", SWITCH_X - 0.3, ys - 1.05, band_x + 0.81, ys - 0.75)

# Mirror: xph under the ring, xpd below it, one gate line between the rows
FINGER_M = SIZES["xph"][1] / SIZES["xph"][3]
XPH_Y = -2.6 - FINGER_M
XPD_Y = XPH_Y - 0.9 - FINGER_M
half_pitch = CELLS["xph"].bounding_box()[1][0] - 0.31 + 1.0
xph = [Mos("xph", i * half_pitch, XPH_Y) for i in range(HALVES)]
xpd = [Mos("xpd", i * half_pitch, XPD_Y) for i in range(HALVES)]
mirror_right = xph[-1].right
gate_y = XPH_Y - 0.45
rect("poly", 0.34, gate_y - 0.29, mirror_right - 0.34, gate_y + 0.29)
for half in xph:
    for g0, g1 in half.gates:
        box("cont", (g0 + g1) / 2, gate_y, 0.16, 0.16)
rect("m1", 0.7, gate_y - 0.145, mirror_right - 0.7, gate_y + 0.145)
rect("psd", -0.18, XPD_Y + FINGER_M, mirror_right + 0.18, XPH_Y)
rect("nwell", -1.94, XPD_Y - 0.94, mirror_right + 0.31, -1.64)
ntap(-1.7, -2.24, mirror_right, -1.88)
ntap(-1.7, XPD_Y - 0.7, mirror_right, XPD_Y - 0.34)

# Mirror sources to the tie rows, xpd drains up to the gate line, xph drains on M2
for half in xph:
    half.extend(range(0, len(half.strips), 2), -1.93)
    half.strap(range(1, len(half.strips), 2), -3.1)
for half in xpd:
    half.extend(range(0, len(half.strips), 2), XPD_Y - 0.39)
    half.extend(range(1, len(half.strips), 2), gate_y - 0.145)
rect("m2", 0, -3.25, mirror_right, -2.95)

# Take vr from the xph drains up to the ring's tie row
for x in (10.0, 20.0, 30.0, 40.0):
    strip = min(xph[0].strips[1::2], key=lambda s: abs(s - x))
    rect("m2", strip - 0.15, -3.1, strip + 0.15, 0.83)
    via1(strip, 0.68, 0.39, 0.39)

# Place the vr capacitor beside the ring, its plate reached on TopMetal1
CVR_X = 75.5
VR_X = 88.0
place("xcvr", CVR_X, 0.6)
via(VR_X, -3.1, "m2", "tm1")
rect("tm1", VR_X - 0.82, -3.92, VR_X + 0.82, 6.0)

# Floor row: xnvi and xnmi with their drains up to the vpd line, xnib and xnfollow beside them
FLOOR_TOP = XPD_Y - 2.1
VPD_Y = FLOOR_TOP + 0.43
FINGER_F = SIZES["xnvi"][1] / SIZES["xnvi"][3]
xnvi = Mos("xnvi", 0.5, FLOOR_TOP - FINGER_F)
xnmi = Mos("xnmi", 34.0, FLOOR_TOP - FINGER_F)
xnib = Mos("xnib", xnmi.right + 2.4, FLOOR_TOP - FINGER_F)
xnfollow = Mos("xnfollow", xnib.right + 1.68, FLOOR_TOP - FINGER_F)
rect("m1", 0.5, VPD_Y - 0.13, xnmi.right, VPD_Y + 0.13)
xnvi.extend(range(1, len(xnvi.strips), 2), VPD_Y + 0.13)
xnmi.extend(range(1, len(xnmi.strips), 2), VPD_Y + 0.13)
for x in (5.0, 15.0, 25.0, 35.0):
    rect("m2", x - 0.15, VPD_Y - 0.15, x + 0.15, gate_y + 0.15)
    box("via1", x, gate_y, 0.19, 0.19)
    via1(x, VPD_Y, 0.39, 0.39)
vctrl_line = xnvi.gate("bottom")
ibf_line = xnmi.gate("bottom")
vgs_line = xnib.gate("bottom")
ib_line = xnfollow.gate("bottom")
source_y = xnvi.bottom + 0.5
xnvi.strap(range(0, len(xnvi.strips), 2), source_y)
xnmi.strap(range(0, len(xnmi.strips), 2), source_y)
FLOOR_TIE = vctrl_line - 1.26
ptap(-0.5, FLOOR_TIE - 0.18, 102.8, FLOOR_TIE + 0.18)

# xnib sources to the floor tie row, its drains on ib
xnib.strap(range(0, len(xnib.strips), 2), source_y)
rect("m2", xnib.x - 0.45, source_y - 0.15, xnib.strips[0], source_y + 0.15)
rect("m2", xnib.x - 0.45, FLOOR_TIE - 0.15, xnib.x - 0.15, source_y + 0.15)
via1(xnib.x - 0.3, FLOOR_TIE, 0.39, 0.39)
ib_y = xnib.top - 0.6
xnib.strap(range(1, len(xnib.strips), 2), ib_y)

# xnfollow: drain up to the mirror's lower tie row (vdd), source to xnib's gate (vgs)
IB_X = xnib.right + 0.88
xnfollow.extend([0], XPD_Y - 0.6)
vgs_y = vgs_line - 0.64
xnfollow.extend([1], vgs_y - 0.13)
rect("m1", xnib.line[1] - 0.3, vgs_y - 0.13, xnfollow.strips[1] + 0.08, vgs_y + 0.13)
rect("m1", xnib.line[1] - 0.3, vgs_y, xnib.line[1], vgs_line)
via1(xnfollow.strips[1], vgs_y, 0.21, 0.29)

# Filter resistor in series segments, from ibf at the foot of the first to ib at the top of the last
RF_X = 48.0
segment = SIZES["xrf"][2] / RF_SEGMENTS
RF_Y = FLOOR_TIE - 1.69 - segment
heads = [RF_X + 1.5 * i for i in range(RF_SEGMENTS)]
for x in heads:
    place("xrf", x, RF_Y)
for i in range(RF_SEGMENTS - 1):
    y = RF_Y - 0.43 if i % 2 else RF_Y + segment + 0.13
    rect("m1", heads[i] + 0.02, y, heads[i + 1] + 0.48, y + 0.3)
rf_top = RF_Y + segment + 0.28
rf_foot = RF_Y - 0.28

# ib: the resistor's last segment, xnib's drains and xnfollow's gate
box("via1", heads[-1] + 0.25, rf_top, 0.19, 0.19)
rect("m2", IB_X - 0.15, rf_top - 0.15, heads[-1] + 0.4, rf_top + 0.15)
rect("m2", IB_X - 0.15, rf_top - 0.15, IB_X + 0.15, ib_y + 0.15)
rect("m2", xnib.strips[-2], ib_y - 0.15, IB_X + 0.15, ib_y + 0.15)
box("via1", (xnfollow.line[0] + xnfollow.line[1]) / 2, ib_line, 0.19, 0.19)
rect("m2", IB_X - 0.15, ib_line - 0.15, xnfollow.line[1], ib_line + 0.15)

# Join ibf: the resistor's first segment, the xnmi gate and the filter capacitor's plate
CF_X = 9.0
CF_Y = FLOOR_TIE - 2.78 - SIZES["xcf"][1]
place("xcf", CF_X, CF_Y)
IBF_X = 47.0
box("via1", heads[0] + 0.25, rf_foot, 0.19, 0.19)
rect("m2", IBF_X - 0.15, rf_foot - 0.15, heads[0] + 0.4, rf_foot + 0.15)
rect("m2", IBF_X - 0.15, rf_foot - 0.15, IBF_X + 0.15, ibf_line + 0.15)
box("via1", IBF_X, ibf_line, 0.19, 0.19)
via(IBF_X, CF_Y + SIZES["xcf"][1] / 2, "m2", "tm1")
rect("tm1", CF_X + SIZES["xcf"][1] - 2.0, CF_Y + SIZES["xcf"][1] / 2 - 0.82, IBF_X + 0.82,
     CF_Y + SIZES["xcf"][1] / 2 + 0.82)

# Hang xrv from the xnvi sources down to the filter capacitor's bottom plate
RV_Y = FLOOR_TIE - 1.7 - SIZES["xrv"][2]
place("xrv", 0.5, RV_Y)
rv_top = RV_Y + SIZES["xrv"][2] + 0.28
box("via1", 3.5, rv_top, 0.19, 0.19)
rect("m2", 3.35, rv_top - 0.15, 3.65, source_y)
via(3.5, RV_Y - 0.28, "m1", "m5")
rect("m5", 3.19, RV_Y - 0.59, CF_X, RV_Y + 0.03)

# Tie the filter capacitor's bottom plate to the floor tie row
rect("m5", 20.0, CF_Y + SIZES["xcf"][1], 21.0, FLOOR_TIE + 0.22)
via(20.5, FLOOR_TIE, "m1", "m5")

# Floor and vgs resistors beside the filter resistor, their feet on vss
FLOOR_X = 87.5
VGS_X = 99.0
R_Y = rf_top - 0.28 - SIZES["xrfloor"][2]
place("xrfloor", FLOOR_X, R_Y)
place("xrvgs", VGS_X, R_Y)
rect("m1", FLOOR_X + 0.02, R_Y - 0.43, 101.2, R_Y - 0.13)
via(101.0, R_Y - 0.28, "m1", "m3")

# floor: xnmi sources over to the floor resistor on M3
via(xnmi.right + 0.15, source_y, "m2", "m3")
rect("m2", xnmi.strips[-1], source_y - 0.15, xnmi.right + 0.3, source_y + 0.15)
rect("m3", xnmi.right - 0.05, source_y - 0.15, FLOOR_X + 5.15, source_y + 0.15)
rect("m3", FLOOR_X + 4.85, rf_top, FLOOR_X + 5.15, source_y + 0.15)
via(FLOOR_X + 5.0, rf_top, "m1", "m3")

# vgs: xnfollow's source over to the vgs resistor
rect("m2", xnfollow.strips[1] - 0.15, vgs_y - 0.15, VGS_X + 0.65, vgs_y + 0.15)
rect("m2", VGS_X + 0.35, rf_top - 0.15, VGS_X + 0.65, vgs_y + 0.15)
box("via1", VGS_X + 0.5, rf_top, 0.19, 0.19)

# vdd: the band-bit well and the output inverter's down to the mirror's upper tie row on M4,
# the tie rows to the left spine
rect("m4", band_x + 3.98, -2.06, band_x + 4.28, switch_y[-1] + 1.0)
via(band_x + 4.13, -2.06, "m1", "m4", land=False)
via(po.x + 1.2, po.bottom - 0.72, "m1", "m4")
rect("m4", po.x + 1.05, -2.06, po.x + 1.35, po.bottom - 0.72)
via(po.x + 1.2, -2.06, "m1", "m4", land=False)
VDD_X = -1.2
rect("m3", VDD_X - 0.3, XPD_Y - 0.8, VDD_X + 0.3, -1.8)
via(VDD_X, -2.06, "m1", "m3")
via(VDD_X, XPD_Y - 0.52, "m1", "m3")

# vss: both tie rows, the resistors' feet and the vr capacitor's plate on the right spine
VSS_X = 102.4
rect("m1", 60.0, TIE_Y + 0.05, VSS_X, TIE_Y + 0.31)
rect("m3", VSS_X - 0.3, R_Y - 0.58, VSS_X + 0.3, TIE_Y + 0.4)
rect("m3", 100.8, R_Y - 0.58, VSS_X, R_Y + 0.02)
via(VSS_X, TIE_Y + 0.18, "m1", "m3")
via(VSS_X, FLOOR_TIE, "m1", "m3")
rect("m5", CVR_X + SIZES["xcvr"][1] + 0.5, 11.7, VSS_X + 0.31, 12.3)
via(VSS_X, 12.0, "m3", "m5")

# Ports on metal
label("vdd", "m3", VDD_X, -13.0, port=True)
label("vss", "m3", VSS_X, 0.0, port=True)
rect("m1", 0.35, vctrl_line - 0.145, xnvi.line[0], vctrl_line + 0.145)
box("via1", 0.6, vctrl_line, 0.19, 0.19)
rect("m2", -0.6, vctrl_line - 0.15, 0.75, vctrl_line + 0.15)
label("vctrl", "m2", -0.3, vctrl_line, port=True)
for j, ys in enumerate(switch_y):
    rect("m3", SWITCH_X + 1.9, ys - 0.51, VSS_X + 1.2, ys - 0.21)
    label(f"b{j}", "m3", VSS_X + 0.9, ys - 0.36, port=True)
label("ib", "m2", 70.0, rf_top, port=True)
label("out", "m2", out, no.bottom + 0.4, port=True)

# Name the probed inner nets on metal
for k in range(3):
    label(f"n{k + 1}", "m3", track_left + 0.5, TRACKS[k])
label("vr", "m2", 10.0, -3.1)
label("vpd", "m1", 2.0, gate_y)
label("ibf", "m2", IBF_X, ibf_line - 2.0)
label("vgs", "m2", 80.0, vgs_y)
label("floor", "m3", 80.0, source_y)

# Write the cell with its kit cells
library = gdstk.Library("vco", unit=1e-6, precision=1e-9)
library.add(top, *top.dependencies(True))
library.write_gds(os.path.join(BUILD, "vco.gds"))
print("wrote", os.path.join(BUILD, "vco.gds"))
