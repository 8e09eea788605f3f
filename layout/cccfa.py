# CC-CFA core layout
import os
import sys

import pya

# Unit npn array, rows from the bottom; the outer ring is dummies, and every group is point-symmetric about the centre
PITCH_X = 5.8
PITCH_Y = 5.31
ARRAY_X0 = 3.4
ARRAY_Y0 = 3.0
ARRAY_ROWS = [
    "-- -- -- -- -- -- -- DD",
    "-- QA QB QA QA QB QA --",
    "-- QZ Q2 QZ Q3 Q2 QZ --",
    "-- Q2 QZ Q3 QZ QZ Q2 --",
    "-- QD1 QD2 QY QY QD2 QD1 --",
    "-- QG Q1 Q1 Q1 Q1 QC --",
    "-- QD1 QD2 QY QY QD2 QD1 --",
    "-- Q2 QZ QZ Q3 QZ Q2 --",
    "-- QZ Q2 Q3 QZ Q2 QZ --",
    "-- QA QB QA QA QB QA --",
    "DD -- -- -- -- -- -- --",
]
# Collector, base and emitter of each group
NPN_NETS = {
    "QD1": ("p", "p", "p2"), "QD2": ("p2", "p2", "e1"), "QY": ("vrail", "y", "e1"), "Q1": ("kc", "p", "x"),
    "QB": ("t", "t", "t2"), "QA": ("t2", "t2", "vss"), "Q3": ("vrail", "t", "m"), "Q2": ("xc", "m", "vss"),
    "QZ": ("zc", "m", "vss"), "--": ("dum", "vss", "vss"), "DD": ("dum", "dum", "vss"),
    "QG": ("vrail", "y", "yg"), "QC": ("vk5", "vk5", "yg"), "QBA": ("vrail", "z", "ea"), "QBB": ("f", "f", "ea"),
    "QBC": ("g", "g", "f"), "QBD": ("vrail", "g", "w"),
}
# QG and QC sit in the two spare inner places of the middle row, so they take the tracks of the rows beside it
PIN_BANDS = {"QG": ("r6", "r4", "r6"), "QC": ("r6", "r4", "r6")}

LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "TGO": (44, 0),
    "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "M2pin": (10, 2), "V2": (29, 0), "M3": (30, 0),
    "M3txt": (30, 25), "V3": (49, 0), "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0),
}
METALS = ["M1", "M2", "M3", "M4", "M5"]
VIAS = ["V1", "V2", "V3", "V4"]

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("cccfa")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

# KLayout swallows SystemExit, so a failure ends the process itself
def fail(message):
    print("layout/cccfa.py: " + message, file=sys.stderr, flush=True)
    sys.stdout.flush()
    os._exit(1)


# Routing shapes by layer and net, for the short check at the end
routed = {}


def nm(value):
    return int(round(value * 1000))


def snap(value):
    return round(value * 200) / 200


def um(value):
    return "%gu" % value


def rect(layer, x0, y0, x1, y1, net=None):
    box = pya.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1)))
    top.shapes(index[layer]).insert(box)
    if net is not None:
        routed.setdefault(layer, {}).setdefault(net, pya.Region()).insert(box)


def wire(layer, x0, y0, x1, y1, net, width=0.3):
    x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)
    half = width / 2
    rect(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half, net)


# Pads of 0.3 x 0.48 um meet the minimum metal area on their own, long along the metal's own direction
PAD = {"M1": (0.15, 0.15), "M2": (0.15, 0.24), "M3": (0.24, 0.15), "M4": (0.15, 0.24), "M5": (0.24, 0.15)}


def via(x, y, low, high, net=None):
    x, y = snap(x), snap(y)
    for level in range(METALS.index(low), METALS.index(high)):
        rect(VIAS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for metal in (METALS[level], METALS[level + 1]):
            half_x, half_y = PAD[metal]
            rect(metal, x - half_x, y - half_y, x + half_x, y + half_y, net if metal != "M1" else None)


def place(pcell, params, x, y, rotation=0):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(rotation, False, nm(x), nm(y))))
    return cell


# Pins: (band, net, x, y); every pin already has Metal2 at its place
pins = []


def pin(band, net, x, y):
    pins.append((band, net, snap(x), snap(y)))


# Draw one npn unit with its collector and base brought to Metal2
def draw_unit(x, y, group, bands):
    place("npn13G2", {}, x, y)
    # Widen the collector and base bars so that Metal1 encloses their contact bars by 0.05 um
    rect("M1", x - 0.875, y + 1.0, x + 0.875, y + 1.26)
    rect("M1", x - 0.81, y - 1.27, x + 0.81, y - 1.01)
    collector, base, emitter = NPN_NETS[group]
    if group == "--":
        # Tie base and emitter of a dummy to the ring, and hold its collector on dum
        rect("M1", x - 1.85, y + 1.01, x - 0.9, y + 1.25)
        via(x - 1.7, y + 1.13, "M1", "M2", collector)
        if bands:
            pin(bands[0], collector, x - 1.7, y + 1.13)
        rect("M1", x + 0.9, y - 1.26, x + 2.95, y - 1.02)
        rect("M1", x + 0.3, y - 0.12, x + 2.95, y + 0.12)
        return
    rect("M1", x - 1.85, y + 1.01, x - 0.9, y + 1.25)
    via(x - 1.7, y + 1.13, "M1", "M2", collector)
    pin(bands[0], collector, x - 1.7, y + 1.13)
    rect("M1", x + 0.9, y - 1.26, x + 1.85, y - 1.02)
    via(x + 1.7, y - 1.14, "M1", "M2", base)
    pin(bands[1], base, x + 1.7, y - 1.14)
    if emitter == "vss":
        rect("M1", x + 0.3, y - 0.12, x + 2.95, y + 0.12)
    else:
        routed.setdefault("M2", {}).setdefault(emitter, pya.Region()).insert(
            pya.Box(nm(x - 0.925), nm(y - 0.785), nm(x + 0.925), nm(y + 0.77)))
        pin(bands[2], emitter, x, y)


# Ring of ptap lines around and between the units, joined on Metal1
def draw_ring(x0, y0, rows, columns):
    x_left = x0 - 3.15
    x_right = x0 + PITCH_X * (columns - 1) + 3.15
    lines = [y0 + PITCH_Y * i - 2.43 for i in range(rows + 1)]
    for y_line in lines:
        place("ptap1", {"w": um(0.5), "l": um(round(x_right - x_left, 3))}, x_right, y_line - 0.25, 1)
    for i in range(rows):
        for j in range(columns + 1):
            x_line = x0 + PITCH_X * j - 2.9
            place("ptap1", {"w": um(0.5), "l": um(4.0)}, x_line - 0.25, lines[i] + 0.655)
            rect("M1", x_line - 0.08, lines[i], x_line + 0.08, lines[i + 1])
    return x_left, lines


def band_of(row):
    return "r%d" % row


for row, text in enumerate(ARRAY_ROWS):
    for column, name in enumerate(text.split()):
        x, y = ARRAY_X0 + PITCH_X * column, ARRAY_Y0 + PITCH_Y * row
        bands = PIN_BANDS.get(name, (band_of(row),) * 3)
        # Leave the side dummies off the crowded inner bands; a strap joins them to the outer rows
        if name == "--" and 0 < row < len(ARRAY_ROWS) - 1:
            bands = None
        draw_unit(x, y, name, bands)

# Strap the collectors of each side column of dummies on Metal2
for column in (0, len(ARRAY_ROWS[0].split()) - 1):
    strap_x = ARRAY_X0 + PITCH_X * column - 1.7
    wire("M2", strap_x, ARRAY_Y0 + 1.13, strap_x, ARRAY_Y0 + PITCH_Y * (len(ARRAY_ROWS) - 1) + 1.13,
         NPN_NETS["--"][0])
ring_left, ring_lines = draw_ring(ARRAY_X0, ARRAY_Y0, len(ARRAY_ROWS), 8)
via(ring_left + 0.3, ring_lines[0], "M1", "M2", "vss")
pin("r0", "vss", ring_left + 0.3, ring_lines[0])

# Buffer npn block in the column above the pMOS rows
AUX_X0 = 54.4
AUX_Y0 = ARRAY_Y0 + PITCH_Y * 9
for (row, column), name in {(0, 0): "QBA", (0, 1): "QBB", (1, 0): "QBC", (1, 1): "QBD"}.items():
    draw_unit(AUX_X0 + PITCH_X * column, AUX_Y0 + PITCH_Y * row, name, (band_of(9 + row),) * 3)
aux_left, aux_lines = draw_ring(AUX_X0, AUX_Y0, 2, 2)
via(aux_left + 0.3 + PITCH_X * 2, aux_lines[1], "M1", "M2", "vss")
pin("r9", "vss", aux_left + 0.3 + PITCH_X * 2, aux_lines[1])


# One MOS of one or more fingers; stripes names the net of each source/drain stripe from the left
def draw_mos(kind, width, length, fingers, gate, stripes, x0, base, band, gate_via="top"):
    finger_width = width / fingers
    place("nmosHV" if kind == "nmos" else "pmosHV", {"w": um(finger_width * fingers), "l": um(length), "ng": fingers},
          x0, base)
    pitch = length + 0.38
    top_y = base + finger_width
    centres = []
    for i in range(fingers):
        gx = x0 + 0.34 + pitch * i
        rect("GatPoly", gx, top_y, gx + length, top_y + 0.75)
        centre = gx + length / 2
        centres.append(centre)
        rect("Cont", centre - 0.08, top_y + 0.45, centre + 0.08, top_y + 0.61)
    via_x = x0 - 0.6 if gate_via == "left" else centres[0]
    rect("M1", min(via_x, centres[0]) - 0.15, top_y + 0.38, centres[-1] + 0.15, top_y + 0.68)
    via(via_x, top_y + 0.53, "M1", "M2", gate)
    pin(band, gate, via_x, top_y + 0.53)
    for i, net in enumerate(stripes):
        sx = x0 + 0.15 + pitch * i
        sy = top_y - 0.25
        rect("M1", sx - 0.145, sy - 0.195, sx + 0.145, sy + 0.195)
        via(sx, sy, "M1", "M2", net)
        pin(band, net, sx, sy)
    return pitch * fingers + 0.30


def draw_tap(kind, length, net, x0, base, band, pin_at="top"):
    place("ptap1" if kind == "ptap" else "ntap1", {"w": um(1.0), "l": um(length)}, x0, base)
    py = base + length - 0.3 if pin_at == "top" else base + 0.3
    via(x0 + 0.5, py, "M1", "M2", net)
    if band:
        pin(band, net, x0 + 0.5, py)


# A rppd with both heads at one end; heads_up turns it over. Returns the head centres from the left.
def draw_resistor(length, bends, x_left, y_bottom, heads_up):
    cell = layout.create_cell("rppd", "SG13_dev", {"w": um(0.5), "l": um(length), "b": bends})
    box = cell.bbox()
    if heads_up:
        trans = pya.Trans(2, False, nm(x_left) + box.right, nm(y_bottom) + box.top)
    else:
        trans = pya.Trans(0, False, nm(x_left) - box.left, nm(y_bottom) - box.bottom)
    top.insert(pya.CellInstArray(cell.cell_index(), trans))
    # Fill pSD and EXTBlock over the whole body, because the bent PCell leaves notches between its pieces
    for layer in ((14, 0), (111, 0)):
        body = pya.Region(cell.begin_shapes_rec(layout.layer(*layer))).bbox().transformed(trans)
        top.shapes(layout.layer(*layer)).insert(body)
    heads = [head.bbox().transformed(trans).center()
             for head in pya.Region(cell.begin_shapes_rec(layout.layer(8, 2))).each()]
    return sorted((point.x / 1000, point.y / 1000) for point in heads), box.width() / 1000, box.height() / 1000


def resistor_heads(length, bends, heads_up=False):
    cell = layout.create_cell("rppd", "SG13_dev", {"w": um(0.5), "l": um(length), "b": bends})
    box = cell.bbox()
    xs = [head.bbox().center().x for head in pya.Region(cell.begin_shapes_rec(layout.layer(8, 2))).each()]
    offsets = [(box.right - x if heads_up else x - box.left) / 1000 for x in xs]
    return sorted(offsets), box.width() / 1000, box.height() / 1000


def tgo(x0, x1, y0, y1):
    rect("TGO", x0, y0, x1, y1)


def resistor_pins(heads, nets, band):
    for (hx, hy), net in zip(heads, nets):
        via(hx, hy, "M1", "M2", net)
        pin(band, net, hx, hy)


# Column beside the array: I1 copies, the x and z sinks with the Q1 cascode, the z mirror and the ia line
COLUMN_X = 52.0

# I1 copies in two rows, crossed so that each device's two units share a centroid
i1_rows = [(6.0, "r1", ["vss", ("e1", "nid"), ("m", "nid"), ("nid", "nid"), "vss"]),
           (11.2, "r2", ["vss", ("nid", "nid"), ("m", "nid"), ("e1", "nid"), "vss"])]
for base, band, units in i1_rows:
    x = COLUMN_X
    for unit in units:
        drain, gate = (unit if isinstance(unit, tuple) else ("vss", "vss"))
        x += draw_mos("nmos", 1, 4, 1, gate, [drain, "vss"], x, base, band) + 0.5
    tgo(COLUMN_X - 0.55, x - 0.05, base - 0.55, base + 1.75)

# vk1 line resistor under the sinks (b=27 at equal length), its heads clear of the I1 pins below
offsets, width, height = resistor_heads(5.24, 27)
heads, _, _ = draw_resistor(5.24, 27, 60.6 - offsets[0], 14.3, False)
resistor_pins(heads, ("vk1", "vk5"), "r3")

# Cascodes of the x and z sinks and of Q1, under the middle row's tracks
x = 52.35
x += draw_mos("nmos", 6, 0.5, 2, "vk1", ["zc", "z", "zc"], x, 24.3, "r5", "left") + 1.25
x += draw_mos("nmos", 4, 0.5, 1, "vk1", ["xc", "x"], x, 23.3, "r5", "left") + 1.25
x += draw_mos("nmos", 4, 0.5, 1, "vcas", ["kc", "zd"], x, 23.3, "r5", "left") + 0.5
tgo(51.2, x, 22.75, 28.3)

# z mirror and its cascodes, interdigitated with a dummy at each end
Z_BASE = 30.9
x = 52.35
x += draw_mos("pmos", 6, 0.5, 2, "vcasp", ["zo", "z", "zo"], x, Z_BASE, "r6", "left") + 1.25
x += draw_mos("pmos", 4, 0.5, 1, "vcasp", ["zi", "nid"], x, Z_BASE, "r6", "left") + 0.8
draw_tap("ntap", 3.0, "vdd", x, Z_BASE, "r6")
x += 2.0
mirror_left = x
for gate, drain in [("vdd", "vdd"), ("zd", "zo"), ("zd", "zd"), ("zd", "zi"), ("zd", "zo"), ("zd", "zi"),
                    ("zd", "zd"), ("zd", "zo"), ("vdd", "vdd")]:
    x += draw_mos("pmos", 2, 1, 1, gate, ["vdd", drain], x, Z_BASE, "r6") + 0.5
rect("pSD", mirror_left - 0.18, Z_BASE - 0.4, x - 0.5 + 0.18, Z_BASE + 2.4)
z_right = x - 0.5 + 0.7

# ia line, each unit under its own 10 kohm (b=1 at equal length)
IA_BASE = 38.9
IA_X0 = 64.3
IA_PITCH = 2.2
RA_LENGTH, RA_BENDS = 9.14, 1
offsets, _, _ = resistor_heads(RA_LENGTH, RA_BENDS)
ia_units = [("ia", "ra"), ("vcas", "rav"), ("nad", "ran"), ("g", "rag1"), ("g", "rag2"), ("g", "rag3"),
            ("g", "rag4")]
for i, (drain, source) in enumerate(ia_units):
    x0 = IA_X0 + IA_PITCH * i
    draw_mos("pmos", 4, 1, 1, "ia", [source, drain], x0, IA_BASE, "r8")
    # Put the resistor's left head right above the unit's source stripe
    heads, _, _ = draw_resistor(RA_LENGTH, RA_BENDS, x0 + 0.15 - offsets[0], 48.4, False)
    resistor_pins(heads, (source, "vdd"), "r8")
draw_tap("ntap", 3.0, "vdd", IA_X0 - 1.7, IA_BASE + 0.5, "r8")
well_right = max(z_right, IA_X0 + IA_PITCH * 6 + 1.68 + 0.7)
rect("NWell", 51.3, Z_BASE - 0.9, well_right, IA_BASE + 4.9)
tgo(51.3, well_right, Z_BASE - 0.62, IA_BASE + 4.9)
rect("pSD", IA_X0 - 0.18, IA_BASE - 0.4, IA_X0 + IA_PITCH * 6 + 1.68 + 0.18, IA_BASE + 4.4)

# Substrate ties along the column's right edge
for y0, band in [(1.0, "r0"), (30.0, "r5")]:
    draw_tap("ptap", 27.0, "vss", 80.8, y0, band, "bottom")

# Bias row above the array: nMOS units standing on their own rppd, which lie turned over under them
T1_BASE = 67.2
RN_LENGTH, RN_BENDS = 4.44, 1
RB_LENGTH, RB_BENDS = 4.69, 17
# xdeg_nbd lies over the buffer npn block, so it takes two more bends to stay short enough
RBD_LENGTH, RBD_BENDS = 4.145, 19
vss_heads = []


def under(x_source, length, bends, right_head_to_source=True):
    offsets, width, height = resistor_heads(length, bends, True)
    anchor = offsets[-1] if right_head_to_source else offsets[0]
    heads, _, _ = draw_resistor(length, bends, x_source - anchor, T1_BASE - 0.6 - height, True)
    source_head, far_head = (heads[1], heads[0]) if right_head_to_source else (heads[0], heads[1])
    rect("M1", x_source - 0.15, source_head[1], x_source + 0.15, T1_BASE + 0.3)
    via(far_head[0], far_head[1], "M1", "M2", "vss")
    vss_heads.append(far_head)


draw_tap("ptap", 4.0, "vss", 0.6, T1_BASE, "t1")
t1_units = [("ea", "rne%d" % k) for k in range(1, 9)] + [("w", "rnw%d" % k) for k in range(1, 5)] + \
    [("nad", "rnd"), ("vcasp", "rnv"), ("yg", "rng1"), ("yg", "rng2")]
x = 2.2
for drain, source in t1_units:
    draw_mos("nmos", 4, 2, 1, "nad", [source, drain], x, T1_BASE, "t1")
    under(x + 0.15, RN_LENGTH, RN_BENDS)
    x += 3.18
x += 0.75
x += draw_mos("nmos", 4, 0.5, 1, "vcas", ["vk1", "vcas"], x, T1_BASE, "t1", "left") + 0.5 + 0.75
x += draw_mos("nmos", 40, 0.5, 10, "vcas", ["vrail", "vdd"] * 5 + ["vrail"], x, T1_BASE, "t1", "left") + 0.52
# xsink_e1 takes its source on the right stripe, so both resistors reach their sources with their right heads
bd_x = x
draw_mos("nmos", 2, 4, 1, "nbd", ["sbd", "nbd"], bd_x, T1_BASE, "t1")
under(bd_x + 0.15, RBD_LENGTH, RBD_BENDS)
be_x = 74.62
draw_mos("nmos", 2, 4, 1, "nbd", ["e1", "sbe"], be_x, T1_BASE, "t1")
under(be_x + 4.53, RB_LENGTH, RB_BENDS)
draw_tap("ptap", 4.0, "vss", 80.0, T1_BASE, "t1")
tgo(1.9, 79.6, T1_BASE - 0.52, T1_BASE + 4.8)

# vss rail under the bias row, down to the array's top ring at its left end
rail_y = min(y for _, y in vss_heads)
for vx, vy in vss_heads:
    wire("M2", vx, rail_y, vx, vy, "vss")
wire("M2", -0.2, rail_y, max(x for x, _ in vss_heads), rail_y, "vss")
wire("M2", -0.2, ring_lines[-1], -0.2, rail_y, "vss")
rect("M1", -0.35, ring_lines[-1] - 0.15, ring_left + 0.3, ring_lines[-1] + 0.15)
via(-0.2, ring_lines[-1], "M1", "M2", "vss")

# ib line under its 100 kohm resistors (b=15 at equal length), the cascodes and the vcasp stack between
P_BASE = 76.5
RP_LENGTH, RP_BENDS = 11.46, 15
RP_PITCH = 11.55
ib_units = [("ib", "sb"), ("sp", "sp1"), ("sp", "sp2"), ("st", "st1"), ("st", "st2"), ("sn", "sn1"), ("sn", "sn2")]
extras = [[("p", "vcasp", "sp")], [("t", "vcasp", "st")], [("nbd", "vcasp", "sn")],
          [("vcp1", "vcp1", "vdd")], [("vcasp", "vcasp", "vcp1")], [("dum", "ib", "vdd", 1, 3)], []]
for i, (drain, source) in enumerate(ib_units):
    heads, _, _ = draw_resistor(RP_LENGTH, RP_BENDS, 0.3 + RP_PITCH * i, 86.9, False)
    resistor_pins(heads, (source, "vdd"), "t2")
    x0 = heads[0][0] - 0.15
    draw_mos("pmos", 2, 2, 1, "ib", [source, drain], x0, P_BASE, "t2")
    x = x0 + 2.68 + 1.3
    for extra in extras[i]:
        if extra == "ntap":
            draw_tap("ntap", 3.0, "vdd", x, P_BASE, "t2")
            continue
        drain_net, gate_net, source_net = extra[:3]
        if len(extra) == 5:
            x += draw_mos("pmos", extra[3], extra[4], 1, gate_net, [source_net, drain_net], x, P_BASE, "t2") + 1.0
        elif i >= 3:
            x += draw_mos("pmos", 4, 1, 1, gate_net, [source_net, drain_net], x, P_BASE, "t2") + 1.0
        else:
            x += draw_mos("pmos", 4, 0.5, 1, gate_net, [source_net, drain_net], x + 0.75, P_BASE, "t2",
                          "left") + 1.75
    # A well tie in every gap keeps each pMOS within reach of one
    draw_tap("ntap", 3.0, "vdd", x, P_BASE, "t2")
rect("NWell", 0.0, P_BASE - 0.9, 80.6, P_BASE + 5.2)
tgo(0.0, 80.6, P_BASE - 0.62, P_BASE + 4.9)

# Capacitors over the 100 kohm resistors, each terminal brought down to Metal2
CAPS = [("vdd", "vcasp", 16.0, 89.5), ("vcas", "vss", 39.0, 89.5)]
for top_net, bottom_net, cx, cy in CAPS:
    place("cmim", {"w": um(7), "l": um(7)}, cx, cy)
    rect("TM1", cx + 6.0, cy + 1.0, cx + 9.6, cy + 3.0)
    rect("M5", cx + 8.2, cy + 1.5, cx + 9.4, cy + 2.5)
    rect("TV1", cx + 8.59, cy + 1.79, cx + 9.01, cy + 2.21)
    for px, py, net in ((cx + 8.8, cy + 2.0, top_net), (cx - 0.3, cy - 0.3, bottom_net)):
        via(px, py, "M2", "M5", net)
        rect("M4", px - 0.2, py - 0.2, px + 0.2, py + 0.2, net)
        pin("t2", net, px, py)

# Routing bands: tracks on Metal3 inside each band's zone
BANDS = {band_of(row): (ARRAY_Y0 + PITCH_Y * row - 2.3, ARRAY_Y0 + PITCH_Y * row + 2.3) for row in range(11)}
BANDS["t1"] = (T1_BASE + 5.1, T1_BASE + 9.7)
BANDS["t2"] = (P_BASE + 5.1, 86.3)

# Critical nets join their bands on Metal2 lanes of their own, placed clear of other pins; z goes on to the bottom
M2_LANES = {"m": 47.9, "zc": 49.1, "xc": 50.3, "z": 51.0, "zd": None}
LEFT = -0.9
RIGHT = 82.3
BOTTOM = -0.9
PORTS = [("vdd", "t2", LEFT), ("vss", "t1", LEFT), ("y", "r4", LEFT), ("x", "r5", LEFT), ("w", "r10", RIGHT),
         ("ib", "t2", LEFT), ("ia", "r8", RIGHT)]
PROBES = ["kc", "zd", "m", "zc"]
ISOLATED = {"m", "zc"}

# A pin alone on its net (a source joined to its resistor on Metal1) needs no track
count = {}
for band, net, px, py in pins:
    count[net] = count.get(net, 0) + 1
pins = [entry for entry in pins if count[entry[1]] > 1 or entry[1] in [port[0] for port in PORTS]]
bands_of = {}
for band, net, px, py in pins:
    bands_of.setdefault(net, set()).add(band)
for net, band, edge in PORTS:
    bands_of.setdefault(net, set()).add(band)


def zone_span(net):
    zones = [BANDS[band] for band in bands_of[net]]
    return min(lo for lo, _ in zones), max(hi for _, hi in zones)


def clear_x(desired, ylo, yhi, taken, step=0.6):
    # Nearest x with no pin of another net and no other lane within reach over the span
    near = [px for band, net, px, py in pins
            if (ylo - 0.5 <= py <= yhi + 0.5) or (ylo <= BANDS[band][1] and BANDS[band][0] <= yhi)]
    for k in range(400):
        for x in (desired + step * k / 2, desired - step * k / 2):
            if all(abs(x - px) > 0.62 for px in near) and \
                    all(abs(x - lx) > 0.55 or ly1 < ylo - 0.5 or ly0 > yhi + 0.5 for lx, ly0, ly1 in taken):
                return snap(x)
    fail("no free lane near %.2f" % desired)


lanes = {}
taken = []
for net, x in M2_LANES.items():
    ylo, yhi = zone_span(net)
    if net == "z":
        ylo = BOTTOM
    if x is None:
        xs = sorted(px for band, name, px, py in pins if name == net)
        x = clear_x(xs[len(xs) // 2], ylo, yhi, taken)
    lanes[net] = (x, "M2")
    taken.append((x, ylo, yhi))
m4_taken = []
for net in sorted(bands_of, key=lambda name: -len(bands_of[name])):
    if len(bands_of[net]) < 2 or net in lanes:
        continue
    ylo, yhi = zone_span(net)
    # Put the lane where the tracks it joins grow least, counting the array's rows double because they are crowded
    reach = {}
    for band, name, px, py in pins:
        if name == net:
            reach.setdefault(band, []).append(px)

    def growth(x):
        total = 0
        for band, xs in reach.items():
            a, b = (x, min(xs)) if x < min(xs) else (max(xs), x) if x > max(xs) else (x, x)
            crowded = max(0, min(b, 47.5) - a) if band.startswith("r") else 0
            total += b - a + crowded
        return total

    x = min(sorted(x for xs in reach.values() for x in xs), key=growth)
    # Raise the dum lane at its source, because a track from the array to it does not fit in t2
    if net == "dum":
        x = min(reach["t2"])
    for k in range(400):
        candidate = round(round(x / 0.6) * 0.6 + 0.6 * ((k + 1) // 2) * (1 if k % 2 else -1), 3)
        if 0.3 <= candidate <= 80.5 and not 47.3 <= candidate <= 51.7 and all(abs(candidate - lx) > 0.55 or ly1 < ylo - 0.5 or ly0 > yhi + 0.5
                                            for lx, ly0, ly1 in m4_taken):
            break
    lanes[net] = (candidate, "M4")
    m4_taken.append((candidate, ylo, yhi))

# Pack each band's nets onto tracks: nets reached only from below lie lowest, those only from above highest
track_y = {}
for band, (lo, hi) in BANDS.items():
    spans = {}
    sides = {}
    for name, net, px, py in pins:
        if name != band:
            continue
        spans.setdefault(net, []).append(px)
        side = 0 if py < lo else 2 if py > hi else 1
        sides.setdefault(net, set()).add(side)
    for net in spans:
        if net in lanes and len(bands_of[net]) > 1:
            spans[net].append(lanes[net][0])
    for net, name, edge in PORTS:
        if name == band:
            spans.setdefault(net, []).append(edge)
            sides.setdefault(net, set()).add(1)
    track_y[band] = {}
    # Nets whose spans overlap form a cluster; each cluster spreads its own tracks over the whole zone
    clusters = []
    for net in sorted(spans, key=lambda name: min(spans[name])):
        if clusters and min(spans[net]) < clusters[-1]["right"] + 0.9:
            clusters[-1]["nets"].append(net)
            clusters[-1]["right"] = max(clusters[-1]["right"], max(spans[net]))
        else:
            clusters.append({"nets": [net], "right": max(spans[net])})
    for cluster in clusters:
        slots = []
        tier = {net: 0 if 0 in sides[net] and 2 not in sides[net] else 2 if 2 in sides[net] and 0 not in sides[net]
                else 1 for net in cluster["nets"]}
        for net in sorted(cluster["nets"], key=lambda name: (tier[name], min(spans[name]))):
            left, right = min(spans[net]), max(spans[net])
            for slot in slots:
                if slot["tier"] == tier[net] and slot["right"] + 0.9 < left:
                    slot["right"] = right
                    slot["nets"].append(net)
                    break
            else:
                slots.append({"tier": tier[net], "right": right, "nets": [net]})
        # Keep free tracks beside m and zc where there is room, to cut their coupling
        spaced = []
        for slot in slots:
            lonely = any(net in ISOLATED for net in slot["nets"])
            if lonely and spaced and spaced[-1] is not None:
                spaced.append(None)
            spaced.append(slot)
            if lonely:
                spaced.append(None)
        if spaced and spaced[-1] is None:
            spaced.pop()
        if (hi - lo) / len(spaced) >= 0.56:
            slots = [slot if slot else {"nets": []} for slot in spaced]
        if (hi - lo) / len(slots) < 0.52:
            fail("band %s needs %d tracks for %s" % (band, len(slots), " ".join(cluster["nets"])))
        for k, slot in enumerate(slots):
            for net in slot["nets"]:
                track_y[band][net] = snap(lo + (hi - lo) * (k + 0.5) / len(slots))
    for net, xs in spans.items():
        ty = track_y[band][net]
        wire("M3", min(xs), ty, max(xs), ty, net)

# Stubs from every pin to its track
for band, net, px, py in pins:
    ty = track_y[band][net]
    wire("M2", px, min(py, ty), px, max(py, ty), net)
    via(px, ty, "M2", "M3", net)

# Lanes join the tracks of one net across bands
for net, (x, layer) in lanes.items():
    ys = [track_y[band][net] for band in bands_of[net]]
    if net == "z":
        ys.append(BOTTOM)
    wire(layer, x, min(ys), x, max(ys), net)
    for band in bands_of[net]:
        via(x, track_y[band][net], "M3", layer, net) if layer == "M4" else via(x, track_y[band][net], "M2", "M3", net)

# Ports on Metal2 at the core's edge, labelled in the top cell
for net, band, edge in PORTS:
    ty = track_y[band][net]
    via(edge, ty, "M2", "M3", net)
    rect("M2pin", edge - 0.15, ty - 0.24, edge + 0.15, ty + 0.24)
    top.shapes(index["M2pin"]).insert(pya.Text(net, nm(edge), nm(ty)))
z_lane = lanes["z"][0]
rect("M2", z_lane - 0.15, BOTTOM - 0.24, z_lane + 0.15, BOTTOM + 0.24, "z")
rect("M2pin", z_lane - 0.15, BOTTOM - 0.24, z_lane + 0.15, BOTTOM + 0.24)
top.shapes(index["M2pin"]).insert(pya.Text("z", nm(z_lane), nm(BOTTOM)))
for net in PROBES:
    band = sorted(bands_of[net])[0]
    xs = [px for name, other, px, py in pins if name == band and other == net]
    top.shapes(index["M3txt"]).insert(pya.Text(net, nm(xs[0]), nm(track_y[band][net])))

# Check that no two nets' routing shapes touch or come too close on one layer
problems = []
for layer, space in (("M2", 0.21), ("M3", 0.21), ("M4", 0.21)):
    nets = sorted(routed.get(layer, {}))
    grown = {net: routed[layer][net].merged().sized(nm(space / 2)) for net in nets}
    for i, first in enumerate(nets):
        for second in nets[i + 1:]:
            overlap = grown[first] & grown[second]
            if not overlap.is_empty():
                box = overlap.bbox()
                problems.append("%s: %s and %s near (%.2f, %.2f)" % (layer, first, second, box.center().x / 1000,
                                                                        box.center().y / 1000))
for problem in problems:
    print("short risk " + problem)

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/cccfa.gds")
box = top.bbox()
print("wrote build/gds/cccfa.gds, %.1f x %.1f um" % (box.width() / 1000, box.height() / 1000))
if problems:
    fail("%d short risks" % len(problems))
