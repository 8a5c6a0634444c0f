# Bias block layout

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import canvas
from canvas import box, check_stubs, cut, devices, finish, label, layer, layout, mos, pcell, place, tap_pairs

OUTPUT = globals().get("output", "bias.gds")
top = canvas.start("bias")


def unit(kind, length, gate_shift=0.0):
    """A 0.15 um wide device with its gate contacted above the channel, clear
    of the end contacts."""
    key = (kind, length, gate_shift)
    if key in devices:
        return devices[key]
    cell = layout.create_cell(f"{kind}_unit_l{length}_g{gate_shift}")
    device = pcell(kind, w="0.15u", l=f"{length}u", ng=1)
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))
    gate = [s.dbbox() for s in device.shapes(layer["GatPoly"]).each()][0]
    gate_x = round((gate.left + gate.right) / 2 + gate_shift, 3)
    box(cell, "GatPoly", gate_x - 0.18, gate.top - 0.1, gate_x + 0.18, 0.66)
    cut(cell, "Cont", gate_x, 0.48, 0.16)
    box(cell, "Metal1", gate_x - 0.18, 0.3, gate_x + 0.18, 0.66)
    pins = {"left": (0.15, 0.15), "right": (gate.right + 0.22, 0.15), "g": (gate_x, 0.48),
            "right_edge": gate.right + 0.37}
    devices[key] = (cell, pins)
    return cell, pins


# Channels of Metal2 tracks between the rows, reached by Metal1 stubs.
# Tracks of one channel that never overlap share a height.
TRACKS = {
    "A": {"n6": 6.6, "n4": 6.6, "n2": 6.6, "vbn": 7.2, "iref": 7.8, "pd": 8.4, "cbb": 9.0, "cnb": 9.6},
    "B": {"irst": 17.3, "ibc": 17.3, "cpd": 17.9, "vbcd": 18.5, "cnd": 19.1, "vref": 19.7,
          "sink_replica": 20.3},
    "C": {"vdd": 27.5, "vr1": 28.1, "pd": 28.7, "vbcd": 29.3, "cnd": 29.9},
}
TRACK_WIDTH = 0.3
track_points = {}
stubs = []


def to_track(channel, net, x, y):
    ty = TRACKS[channel][net]
    low, high = sorted((y, ty))
    box(top, "Metal1", x - 0.15, low - 0.145, x + 0.15, high + 0.145)
    cut(top, "Via1", x, ty)
    track_points.setdefault((channel, net), []).append(x)
    stubs.append((x, low - 0.145, high + 0.145))


def via_stack(x, y, metal1=False):
    if metal1:
        box(top, "Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    cut(top, "Via1", x, y)
    box(top, "Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    cut(top, "Via2", x, y)


def riser(x, y1, y2):
    box(top, "Metal3", x - 0.15, min(y1, y2) - 0.2, x + 0.15, max(y1, y2) + 0.2)


def to_riser(channel, net, x):
    track_points.setdefault((channel, net), []).append(x)
    cut(top, "Via2", x, TRACKS[channel][net])


VSS_RAIL = (-1.8, -1.2)
N2_Y = 10.7
P2_TOP = 26.2
P1_TOP = 36.4
VDD_RAIL = (37.6, 38.2)
STEP = 1.8
LEFT_EDGE = -2.5
RIGHT_EDGE = 56.5


def absolute(x, y, pins, key, mirror=False):
    px, py = pins[key]
    return x + px, (y - py) if mirror else (y + py)


# NMOS mirror from vbn, L = 1 um, sources on the vss rail
mn6, mn6_pins = unit("nmos", 1.0)
place(mn6, 0.0, 0.0)
box(top, "Metal1", 0.0, VSS_RAIL[1] - 0.01, 0.3, 0.28)
to_track("A", "n6", *absolute(0.0, 0.0, mn6_pins, "right"))
to_track("A", "vbn", *absolute(0.0, 0.0, mn6_pins, "g"))
mirror_x = {"MN6": 0.0}
cursor = mn6_pins["right_edge"] + STEP
N1 = [  # name, width, length, fingers, gate, drain
    ("MN4", 0.5, 1.0, 1, "vbn", "n4"),
    ("MN2", 5.0, 1.0, 1, "vbn", "n2"),
    ("MN0", 5.0, 1.0, 1, "iref", "iref"),
    ("MN1", 25.0, 1.0, 5, "vbn", "pd"),
]
for name, width, length, fingers, gate, drain in N1:
    cell, pins = mos("nmos", width, length, fingers)
    place(cell, cursor, 0.0)
    to_track("A", gate, *absolute(cursor, 0.0, pins, "g"))
    to_track("A", drain, *absolute(cursor, 0.0, pins, "b"))
    left, right = pins["a_span"]
    box(top, "Metal1", cursor + left, VSS_RAIL[1] - 0.01, cursor + right, -0.4)
    mirror_x[name] = cursor
    cursor += pins["right"] + STEP

# NMOS cascodes on vbcd above their mirror devices, with the vbc and vcn replica diodes
N2 = [  # name, width, length, above, gate, source, drain
    ("MN6C", 0.5, 0.3, "MN6", "vbcd", "n6", "irst"),
    ("MN4C", 0.5, 0.3, "MN4", "vbcd", "n4", "ibc"),
    ("MN2C", 5.0, 0.3, "MN2", "vbcd", "n2", "cpd"),
    ("MN5", 1.2, 0.3, "MN0", "sink_replica", "cbb", "sink_replica"),
    ("MN3", 0.8, 0.15, "MN1", "cnd", "cnb", "cnd"),
]
for name, width, length, above, gate, source, drain in N2:
    cell, pins = mos("nmos", width, length)
    x = mirror_x[above]
    place(cell, x, N2_Y)
    to_track("A", source, *absolute(x, N2_Y, pins, "a_first"))
    to_track("B", gate, *absolute(x, N2_Y, pins, "g"))
    to_track("B", drain, *absolute(x, N2_Y, pins, "b"))

# PMOS mirror from pd with the diode MP0 inside, mirrored so that the
# sources face the vdd rail
P1 = [  # name, width, length, fingers, drain
    ("MP5", 5.0, 0.5, 1, "vbcd"),
    ("MP3", 5.0, 0.5, 1, "cnd"),
    ("MP0", 20.0, 0.5, 4, "pd"),
    ("MP4", 5.0, 0.5, 1, "vr1"),
]
cursor = 0.0
for name, width, length, fingers, drain in P1:
    cell, pins = mos("pmos", width, length, fingers)
    place(cell, cursor, P1_TOP, mirror=True)
    to_track("C", "pd", *absolute(cursor, P1_TOP, pins, "g", mirror=True))
    to_track("C", drain, *absolute(cursor, P1_TOP, pins, "b", mirror=True))
    left, right = pins["a_span"]
    box(top, "Metal1", cursor + left, P1_TOP + 0.4, cursor + right, VDD_RAIL[0] + 0.01)
    cursor += pins["right"] + STEP

# PMOS cascode replica MP2 from vdd and the vref cascode MP4C, clear of the
# cascode stubs below them
P2 = [  # name, width, length, source, drain
    ("MP2", 0.57, 0.5, "vdd", "cpd"),
    ("MP4C", 5.0, 0.5, "vr1", "vref"),
]
cursor = mirror_x["MN1"] + 2.5
for name, width, length, source, drain in P2:
    cell, pins = mos("pmos", width, length)
    place(cell, cursor, P2_TOP, mirror=True)
    to_track("B", "cpd", *absolute(cursor, P2_TOP, pins, "g", mirror=True))
    to_track("B", drain, *absolute(cursor, P2_TOP, pins, "b", mirror=True))
    to_track("C", source, *absolute(cursor, P2_TOP, pins, "a_first", mirror=True))
    cursor += pins["right"] + STEP

# links between the channels
for x, net, low, high in ((22.0, "pd", "A", "C"), (22.6, "vbcd", "B", "C"), (23.2, "cnd", "B", "C")):
    riser(x, TRACKS[low][net], TRACKS[high][net])
    to_riser(low, net, x)
    to_riser(high, net, x)

# Pseudo-resistor filters as three-row serpentines right of the rows. NMOS
# stacks take their gates from vdd, PMOS stacks from vss, on Metal1 spines
# that pass through the other kind's stacks 1 um off their gate pads.
STACK_X = 24.0
nfilter, nfilter_pins = unit("nmos", 10.0)
pfilter, pfilter_pins = unit("pmos", 10.0)
FILTERS = [  # kind, x, y of the first row, row step, channel, input, output
    ("n", STACK_X, 3.5, -1.0, "A", "iref", "vbn"),
    ("n", STACK_X, 15.0, -1.0, "B", "sink_replica", "vbc"),
    ("n", STACK_X + 12.5, 15.0, -1.0, "B", "cpd", "vcp"),
    ("p", STACK_X + 1.0, 31.5, 1.0, "C", "pd", "vbp"),
    ("p", STACK_X + 13.5, 31.5, 1.0, "C", "cnd", "vcn"),
    # NMOS stack beside the pd to vbp one, so that vbp keeps a conducting
    # path to pd at slow_cold; its output joins vbp over Metal3
    ("n", STACK_X + 12.5, 3.5, -1.0, "A", "pd", "vbp_n"),
]
for kind, x, y, step, channel, net_in, net_out in FILTERS:
    cell, pins = (nfilter, nfilter_pins) if kind == "n" else (pfilter, pfilter_pins)
    rows = [y + row * step for row in range(3)]
    for row_y in rows:
        place(cell, x, row_y)
    right_end = x + pins["right"][0]
    for (y1, y2), (x1, x2) in zip(zip(rows, rows[1:]), ((right_end - 0.1, right_end + 0.1),
                                                       (x + 0.05, x + 0.25))):
        box(top, "Metal1", x1, min(y1, y2) + 0.02, x2, max(y1, y2) + 0.28)
    to_track(channel, net_in, x + pins["left"][0], rows[0] + pins["left"][1])

    # output at the right end of the last row
    out_y = rows[-1]
    box(top, "Metal1", right_end - 0.1, out_y + 0.02, right_end + 0.8, out_y + 0.28)
    if net_out == "vbn":
        to_track(channel, net_out, right_end + 0.65, out_y + 0.15)
    elif net_out == "vbp_n":
        vbp_n_end = (right_end + 0.65, out_y + 0.15)
    else:
        label(net_out, "Metal1", right_end + 0.4, out_y + 0.02, right_end + 0.8, out_y + 0.28)
        if net_out == "vbp":
            vbp_end = (right_end + 0.6, out_y + 0.15)

    # gate spine to the rail that holds the stack fully on
    spine_x = x + pins["g"][0]
    if kind == "n":
        box(top, "Metal1", spine_x - 0.18, min(rows) + 0.3, spine_x + 0.18, VDD_RAIL[0] + 0.01)
    else:
        box(top, "Metal1", spine_x - 0.18, VSS_RAIL[1] - 0.01, spine_x + 0.18, max(rows) + 0.66)
        box(top, "pSD", x - 0.18, min(rows) - 0.225, x + pins["right_edge"] + 0.18, max(rows) + 0.525)

# the NMOS stack's output up to the vbp end of the PMOS stack on Metal3
via_stack(*vbp_n_end)
via_stack(*vbp_end)
riser(vbp_n_end[0], vbp_n_end[1], vbp_end[1])
box(top, "Metal3", vbp_end[0] - 0.15, vbp_end[1] - 0.15, vbp_n_end[0] + 0.15, vbp_end[1] + 0.15)

# Resistor bank below the vss rail, straight rppd bars laid along x. R5, R2
# and R3 share a vss strip at their left ends.
RESISTORS = [  # name, length, x of the body, y of the body top, far-end net, channel
    ("R5", 8.0, 1.0, -2.6, "cbb", "A"),
    ("R2", 50.0, 1.0, -4.2, "cnb", "A"),
    ("R3", 52.7, 1.0, -5.8, "vref", "B"),
]
for name, length, x, y, net, channel in RESISTORS:
    place(pcell("rppd", w="0.5u", l=f"{length}u", b=0), x, y, trans=pya.DTrans.R270)
    far_x = x + length + 0.28
    via_stack(far_x, y - 0.25)
    riser(far_x, y - 0.25, TRACKS[channel][net])
    to_riser(channel, net, far_x)
box(top, "Metal1", 0.52, -5.8 - 0.48, 0.92, VSS_RAIL[0] + 0.01)

# R6 beside R5, from vbcd down to the vbc replica diode, risers at both ends
R6_X, R6_LENGTH = 11.0, 6.0
place(pcell("rppd", w="0.5u", l=f"{R6_LENGTH}u", b=0), R6_X, -2.6, trans=pya.DTrans.R270)
for end_x, net in ((R6_X - 0.28, "vbcd"), (R6_X + R6_LENGTH + 0.28, "sink_replica")):
    via_stack(end_x, -2.85)
    riser(end_x, -2.85, TRACKS["B"][net])
    to_riser("B", net, end_x)

# source of MP2 up to the vdd rail
mp2_x = max(track_points[("C", "vdd")]) + 0.8
vdd_y = sum(VDD_RAIL) / 2
via_stack(mp2_x, vdd_y)
riser(mp2_x, TRACKS["C"]["vdd"], vdd_y)
to_riser("C", "vdd", mp2_x)

# tracks and their ports, a port alone on its track long enough for M2.d
for (channel, net), points in track_points.items():
    ty = TRACKS[channel][net]
    right = max(max(points) + 0.2, min(points) + 0.4)
    box(top, "Metal2", min(points) - 0.2, ty - TRACK_WIDTH / 2, right, ty + TRACK_WIDTH / 2)
for channel, net in (("A", "iref"), ("A", "vbn"), ("B", "irst"), ("B", "ibc"), ("B", "vref")):
    x = min(track_points[(channel, net)])
    ty = TRACKS[channel][net]
    label(net, "Metal2", x - 0.2, ty - 0.15, x + 0.2, ty + 0.15)

# supply rails with their taps
box(top, "Metal1", LEFT_EDGE, VSS_RAIL[0], RIGHT_EDGE, VSS_RAIL[1])
box(top, "Metal1", LEFT_EDGE, VDD_RAIL[0], RIGHT_EDGE, VDD_RAIL[1])
tap_pairs(LEFT_EDGE, RIGHT_EDGE, VSS_RAIL, VDD_RAIL)
box(top, "NWell", LEFT_EDGE - 0.5, P2_TOP - 5.45, RIGHT_EDGE + 0.3, VDD_RAIL[1] + 0.4)
label("vss", "Metal1", LEFT_EDGE, VSS_RAIL[0], LEFT_EDGE + 1.0, VSS_RAIL[1])
label("vdd", "Metal1", LEFT_EDGE, VDD_RAIL[0], LEFT_EDGE + 1.0, VDD_RAIL[1])

# keep the hand-placed stubs apart
check_stubs(stubs, 0.48, 0.18)

finish(OUTPUT)
