# Feedback capacitor array layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import canvas
from canvas import box, cut, finish, label, mos, pcell, place, tap_pairs

OUTPUT = globals().get("output", "feedback_array.gds")
top = canvas.start("feedback_array")


def mim(side):
    return pcell("cmim", w=f"{side}u", l=f"{side}u")


# Unit grid: one row of trim units in a ring of dummies
PITCH = 3.6
UNIT = 1.53
SERIES_UNIT = 1.64
BASE = 5.59
COLUMNS, ROWS = 10, 3
PATCH = 1.9

# Mirror-symmetric bit pattern of columns 1 to 8; "a" is bit 0's upper unit,
# whose partner takes the ring slot below it
PATTERN = [3, 2, 3, 1, "a", 3, 2, 3]
SERIES_COLUMN = 1 + PATTERN.index("a")


def centre(column, row):
    return column * PITCH + UNIT / 2, row * PITCH + UNIT / 2


def boundary(column):
    return centre(column, 1)[0] + PITCH / 2


GRID_LEFT = -0.6
GRID_MIDDLE = ((COLUMNS - 1) * PITCH + UNIT) / 2
ROW_Y = centre(0, 1)[1]

# Vertical Metal3 lines, checked for spacing at the end
verticals = []


def vertical(x, y1, y2, width=0.24, net=""):
    box(top, "Metal3", x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))
    verticals.append((x, width, min(y1, y2), max(y1, y2), net))


# Place the units
cells = {UNIT: mim(UNIT), SERIES_UNIT: mim(SERIES_UNIT)}
series_slots = [(SERIES_COLUMN, 0), (SERIES_COLUMN, 1)]
for column in range(COLUMNS):
    for row in range(ROWS):
        x, y = centre(column, row)
        side = SERIES_UNIT if (column, row) in series_slots else UNIT
        place(cells[side], x - side / 2, y - side / 2)

# Dummy ring on vss: TopMetal1 and Metal5 frames, split at bit 0's lower unit
ring_pieces = [
    ((0, 0), (SERIES_COLUMN - 1, 0)),
    ((SERIES_COLUMN + 1, 0), (COLUMNS - 1, 0)),
    ((0, ROWS - 1), (COLUMNS - 1, ROWS - 1)),
    ((0, 0), (0, ROWS - 1)),
    ((COLUMNS - 1, 0), (COLUMNS - 1, ROWS - 1)),
]
for (c1, r1), (c2, r2) in ring_pieces:
    x1, y1 = centre(c1, r1)
    x2, y2 = centre(c2, r2)
    box(top, "TopMetal1", x1 - PATCH / 2, y1 - PATCH / 2, x2 + PATCH / 2, y2 + PATCH / 2)
    box(top, "Metal5", x1 - UNIT / 2 - 0.6, y1 - UNIT / 2 - 0.6, x2 + UNIT / 2 + 0.6, y2 + UNIT / 2 + 0.6)
    for column in range(c1, c2):
        cut(top, "TopVia1", centre(column, r1)[0] + PITCH / 2, y1, 0.42)
    for row in range(r1, r2):
        cut(top, "TopVia1", x1, centre(c1, row)[1] + PITCH / 2, 0.42)

# Switch devices of each unit; the lane drops onto the PMOS plate pin
UNIT_WIDTH_N, UNIT_WIDTH_P = 0.8, 1.6
SWITCH_LENGTH = 0.4
LANE_DX = 0.9 + mos("pmos", UNIT_WIDTH_P, SWITCH_LENGTH, 1)[1]["b"][0] - PITCH / 2

# Trim units: TopVia2 up to the in plate, a via stack down to the unit's lane
lanes = []
for index, bit in enumerate(PATTERN):
    column = index + 1
    x, y = centre(column, 1)
    box(top, "TopMetal1", x - PATCH / 2, y - PATCH / 2, x + PATCH / 2, y + PATCH / 2)
    cut(top, "TopVia2", x, y, 0.9)
    if bit != "a":
        lx = x + LANE_DX
        cut(top, "Via4", lx, y)
        box(top, "Metal4", lx - 0.2, y - 0.2, lx + 0.2, y + 0.2)
        cut(top, "Via3", lx, y)
        lanes.append((column, bit, lx, y + 0.2))

# Bit 0: the two units share one Metal5 bottom plate (mid0), and the lower
# unit's top plate (plate0) leaves the grid downwards on TopMetal1
sx, sy = centre(SERIES_COLUMN, 0)
half = SERIES_UNIT / 2 + 0.6
box(top, "Metal5", sx - half, sy, sx + half, ROW_Y)
LANDING_Y = sy - half - 0.24 - 0.43
box(top, "TopMetal1", sx - PATCH / 2, sy + SERIES_UNIT / 2 - 0.12, sx + PATCH / 2, LANDING_Y - 0.21 - 0.45)
plate0_x = sx + LANE_DX
box(top, "Metal5", sx - 0.4, LANDING_Y - 0.43, sx + 0.45, LANDING_Y + 0.43)
cut(top, "TopVia1", sx, LANDING_Y, 0.42)
cut(top, "Via4", plate0_x, LANDING_Y)
box(top, "Metal4", plate0_x - 0.2, LANDING_Y - 0.2, plate0_x + 0.2, LANDING_Y + 0.2)
cut(top, "Via3", plate0_x, LANDING_Y)
lanes.append((SERIES_COLUMN, 0, plate0_x, LANDING_Y + 0.2))

# DC path of mid0: a minimum PMOS in an n-well island on vdd, under the lower
# unit, with drain and source strapped together and stacked up to mid0, so
# only its junctions hold mid0 at vdd
stack_x, stack_y = sx - 0.5, sy + 0.3
pmos_x, pmos_y = stack_x - 0.15, stack_y - 0.15
place(pcell("pmos", w="0.15u", l="0.13u", ng=1), pmos_x, pmos_y)
box(top, "Metal1", pmos_x + 0.07, pmos_y + 0.02, pmos_x + 0.8, pmos_y + 0.28)
for level in range(1, 5):
    cut(top, f"Via{level}", stack_x, stack_y)
for level in range(1, 5):
    box(top, f"Metal{level}", stack_x - 0.2, stack_y - 0.2, stack_x + 0.2, stack_y + 0.2)
verticals.append((stack_x, 0.4, stack_y - 0.2, stack_y + 0.2, "mid0"))

# its gate contacted above the channel and strapped to the well's vdd
gate_x = pmos_x + 0.435
box(top, "GatPoly", gate_x - 0.065, pmos_y + 0.3, gate_x + 0.065, pmos_y + 0.75)
box(top, "GatPoly", gate_x - 0.18, pmos_y + 0.67, gate_x + 0.18, pmos_y + 1.03)
cut(top, "Cont", gate_x, pmos_y + 0.85, 0.16)
box(top, "Metal1", gate_x - 0.15, pmos_y + 0.7, gate_x + 0.15, pmos_y + 1.0)

# well tap of the island, fed by a riser from the vdd rail
well_tap_x = stack_x - 2.15
vdd_riser = stack_x - 0.75
place(pcell("ntap1", w="1u", l="0.78u"), well_tap_x, stack_y - 0.39)
box(top, "NWell", well_tap_x - 0.24, stack_y - 0.63, stack_x + 1.15, stack_y + 0.63)
box(top, "Metal1", well_tap_x + 0.9, stack_y - 0.2, vdd_riser + 0.2, stack_y + 0.2)
box(top, "Metal1", vdd_riser - 0.15, stack_y - 0.2, vdd_riser + 0.15, pmos_y + 1.0)
box(top, "Metal1", vdd_riser - 0.15, pmos_y + 0.7, gate_x + 0.15, pmos_y + 1.0)
cut(top, "Via1", vdd_riser, stack_y)
cut(top, "Via2", vdd_riser, stack_y)
box(top, "Metal2", vdd_riser - 0.2, stack_y - 0.2, vdd_riser + 0.2, stack_y + 0.2)

# Base capacitors, one on each side of the grid
BASE_GAP = 1.4
base_x = [GRID_LEFT - BASE_GAP - 0.6 - BASE, 2 * GRID_MIDDLE - (GRID_LEFT - BASE_GAP - 0.6)]
base_y = ROW_Y - BASE / 2
for x in base_x:
    place(mim(BASE), x, base_y)
    cut(top, "TopVia2", x + BASE / 2, ROW_Y, 0.9)

# in on a TopMetal2 band along the trim row
IN_BAND = (base_x[0] + BASE / 2 - 1.05, ROW_Y - 1.05, base_x[1] + BASE / 2 + 1.05, ROW_Y + 1.05)
box(top, "TopMetal2", *IN_BAND)
label("in", "TopMetal2", IN_BAND[0], IN_BAND[1], IN_BAND[0] + 2.0, IN_BAND[3])

# Switch block under the grid: one transmission gate and clamp per unit,
# then the code inverters and load switches on the right
P_TOP = 10.2
LOCAL_TRACKS = {"plate": 2.2, "load": 2.2, "code": 7.15}
GLOBAL_TRACKS = {}
for bit in range(4):
    GLOBAL_TRACKS[(bit, "on")] = 2.75 + bit * 1.1
    GLOBAL_TRACKS[(bit, "off")] = 3.3 + bit * 1.1
TRACK_WIDTH = 0.3
SW_TOP = -1.8
SW_Y = SW_TOP - P_TOP - 1.8
SHIELD_BUS = (-1.25, -0.95)
VSS_RAIL = (SW_Y - 1.8, SW_Y - 1.2)
OUT_LOW = (SW_Y - 0.7, SW_Y - 0.4)
OUT_HIGH = (SW_Y + P_TOP + 0.4, SW_Y + P_TOP + 0.7)
VDD_RAIL = (SW_Y + P_TOP + 1.2, SW_Y + P_TOP + 1.8)
CL_BOTTOM = SW_Y - 11.0


def track_y(bit, net):
    if (bit, net) in GLOBAL_TRACKS:
        return SW_Y + GLOBAL_TRACKS[(bit, net)]
    return SW_Y + LOCAL_TRACKS[net]


track_points = {}
m1_stubs = []


def to_track(bit, net, x, y, side):
    ty = track_y(bit, net)
    track_points.setdefault((bit, net), []).append(x)
    if side == "n":
        box(top, "Metal1", x - 0.15, y - 0.15, x + 0.15, ty + 0.145)
        cut(top, "Via1", x, ty)
        m1_stubs.append((x, min(y, ty), max(y, ty)))
    else:
        cut(top, "Via1", x, y)
        cut(top, "Via2", x, y)
        box(top, "Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        if net != "plate":
            vertical(x, ty - 0.145, y + 0.145, width=0.3, net=f"{net}{bit}")
            cut(top, "Via2", x, ty)


load_points = []


def place_row(left, devices, kind, gap=0.18):
    """Place devices from left to right; return the right edge."""
    cursor = left
    for name, width, length, fingers, gate, b_net, a_net, bit in devices:
        cell, pins = mos(kind, round(width, 3), length, fingers)
        x0 = cursor + 0.6
        if kind == "nmos":
            place(cell, x0, SW_Y)
            to_track(bit, gate, x0 + pins["g"][0], SW_Y + pins["g"][1], "n")
            to_track(bit, b_net, x0 + pins["b"][0], SW_Y + pins["b"][1], "n")
            left_a, right_a = pins["a_span"]
            if a_net == "vss":
                box(top, "Metal1", x0 + left_a, VSS_RAIL[1] - 0.01, x0 + right_a, SW_Y - 0.4)
            else:
                for ax, ay in pins["a"]:
                    cut(top, "Via1", x0 + ax, SW_Y + ay)
        else:
            place(cell, x0, SW_Y + P_TOP, mirror=True)
            for key, net in (("g", gate), ("b", b_net)):
                px, py = pins[key]
                to_track(bit, net, x0 + px, SW_Y + P_TOP - py, "p")
            left_a, right_a = pins["a_span"]
            if a_net == "vdd":
                box(top, "Metal1", x0 + left_a, SW_Y + P_TOP + 0.4, x0 + right_a, VDD_RAIL[0] + 0.01)
            else:
                for ax, ay in pins["a"]:
                    cut(top, "Via1", x0 + ax, SW_Y + P_TOP - ay)
        if name == "ML":
            load_points.append((bit, x0 + pins["b"][0] + 0.6))
        cursor = x0 + pins["right"] + gap
    return cursor


# one gate and clamp under each unit, the plate lane straight down into it
for column, bit, lane, lane_top in lanes:
    left = boundary(column - 1) + 0.3
    place_row(left, [
        ("MTN", UNIT_WIDTH_N, SWITCH_LENGTH, 1, "on", "plate", "out", bit),
        ("MC", 0.3, 0.13, 1, "off", "plate", "vss", bit),
    ], "nmos")
    place_row(left, [("MTP", UNIT_WIDTH_P, SWITCH_LENGTH, 1, "off", "plate", "out", bit)], "pmos")
    plate_y = track_y(bit, "plate")
    vertical(lane, plate_y - 0.145, lane_top, net=f"plate{bit}_{column}")
    cut(top, "Via2", lane, plate_y)
    xs = [x for x in track_points.pop((bit, "plate")) if abs(x - lane) < PITCH / 2] + [lane]
    box(top, "Metal2", min(xs) - 0.2, plate_y - TRACK_WIDTH / 2, max(xs) + 0.2, plate_y + TRACK_WIDTH / 2)
gate_right = boundary(COLUMNS - 2)

# Lane shields on Metal3 at the column boundaries, tied to the ring frames
# and to a vss bus above the switch block
for column in range(COLUMNS - 1):
    x = boundary(column)
    vertical(x, SHIELD_BUS[0], ROW_Y + 0.5, net="vss")
    cut(top, "Via2", x, sum(SHIELD_BUS) / 2)
    if column not in (SERIES_COLUMN - 1, SERIES_COLUMN):
        cut(top, "Via4", x, centre(0, 0)[1] - 0.6)
        box(top, "Metal4", x - 0.2, centre(0, 0)[1] - 0.8, x + 0.2, centre(0, 0)[1] - 0.4)
        cut(top, "Via3", x, centre(0, 0)[1] - 0.6)
box(top, "Metal2", boundary(0) - 1.0, SHIELD_BUS[0], boundary(COLUMNS - 2) + 0.3, SHIELD_BUS[1])

# code inverters and load switches of each bit
LOGIC_LEFT = gate_right + 1.2
cursor = LOGIC_LEFT
for bit in range(4):
    n_right = place_row(cursor, [
        ("MNA", 0.3, 0.13, 1, "code", "off", "vss", bit),
        ("MNB", 0.3, 0.13, 1, "off", "on", "vss", bit),
        ("ML", 0.5 * 2 ** bit, 0.13, 2 ** bit, "on", "load", "vss", bit),
    ], "nmos", gap=0.8)
    p_right = place_row(cursor, [
        ("MPA", 0.6, 0.13, 1, "code", "off", "vdd", bit),
        ("MPB", 0.6, 0.13, 1, "off", "on", "vdd", bit),
    ], "pmos", gap=0.8)
    for load_bit, load_x in load_points:
        if load_bit == bit:
            track_points[(bit, "load")].append(load_x)
    cursor = max(n_right, p_right) + 1.0
switch_right = cursor

# tracks: the local ones span their slice, the on and off lines run across
for (bit, net), points in track_points.items():
    y = track_y(bit, net)
    box(top, "Metal2", min(points) - 0.2, y - TRACK_WIDTH / 2, max(points) + 0.2, y + TRACK_WIDTH / 2)
for bit in range(4):
    points = track_points[(bit, "code")]
    y = track_y(bit, "code")
    box(top, "Metal2", min(points) - 0.2, y - TRACK_WIDTH / 2, min(points) + 1.0, y + TRACK_WIDTH / 2)
    label(f"code{bit}", "Metal2", min(points) - 0.2, y - 0.15, min(points) + 0.2, y + 0.15)

# compensation bank below the logic, tops on one TopMetal1 strap
CL_SIDES = [2.53, 3.6, 5.11, 7.25]
strap_top = CL_BOTTOM - 0.6
cl_cursor = LOGIC_LEFT + 0.6
for bit, load_x in load_points:
    side = CL_SIDES[bit]
    cx = max(cl_cursor, load_x - side / 2)
    cl_cursor = cx + side + 1.8
    via_x = min(max(load_x, cx + 0.2), cx + side - 0.2)
    place(mim(side), cx, CL_BOTTOM)
    box(top, "TopMetal1", cx - 0.06, strap_top, cx + side + 0.06, CL_BOTTOM + side + 0.06)
    vertical(load_x, CL_BOTTOM - 0.3, track_y(bit, "load") + 0.145, width=0.3, net=f"load{bit}")
    cut(top, "Via2", load_x, track_y(bit, "load"))
    cut(top, "Via3", load_x, CL_BOTTOM - 0.1)
    cut(top, "Via4", via_x, CL_BOTTOM - 0.1)
    box(top, "Metal4", min(load_x, via_x) - 0.2, CL_BOTTOM - 0.35, max(load_x, via_x) + 0.2, CL_BOTTOM + 0.15)
bank_left = LOGIC_LEFT - 0.6
box(top, "TopMetal1", bank_left, strap_top - 1.64, cl_cursor - 1.2, strap_top)

# bank tops up to the low out line
riser_x = bank_left + 0.8
cut(top, "TopVia1", riser_x, strap_top - 0.82, 0.42)
box(top, "Metal5", riser_x - 0.4, strap_top - 1.4, riser_x + 0.4, strap_top - 0.24)
cut(top, "Via4", riser_x, strap_top - 1.1)
box(top, "Metal4", riser_x - 0.25, strap_top - 1.35, riser_x + 0.25, OUT_LOW[1])
cut(top, "Via3", riser_x, sum(OUT_LOW) / 2)
cut(top, "Via2", riser_x, sum(OUT_LOW) / 2)
box(top, "Metal3", riser_x - 0.2, OUT_LOW[0] - 0.05, riser_x + 0.2, OUT_LOW[1] + 0.05)

# out lines below the n row and above the p row, joined by a spine
SPINE = gate_right + 0.5
OUT_LEFT = base_x[0] + BASE / 2 - 0.5
OUT_RIGHT = base_x[1] + BASE / 2 + 0.5
box(top, "Metal2", boundary(0), OUT_LOW[0], riser_x + 0.25, OUT_LOW[1])
box(top, "Metal2", OUT_LEFT, OUT_HIGH[0], OUT_RIGHT, OUT_HIGH[1])
vertical(SPINE, OUT_LOW[0], OUT_HIGH[1], width=0.4, net="out")
for y in (sum(OUT_LOW) / 2, sum(OUT_HIGH) / 2):
    cut(top, "Via2", SPINE, y)
label("out", "Metal2", OUT_RIGHT - 1.0, OUT_HIGH[0], OUT_RIGHT, OUT_HIGH[1])

# base bottom plates down to the high out line, under the capacitors
for x in base_x:
    strap_x = x + BASE / 2
    box(top, "Metal4", strap_x - 0.3, OUT_HIGH[0], strap_x + 0.3, base_y + BASE - 0.3)
    for dy in (0.4, 1.4, 2.4, 3.4, 4.4, BASE - 0.45):
        cut(top, "Via4", strap_x, base_y + dy)
    y = sum(OUT_HIGH) / 2
    cut(top, "Via3", strap_x, y)
    cut(top, "Via2", strap_x, y)
    box(top, "Metal3", strap_x - 0.2, OUT_HIGH[0] - 0.05, strap_x + 0.2, OUT_HIGH[1] + 0.05)

# supply rails with their taps
RAIL_LEFT = boundary(0) - 1.6
box(top, "Metal1", RAIL_LEFT, VSS_RAIL[0], switch_right, VSS_RAIL[1])
box(top, "Metal1", RAIL_LEFT, VDD_RAIL[0], switch_right, VDD_RAIL[1])
tap_pairs(RAIL_LEFT, switch_right, VSS_RAIL, VDD_RAIL)
box(top, "NWell", RAIL_LEFT - 0.3, SW_Y + P_TOP - UNIT_WIDTH_P - 0.5, switch_right + 0.3, VDD_RAIL[1] + 0.4)
label("vss", "Metal1", switch_right - 1.0, VSS_RAIL[0], switch_right, VSS_RAIL[1])
label("vdd", "Metal1", switch_right - 1.0, VDD_RAIL[0], switch_right, VDD_RAIL[1])

# vdd riser of the mid0 well island
vertical(vdd_riser, sum(VDD_RAIL) / 2 - 0.2, stack_y + 0.2, width=0.3, net="vdd")
cut(top, "Via1", vdd_riser, sum(VDD_RAIL) / 2)
cut(top, "Via2", vdd_riser, sum(VDD_RAIL) / 2)
box(top, "Metal2", vdd_riser - 0.2, VDD_RAIL[0], vdd_riser + 0.2, VDD_RAIL[1])

# shield bus down to the vss rail at the left
vss_x = boundary(0) - 0.8
vertical(vss_x, VSS_RAIL[0], SHIELD_BUS[1], width=0.3, net="vss")
cut(top, "Via2", vss_x, sum(SHIELD_BUS) / 2)
cut(top, "Via2", vss_x, sum(VSS_RAIL) / 2)
cut(top, "Via1", vss_x, sum(VSS_RAIL) / 2)
box(top, "Metal2", vss_x - 0.25, VSS_RAIL[0], vss_x + 0.25, VSS_RAIL[1])

# keep the hand-placed lines apart
for i, (x1, a1, b1) in enumerate(m1_stubs):
    for x2, a2, b2 in m1_stubs[i + 1:]:
        if abs(x1 - x2) < 0.3 + 0.18 and a1 < b2 + 0.3 and a2 < b1 + 0.3:
            raise RuntimeError(f"Metal1 stubs at x {x1:.3f} and {x2:.3f} collide")
for i, (x1, w1, a1, b1, n1) in enumerate(verticals):
    for x2, w2, a2, b2, n2 in verticals[i + 1:]:
        if n1 != n2 and abs(x1 - x2) < (w1 + w2) / 2 + 0.21 and a1 < b2 + 0.21 and a2 < b1 + 0.21:
            raise RuntimeError(f"Metal3 lines {n1} at x {x1:.3f} and {n2} at x {x2:.3f} collide")

finish(OUTPUT)
