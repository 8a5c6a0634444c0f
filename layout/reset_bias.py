# Reset chain bias layout

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import canvas
from canvas import box, check_stubs, cut, finish, label, layer, layout, pcell, place, tap_pairs

OUTPUT = globals().get("output", "reset_bias.gds")
top = canvas.start("reset_bias")


def mos(kind, width, length):
    """One finger with its source stripe to a bar below, its drain stripe to
    a bar above and its gate to a contact pad at the upper left."""
    cell = layout.create_cell(f"{kind}_w{width}_l{length}")
    device = pcell(kind, w=f"{width}u", l=f"{length}u", ng=1)
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))
    stripes = sorted({(round(s.bbox().left * layout.dbu, 3), round(s.bbox().right * layout.dbu, 3))
                      for s in device.shapes(layer["Metal1"]).each()})
    gate_right = max(s.bbox().right for s in device.shapes(layer["GatPoly"]).each()) * layout.dbu
    (a_left, a_right), (b_left, b_right) = stripes

    # source and drain bars
    box(cell, "Metal1", a_left, -0.7, a_right, 0.0)
    box(cell, "Metal1", a_left - 0.07, -0.7, a_right + 0.07, -0.4)
    box(cell, "Metal1", b_left, width, b_right, width + 1.0)
    box(cell, "Metal1", b_left - 0.07, width + 0.7, b_right + 0.07, width + 1.0)

    # gate bar and contact
    box(cell, "GatPoly", -0.6, width + 0.1, gate_right, width + 0.45)
    cut(cell, "Cont", -0.425, width + 0.275, 0.16)
    box(cell, "Metal1", -0.6, width + 0.1, -0.25, width + 0.45)
    pins = {
        "a": ((a_left + a_right) / 2, -0.55),
        "b": ((b_left + b_right) / 2, width + 0.85),
        "g": (-0.425, width + 0.275),
        "a_span": (a_left - 0.07, a_right + 0.07),
        "right": b_right + 0.07,
    }
    return cell, pins


def unit(kind, length):
    """A 0.15 um wide device with its gate contacted in the middle, above the
    channel, clear of the end contacts."""
    cell = layout.create_cell(f"{kind}_unit_l{length}")
    device = pcell(kind, w="0.15u", l=f"{length}u", ng=1)
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))
    gate = [s.dbbox() for s in device.shapes(layer["GatPoly"]).each()][0]
    gate_x = round((gate.left + gate.right) / 2, 3)
    box(cell, "GatPoly", gate_x - 0.18, gate.top - 0.1, gate_x + 0.18, 0.66)
    cut(cell, "Cont", gate_x, 0.48, 0.16)
    box(cell, "Metal1", gate_x - 0.18, 0.3, gate_x + 0.18, 0.66)
    pins = {"left": (0.15, 0.15), "right": (gate.right + 0.22, 0.15), "g": (gate_x, 0.48),
            "right_edge": gate.right + 0.37}
    return cell, pins


# Channel tracks on Metal2, reached by Metal1 stubs from the pins
TRACKS = {"vref": 2.6, "sd": 3.2, "gd": 3.8, "irst": 4.4}
TRACK_WIDTH = 0.3
track_points = {}
stubs = []


def to_track(net, x, y):
    ty = TRACKS[net]
    low, high = sorted((y, ty))
    box(top, "Metal1", x - 0.15, low - 0.145, x + 0.15, high + 0.145)
    cut(top, "Via1", x, ty)
    track_points.setdefault(net, []).append(x)
    stubs.append((x, low - 0.145, high + 0.145))


VSS_RAIL = (-1.8, -1.2)
P_TOP = 7.0
VDD_RAIL = (8.2, 8.8)
STEP = 1.2

# sink mirror MS0 and MS1 side by side, sources on the vss rail
sink, sink_pins = mos("nmos", 1.0, 4.0)
sink_pitch = sink_pins["right"] + STEP + 0.6
for index, drain in enumerate(("sd", "vref")):
    x = index * sink_pitch
    place(sink, x, 0.0)
    to_track(drain, x + sink_pins["b"][0], sink_pins["b"][1])
    to_track("sd", x + sink_pins["g"][0], sink_pins["g"][1])
    left, right = sink_pins["a_span"]
    box(top, "Metal1", x + left, VSS_RAIL[1] - 0.01, x + right, -0.4)
n_right = 2 * sink_pitch - 0.6

# replica of one chain unit, its source at vref and its gate tied to its drain
replica, replica_pins = unit("nmos", 10.0)
replica_x = n_right + 1.3
place(replica, replica_x, 0.0)
to_track("vref", replica_x + replica_pins["left"][0], replica_pins["left"][1])
to_track("gd", replica_x + replica_pins["g"][0], replica_pins["g"][1])
to_track("gd", replica_x + replica_pins["right"][0], replica_pins["right"][1])

# PMOS mirror MP1, MP0, MP2 with the diode in the middle, mirrored so that
# the sources face the vdd rail
source, source_pins = mos("pmos", 1.0, 4.0)
for index, drain in enumerate(("gd", "irst", "sd")):
    x = index * sink_pitch
    place(source, x, P_TOP, mirror=True)
    to_track(drain, x + source_pins["b"][0], P_TOP - source_pins["b"][1])
    to_track("irst", x + source_pins["g"][0], P_TOP - source_pins["g"][1])
    left, right = source_pins["a_span"]
    box(top, "Metal1", x + left, P_TOP + 0.4, x + right, VDD_RAIL[0] + 0.01)
p_right = 3 * sink_pitch - 0.6

# PMOS filter on vgr as a three-row serpentine beside the mirror
filter_unit, filter_pins = unit("pmos", 6.6)
# the filter's gate spine runs down to the vss rail, so it must pass right of
# the replica below the filter
FILTER_X = max(p_right + 1.8, replica_x + replica_pins["right_edge"] + 0.8 - filter_pins["g"][0])
FILTER_Y = 5.3
ROWS = 3
for row in range(ROWS):
    place(filter_unit, FILTER_X, FILTER_Y + row)

# one pSD over the stack, because the PCells' own leave notches under 0.31 um
box(top, "pSD", FILTER_X - 0.18, FILTER_Y - 0.225, FILTER_X + filter_pins["right_edge"] + 0.18,
    FILTER_Y + ROWS - 1 + 0.525)
left_link = (FILTER_X + 0.05, FILTER_X + 0.25)
right_end = FILTER_X + filter_pins["right"][0]
right_link = (right_end - 0.1, right_end + 0.1)
for row, (x1, x2) in enumerate((right_link, left_link)):
    box(top, "Metal1", x1, FILTER_Y + row + 0.02, x2, FILTER_Y + row + 1.28)
to_track("gd", FILTER_X + filter_pins["left"][0], FILTER_Y + filter_pins["left"][1])
out_y = FILTER_Y + ROWS - 1
box(top, "Metal1", right_link[0], out_y + 0.02, right_end + 0.8, out_y + 0.28)
label("vgr", "Metal1", right_end + 0.4, out_y + 0.02, right_end + 0.8, out_y + 0.28)

# filter gates on a Metal1 spine down to the vss rail, which holds them fully on
spine_x = FILTER_X + filter_pins["g"][0]
box(top, "Metal1", spine_x - 0.18, VSS_RAIL[1] - 0.01, spine_x + 0.18, out_y + 0.66)
right_edge = FILTER_X + filter_pins["right_edge"] + 1.0

# tracks and their ports
for net, points in track_points.items():
    ty = TRACKS[net]
    box(top, "Metal2", min(points) - 0.2, ty - TRACK_WIDTH / 2, max(points) + 0.2, ty + TRACK_WIDTH / 2)
for net in ("irst", "vref"):
    x = min(track_points[net])
    label(net, "Metal2", x - 0.2, TRACKS[net] - 0.15, x + 0.2, TRACKS[net] + 0.15)

# supply rails with their taps
LEFT_EDGE = -1.0
box(top, "Metal1", LEFT_EDGE, VSS_RAIL[0], right_edge, VSS_RAIL[1])
box(top, "Metal1", LEFT_EDGE, VDD_RAIL[0], right_edge, VDD_RAIL[1])
tap_pairs(LEFT_EDGE, right_edge, VSS_RAIL, VDD_RAIL)
box(top, "NWell", LEFT_EDGE - 0.5, FILTER_Y - 0.6, right_edge + 0.3, VDD_RAIL[1] + 0.4)
label("vss", "Metal1", LEFT_EDGE, VSS_RAIL[0], LEFT_EDGE + 1.0, VSS_RAIL[1])
label("vdd", "Metal1", LEFT_EDGE, VDD_RAIL[0], LEFT_EDGE + 1.0, VDD_RAIL[1])

# keep the hand-placed stubs apart
check_stubs(stubs, 0.6, 0.3)

finish(OUTPUT)
