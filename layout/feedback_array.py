# Feedback capacitor array layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import canvas
from canvas import box, cut, finish, label, layout, mos, pcell, place, tap_pairs

OUTPUT = globals().get("output", "feedback_array.gds")
top = canvas.start("feedback_array")

CUT_BELOW = {"Via1": "Metal1", "Via2": "Metal2", "Via3": "Metal3", "Via4": "Metal4"}


# MIM capacitors, with the origin at the lower left corner of the MIM
def mim(w, l):
    return pcell("cmim", w=f"{w}u", l=f"{l}u")


PITCH = 3.6
UNIT_W, UNIT_L = 1.14, 1.145
unit = mim(UNIT_W, UNIT_L)


def unit_origin(column, row):
    return column * PITCH, row * PITCH


# Trim array: point-symmetric pattern, B is the base unit opposite bit 0
PATTERN = {1: [3, 2, 3, 1, 0, 3, 2, 3], 2: [3, 2, 3, "B", 1, 3, 2, 3]}
COLUMNS, ROWS = 10, 4
for column in range(COLUMNS):
    for row in range(ROWS):
        place(unit, *unit_origin(column, row))

# top plates of every unit: a TopMetal1 patch wide enough for TopVia2
for column in range(COLUMNS):
    for row in range(ROWS):
        x, y = unit_origin(column, row)
        box(top, "TopMetal1", x - 0.38, y - 0.38, x + 1.52, y + 1.525)

# dummy ring on vss: TopMetal1 and Metal5 frames, tied by TopVia1 between units
ring_right = (COLUMNS - 1) * PITCH
ring_top = (ROWS - 1) * PITCH
for y in (0, ring_top):
    box(top, "TopMetal1", -0.38, y - 0.38, ring_right + 1.52, y + 1.525)
    box(top, "Metal5", -0.6, y - 0.6, ring_right + 1.74, y + 1.745)
    for column in range(COLUMNS - 1):
        cut(top, "TopVia1", column * PITCH + 2.37, y + 0.57, 0.42)
for x in (0, ring_right):
    box(top, "TopMetal1", x - 0.38, -0.38, x + 1.52, ring_top + 1.525)
    box(top, "Metal5", x - 0.6, -0.6, x + 1.74, ring_top + 1.745)

# bus lines on Metal4 under each active row, shielded from in by the plates above
LINE_OFFSETS = [-0.45, 0.1, 0.65, 1.2]
LINE_WIDTH = 0.3
ROW_LINES = {1: ["plate0", "plate1", "plate2", "plate3"], 2: ["out", "plate1", "plate2", "plate3"]}


def line_y(row, net):
    return row * PITCH + LINE_OFFSETS[ROW_LINES[row].index(net)] + LINE_WIDTH / 2


# active units: TopVia2 up to the in plate, Via4 down to the own line
for row, nets in PATTERN.items():
    for index, bit in enumerate(nets):
        x, y = unit_origin(index + 1, row)
        cut(top, "TopVia2", x + 0.57, y + 0.57, 0.9)
        net = "out" if bit == "B" else f"plate{bit}"
        for dx in (0.25, 0.9):
            cut(top, "Via4", x + dx, line_y(row, net))

# base capacitors, two on each side, mirrored about the array centre
BASE = 3.92
base = mim(BASE, BASE)
centre_x = (ring_right + UNIT_W) / 2
base_x = [-2.2 - BASE, 2 * centre_x + 2.2]
base_y = [0.7, 7.32]
LINE_A = (0.3, 0.8)
LINE_B = (ring_top + 0.3, ring_top + 0.8)
for x in base_x:
    for y, strap in zip(base_y, (LINE_A, LINE_B)):
        place(base, x, y)
        box(top, "TopMetal1", x - 0.06, y - 0.06, x + BASE + 0.06, y + BASE + 0.06)
        for dx in (0.95, 2.91):
            for dy in (0.95, 2.91):
                cut(top, "TopVia2", x + dx, y + dy, 0.9)
        for dx in (0.6, 1.6, 2.6):
            cut(top, "Via4", x + dx, (strap[0] + strap[1]) / 2)

# in plate on TopMetal2 over the array and the base capacitors
IN_PLATE = (base_x[0], base_y[0], base_x[1] + BASE, base_y[1] + BASE)
box(top, "TopMetal2", *IN_PLATE)
label("in", "TopMetal2", base_x[0], 5.0, base_x[0] + 2.0, 7.0)

# out lines A (lower base pair) and B (upper pair), joined at the left
box(top, "Metal4", base_x[0] - 0.6, LINE_B[0], base_x[1] + BASE + 0.6, LINE_B[1])
box(top, "Metal4", base_x[0] - 0.6, LINE_A[0], base_x[0] - 0.1, LINE_B[1])
for y in (LINE_A, LINE_B):
    cut(top, "Via4", base_x[0] - 0.35, (y[0] + y[1]) / 2)


# switch area geometry
X0 = base_x[1] + BASE + 3.0
TRACKS = {"load": 2.0, "code": 2.6, "off": 3.2, "on": 3.8, "plate": 4.4}
TRACK_WIDTH = 0.3
VSS_RAIL = (-1.8, -1.2)
OUT_LOW = (-0.7, -0.4)
P_TOP = 8.0
OUT_HIGH = (P_TOP + 0.4, P_TOP + 0.7)
VDD_RAIL = (P_TOP + 1.2, P_TOP + 1.8)
CL_BOTTOM = -11.0

# every connection point of a track, so each track spans only its slice
track_points = {}
m1_stubs = []
m3_stubs = []


def to_track(bit, net, x, y, side):
    ty = TRACKS[net]
    track_points.setdefault((bit, net), []).append(x)
    if side == "n":
        box(top, "Metal1", x - 0.15, y - 0.15, x + 0.15, ty + 0.145)
        cut(top, "Via1", x, ty)
        m1_stubs.append((x, y, ty))
    else:
        cut(top, "Via1", x, y)
        cut(top, "Via2", x, y)
        box(top, "Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        box(top, "Metal3", x - 0.15, ty - 0.145, x + 0.15, y + 0.145)
        cut(top, "Via2", x, ty)
        m3_stubs.append((x, ty, y))


N_DEVICES = [  # name, width per unit, length, fingers per unit, gate, b net, a net
    ("MTN", 0.5, 0.5, 1, "on", "plate", "out"),
    ("MC", 0.3, 0.5, None, "off", "plate", "vss"),
    ("ML", 0.5, 0.13, 1, "on", "load", "vss"),
    ("MNA", 0.3, 0.13, None, "code", "off", "vss"),
    ("MNB", 0.3, 0.13, None, "off", "on", "vss"),
]
P_DEVICES = [
    ("MTP", 1.0, 0.5, 1, "off", "plate", "out"),
    ("MPA", 0.6, 0.13, None, "code", "off", "vdd"),
    ("MPB", 0.6, 0.13, None, "off", "on", "vdd"),
]

slice_left = X0
slice_spans = []
for bit in range(4):
    units = 2 ** bit

    # plate bus drop at the left of the slice
    drop = slice_left + 0.3
    rows = [1] if bit == 0 else [1, 2]
    ys = [line_y(row, f"plate{bit}") for row in rows] + [TRACKS["plate"]]
    box(top, "Metal3", drop - 0.15, min(ys) - 0.145, drop + 0.15, max(ys) + 0.145)
    for row in rows:
        cut(top, "Via3", drop, line_y(row, f"plate{bit}"))
    cut(top, "Via2", drop, TRACKS["plate"])
    track_points.setdefault((bit, "plate"), []).append(drop)
    m3_stubs.append((drop, min(ys), max(ys)))

    # n row
    cursor = slice_left + 1.6
    for name, width, length, fingers, gate, b_net, a_net in N_DEVICES:
        ng = units * fingers if fingers else 1
        w = width * units if fingers else width
        cell, pins = mos("nmos", round(w, 3), length, ng)
        place(cell, cursor, 0.0)
        to_track(bit, gate, cursor + pins["g"][0], pins["g"][1], "n")
        to_track(bit, b_net, cursor + pins["b"][0], pins["b"][1], "n")
        left, right = pins["a_span"]
        if a_net == "vss":
            box(top, "Metal1", cursor + left, VSS_RAIL[1] - 0.01, cursor + right, -0.4)
        else:
            for ax, ay in pins["a"]:
                cut(top, "Via1", cursor + ax, ay)
        if name == "ML":
            load_x = cursor + pins["b"][0] + 0.6
        cursor += pins["right"] + 1.2
    n_right = cursor

    # p row, mirrored so that its even stripes face the vdd rail
    cursor = slice_left + 1.6
    for name, width, length, fingers, gate, b_net, a_net in P_DEVICES:
        ng = units * fingers if fingers else 1
        w = width * units if fingers else width
        cell, pins = mos("pmos", round(w, 3), length, ng)
        place(cell, cursor, P_TOP, mirror=True)
        for key, net in (("g", gate), ("b", b_net)):
            px, py = pins[key]
            to_track(bit, net, cursor + px, P_TOP - py, "p")
        left, right = pins["a_span"]
        if a_net == "vdd":
            box(top, "Metal1", cursor + left, P_TOP + 0.4, cursor + right, VDD_RAIL[0] + 0.01)
        else:
            for ax, ay in pins["a"]:
                cut(top, "Via1", cursor + ax, P_TOP - ay)
        cursor += pins["right"] + 1.2
    p_right = cursor

    # load drop to the compensation capacitor below the n row
    track_points.setdefault((bit, "load"), []).append(load_x)
    slice_right = max(n_right, p_right)
    slice_spans.append((bit, slice_left, slice_right, load_x))
    slice_left = slice_right + 0.8

# tracks of each slice
for (bit, net), points in track_points.items():
    ty = TRACKS[net]
    box(top, "Metal2", min(points) - 0.2, ty - TRACK_WIDTH / 2, max(points) + 0.2, ty + TRACK_WIDTH / 2)
switch_right = slice_left

# code inputs, labelled on their tracks
for bit in range(4):
    points = track_points[(bit, "code")]
    ty = TRACKS["code"]
    label(f"code{bit}", "Metal2", min(points) - 0.2, ty - 0.15, min(points) + 0.2, ty + 0.15)

# plate lines run on to their drops, the out line of row 2 to the out spine
for bit, left, right, load_x in slice_spans:
    for row in ([1] if bit == 0 else [1, 2]):
        y = line_y(row, f"plate{bit}")
        box(top, "Metal4", 3.0, y - 0.15, left + 0.6, y + 0.15)
SPINE = X0 - 1.0
y = line_y(2, "out")
box(top, "Metal4", 3.0, y - 0.15, SPINE + 0.3, y + 0.15)
box(top, "Metal4", base_x[0] - 0.6, LINE_A[0], switch_right, LINE_A[1])
label("out", "Metal4", switch_right - 1.0, LINE_A[0], switch_right, LINE_A[1])

# out spine on Metal3 joins the low and high Metal2 lines and both Metal4 lines
box(top, "Metal2", SPINE - 0.2, OUT_LOW[0], switch_right, OUT_LOW[1])
box(top, "Metal2", SPINE - 0.2, OUT_HIGH[0], switch_right, OUT_HIGH[1])
box(top, "Metal3", SPINE - 0.2, OUT_LOW[0], SPINE + 0.2, OUT_HIGH[1])
for y in ((OUT_LOW[0] + OUT_LOW[1]) / 2, (OUT_HIGH[0] + OUT_HIGH[1]) / 2):
    cut(top, "Via2", SPINE, y)
for y in ((LINE_A[0] + LINE_A[1]) / 2, line_y(2, "out")):
    cut(top, "Via3", SPINE, y)

# supply rails with their taps
box(top, "Metal1", ring_right + 0.5, VSS_RAIL[0], switch_right, VSS_RAIL[1])
box(top, "Metal1", X0, VDD_RAIL[0], switch_right, VDD_RAIL[1])
tap_pairs(X0, switch_right, VSS_RAIL, VDD_RAIL)
box(top, "NWell", X0 - 0.5, P_TOP - 1.45, switch_right + 0.3, VDD_RAIL[1] + 0.4)
label("vss", "Metal1", switch_right - 1.0, VSS_RAIL[0], switch_right, VSS_RAIL[1])
label("vdd", "Metal1", switch_right - 1.0, VDD_RAIL[0], switch_right, VDD_RAIL[1])

# dummy ring to the vss rail
tie_x = ring_right + 0.9
box(top, "Metal5", tie_x - 0.3, VSS_RAIL[0], tie_x + 0.3, -0.5)
for level in range(1, 5):
    cut(top, f"Via{level}", tie_x, (VSS_RAIL[0] + VSS_RAIL[1]) / 2)
for level in (2, 3, 4):
    box(top, f"Metal{level}", tie_x - 0.25, VSS_RAIL[0], tie_x + 0.25, VSS_RAIL[1])

# compensation bank below its slices, tops on one TopMetal1 strap
CL_SIDES = [2.53, 3.6, 5.11, 7.25]
strap_top = CL_BOTTOM - 0.6
cursor = X0 + 0.6
for bit, left, right, load_x in slice_spans:
    side = CL_SIDES[bit]
    cx = max(cursor, load_x - side / 2)
    cursor = cx + side + 1.8
    via_x = min(max(load_x, cx + 0.2), cx + side - 0.2)
    place(mim(side, side), cx, CL_BOTTOM)
    box(top, "TopMetal1", cx - 0.06, strap_top, cx + side + 0.06, CL_BOTTOM + side + 0.06)
    box(top, "Metal3", load_x - 0.15, CL_BOTTOM - 0.3, load_x + 0.15, TRACKS["load"] + 0.145)
    cut(top, "Via2", load_x, TRACKS["load"])
    cut(top, "Via3", load_x, CL_BOTTOM - 0.1)
    cut(top, "Via4", via_x, CL_BOTTOM - 0.1)
    box(top, "Metal4", min(load_x, via_x) - 0.2, CL_BOTTOM - 0.35, max(load_x, via_x) + 0.2, CL_BOTTOM + 0.15)
    m3_stubs.append((load_x, CL_BOTTOM - 0.3, TRACKS["load"]))
box(top, "TopMetal1", X0 - 3.2, strap_top - 1.64, switch_right, strap_top)

# bank tops down to line A
cut(top, "TopVia1", X0 - 2.4, strap_top - 0.82, 0.42)
box(top, "Metal5", X0 - 2.8, strap_top - 1.4, X0 - 2.0, strap_top - 0.24)
cut(top, "Via4", X0 - 2.4, strap_top - 1.1)
box(top, "Metal4", X0 - 2.65, strap_top - 1.35, X0 - 2.15, LINE_A[1])

# keep the hand-placed stubs apart
for stubs, name in ((m1_stubs, "Metal1"), (m3_stubs, "Metal3")):
    spans = [(x, min(a, b), max(a, b)) for x, a, b in stubs]
    for i, (x1, a1, b1) in enumerate(spans):
        for x2, a2, b2 in spans[i + 1:]:
            if abs(x1 - x2) < 0.6 and a1 < b2 + 0.3 and a2 < b1 + 0.3:
                raise RuntimeError(f"{name} stubs at x {x1:.3f} and {x2:.3f} collide")

finish(OUTPUT)
