# Core amplifier layout

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import canvas
from canvas import box, cut, finish, label, layer, layout, pcell, place

OUTPUT = globals().get("output", "csa_core.gds")
top = canvas.start("csa_core")


def stack(x, y, low, high, pad=0.4):
    """Vias from Metal{low} up to Metal{high} at one point, with pads between."""
    for level in range(low, high):
        cut(top, f"Via{level}", x, y)
        if level > low:
            box(top, f"Metal{level}", x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


# MOS devices, 5 um fingers throughout
FINGER = 5.0
BUS_A = (0.6, 2.0)
BUS_B = (3.0, 4.4)
STRAP = (FINGER + 0.21, FINGER + 0.47)


class Device:
    """One sg13_lv device with its fingers tied. Even stripes (a) meet a Metal2
    bus over the lower half, odd stripes (b) one over the upper half, and every
    gate is contacted on a poly bar above the active area under a Metal1 strap,
    which keeps the gate resistance of the wide devices low."""

    def __init__(self, kind, width, length, fingers):
        self.cell = layout.create_cell(f"{kind}_w{width}_l{length}_ng{fingers}")
        device = pcell(kind, w=f"{width}u", l=f"{length}u", ng=fingers)
        self.cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))
        if abs(width / fingers - FINGER) > 1e-6:
            raise RuntimeError(f"{self.cell.name}: fingers are not {FINGER} um wide")
        pitch = length + 0.38
        self.stripes = [0.15 + k * pitch for k in range(fingers + 1)]
        self.gates = [0.34 + length / 2 + k * pitch for k in range(fingers)]
        self.width = fingers * pitch + 0.3
        drawn = sorted({round((s.bbox().left + s.bbox().right) / 2 * layout.dbu, 3)
                        for s in device.shapes(layer["Metal1"]).each()})
        if len(drawn) != fingers + 1 or abs(drawn[-1] - self.stripes[-1]) > 0.002:
            raise RuntimeError(f"{self.cell.name}: stripes not where expected")

        # gate bar, contacts and strap
        cell = self.cell
        reach = max(length / 2, 0.15)
        box(cell, "GatPoly", self.gates[0] - reach, FINGER + 0.1, self.gates[-1] + reach, FINGER + 0.56)
        for x in self.gates:
            cut(cell, "Cont", x, FINGER + 0.34, 0.16)
        box(cell, "Metal1", self.gates[0] - 0.13, STRAP[0], self.gates[-1] + 0.13, STRAP[1])

        # source and drain buses
        for k, x in enumerate(self.stripes):
            low, high = BUS_A if k % 2 == 0 else BUS_B
            box(cell, "Metal1", x - 0.15, low + 0.15, x + 0.15, high - 0.15)
            for y in (low + 0.4, high - 0.4):
                cut(cell, "Via1", x, y)
        for low, high in (BUS_A, BUS_B):
            box(cell, "Metal2", self.stripes[0] - 0.2, low, self.stripes[-1] + 0.2, high)

    def place(self, x, y, mirror=False):
        """Place at (x, y) and return the placed geometry in top coordinates."""
        place(self.cell, x, y + (FINGER if mirror else 0), mirror)

        def level(value):
            return y + FINGER - value if mirror else y + value

        def span(pair):
            return tuple(sorted((level(pair[0]), level(pair[1]))))

        return {
            "left": x + self.stripes[0] - 0.2, "right": x + self.stripes[-1] + 0.2,
            "a": span(BUS_A), "b": span(BUS_B), "strap": span(STRAP),
            "gate_left": x + self.gates[0], "gate_right": x + self.gates[-1],
        }


GAP = 1.6

# NMOS row, current flows down to the vss rail
Y_N = 0.0
m1 = Device("nmos", 200, 0.3, 40)  # input, 1.5 mA for about 20 mS
m3 = Device("nmos", 100, 0.15, 20)  # input cascode
m5 = Device("nmos", 75, 1.0, 15)  # sink, 15 units of the bias mirror
m5c = Device("nmos", 75, 0.3, 15)  # sink cascode
x = 0.0
row_n = {}
for name, device in (("M1", m1), ("M3", m3), ("M5", m5), ("M5C", m5c)):
    row_n[name] = device.place(x, Y_N)
    x += device.width + GAP

# PMOS rows: M4 split in two halves of 70 fingers, the upper half mirrored so
# that both gate straps face the channel between the rows
Y_P1 = 10.0
Y_P2 = 18.3
m4 = Device("pmos", 350, 0.5, 70)  # half the fold source, wide for headroom at 1.08 V
m2 = Device("pmos", 100, 0.3, 20)  # output cascode, 150 uA
m4a = m4.place(0.0, Y_P1)
m2p = m2.place(m4.width + GAP, Y_P1)
m4b = m4.place(0.0, Y_P2, mirror=True)

# bus joins: d1 (M1 b to M3 b), s5 (M5 b to M5C b), fc (M4a b to M2 b)
for left, right in ((row_n["M1"], row_n["M3"]), (row_n["M5"], row_n["M5C"]), (m4a, m2p)):
    box(top, "Metal2", left["right"] - 0.1, left["b"][0], right["left"] + 0.1, left["b"][1])

# vss rail with substrate taps, filled up to the source buses of M1 and M5
VSS = (-2.5, -1.3)
RAIL_LEFT = -4.2
n_right = row_n["M5C"]["right"] + 0.5
box(top, "Metal1", RAIL_LEFT, VSS[0] + 0.1, n_right, VSS[1] - 0.1)
box(top, "Metal2", RAIL_LEFT, VSS[0], n_right, VSS[1])
ptap = pcell("ptap1", w="1u", l="0.78u")
tap_x = 0.0
while tap_x + 1.0 < n_right:
    place(ptap, tap_x, (VSS[0] + VSS[1]) / 2 - 0.39)
    cut(top, "Via1", tap_x + 0.5, (VSS[0] + VSS[1]) / 2)
    tap_x += 3.0
for name in ("M1", "M5"):
    device = row_n[name]
    box(top, "Metal2", device["left"], VSS[0], device["right"], device["a"][1])

# vdd rail with well taps, filled down to the source bus of M4b
VDD = (24.4, 25.4)
RAIL_RIGHT = 87.7
p_right = m2p["right"] + 0.2
box(top, "Metal1", -0.5, VDD[0] + 0.1, m4b["right"] + 0.5, VDD[1] - 0.1)
box(top, "Metal2", -0.5, VDD[0], RAIL_RIGHT, VDD[1])
ntap = pcell("ntap1", w="1u", l="0.78u")
tap_x = 0.0
while tap_x + 1.0 < m4b["right"]:
    place(ntap, tap_x, (VDD[0] + VDD[1]) / 2 - 0.39)
    cut(top, "Via1", tap_x + 0.5, (VDD[0] + VDD[1]) / 2)
    tap_x += 3.0
box(top, "Metal2", m4b["left"], m4b["a"][0], m4b["right"], VDD[1])
box(top, "NWell", -1.0, Y_P1 - 1.0, p_right + 1.0, VDD[1] + 0.5)


def vertical(net_x, y1, y2, width=0.6):
    box(top, "Metal3", net_x - width / 2, y1, net_x + width / 2, y2)


def centre(span):
    return (span[0] + span[1]) / 2


def via_column(name, x, span):
    """Two cuts of Via{name} at x inside a bus span."""
    for y in (span[0] + 0.4, span[1] - 0.4):
        cut(top, name, x, y)


# fc: from M3's drains up through M4a to M4b, and between the two M4 halves
FC_OVER_M3 = [row_n["M3"]["left"] + d for d in (1.5, 5.5, 9.5)]
for x in FC_OVER_M3:
    vertical(x, row_n["M3"]["a"][0] + 0.2, m4b["b"][1] - 0.2)
    via_column("Via2", x, row_n["M3"]["a"])
    via_column("Via2", x, m4a["b"])
    via_column("Via2", x, m4b["b"])
FC_OVER_M4 = [4.0, 14.0, 24.0, 44.0, 54.0]
for x in FC_OVER_M4:
    vertical(x, m4a["b"][0] + 0.2, m4b["b"][1] - 0.2)
    via_column("Via2", x, m4a["b"])
    via_column("Via2", x, m4b["b"])

# vdd: M4a sources up to the filled M4b sources
VDD_OVER_M4 = [1.5, 9.0, 19.0, 28.0, 40.0, 49.0, 59.0]
for x in VDD_OVER_M4:
    vertical(x, m4a["a"][0] + 0.2, m4b["a"][1] - 0.2)
    via_column("Via2", x, m4a["a"])
    via_column("Via2", x, m4b["a"])

# out: M5C drains up to M2 drains, one line on to the lower edge for the pin
OUT_X = [row_n["M5C"]["left"] + d for d in (2.0, 5.0, 8.0)]
for x in OUT_X:
    vertical(x, row_n["M5C"]["a"][0] + 0.2, m2p["a"][1] - 0.2)
    via_column("Via2", x, row_n["M5C"]["a"])
    via_column("Via2", x, m2p["a"])
vertical(OUT_X[1], VSS[0], row_n["M5C"]["a"][0] + 0.2)
label("out", "Metal3", OUT_X[1] - 0.3, VSS[0], OUT_X[1] + 0.3, VSS[0] + 1.0)

# in: the M1 gate strap runs out to the left edge
IN_LEFT = -2.2
box(top, "Metal1", IN_LEFT, row_n["M1"]["strap"][0], row_n["M1"]["gate_left"], row_n["M1"]["strap"][1])
label("in", "Metal1", IN_LEFT, row_n["M1"]["strap"][0], IN_LEFT + 0.8, row_n["M1"]["strap"][1])

# bias risers on Metal3 right of the devices, pins at the lower edge
RISERS = {"vbc": 80.0, "vbn": 81.2, "vcn": 82.4, "vcp": 83.6, "vbp": 84.8}
GAP_LINES = {"vbc": 26.0, "vbn": 26.8, "vcn": 27.6, "vcp": 28.4, "vbp": 29.2}
for net, x in RISERS.items():
    vertical(x, VSS[0], GAP_LINES[net] + 0.2, 0.5)
    label(net, "Metal3", x - 0.25, VSS[0], x + 0.25, VSS[0] + 1.0)


def gate_line(net, y, stubs, strap):
    """Metal2 line at y from the strap stubs to the net's riser."""
    for x in stubs:
        cut(top, "Via1", x, centre(strap))
        box(top, "Metal1", x - 0.25, strap[0], x + 0.25, strap[1])
        box(top, "Metal2", x - 0.2, min(centre(strap) - 0.2, y - 0.2), x + 0.2, max(centre(strap) + 0.2, y + 0.2))
    box(top, "Metal2", min(stubs) - 0.2, y - 0.2, RISERS[net] + 0.25, y + 0.2)
    cut(top, "Via2", RISERS[net], y)


# gate lines under the PMOS rows; the stub furthest right takes the lowest line
gate_line("vbc", 6.3, [row_n["M5C"]["gate_right"]], row_n["M5C"]["strap"])
gate_line("vbn", 7.1, [row_n["M5"]["gate_right"]], row_n["M5"]["strap"])
gate_line("vcn", 7.9, [row_n["M3"]["gate_right"]], row_n["M3"]["strap"])
gate_line("vcp", 16.2, [m2p["gate_right"]], m2p["strap"])
vbp_stubs = [m4a["gate_left"] + d for d in (1.0, 20.0, 40.0, 60.0)]
gate_line("vbp", 17.1, vbp_stubs, m4a["strap"])
for x in vbp_stubs:
    cut(top, "Via1", x, centre(m4b["strap"]))
    box(top, "Metal2", x - 0.2, 17.1, x + 0.2, centre(m4b["strap"]) + 0.2)


# MIM capacitors above the devices, each top plate on a TopMetal1 tab that
# points down to a Metal5 island beside the bottom plate
def mim(side):
    return pcell("cmim", w=f"{side}u", l=f"{side}u")


def tab(x, plate_bottom):
    """Tab below a plate at x, down to Metal4; returns the Metal4 pad's centre."""
    via_y = plate_bottom - 2.4
    box(top, "TopMetal1", x - 1.0, via_y - 0.8, x + 1.0, plate_bottom + 0.5)
    cut(top, "TopVia1", x, via_y, 0.42)
    box(top, "Metal5", x - 0.6, via_y - 0.6, x + 0.6, via_y + 0.6)
    cut(top, "Via4", x, via_y)
    box(top, "Metal4", x - 0.4, via_y - 0.4, x + 0.4, via_y + 0.4)
    return via_y


ROW1 = 33.4
ROW2 = 96.2
SMALL, LARGE = 36.5, 57.7
CAPS = {  # name: (net, side, x, y, tab x)
    "CDS": ("vbn", LARGE, 0.0, ROW1, 20.0),
    "CDB lower": ("vbp", LARGE, 60.7, ROW1, 110.0),
    "CDP": ("vcp", SMALL, 121.4, ROW1, 140.0),
    "CDN": ("vcn", SMALL, 0.0, ROW2, 30.0),
    "CDC": ("vbc", SMALL, 39.5, ROW2, 50.0),
    "CDB upper": ("vbp", LARGE, 79.0, ROW2, None),
}
for name, (net, side, x, y, tab_x) in CAPS.items():
    place(mim(side), x, y)
    if tab_x is None:
        continue
    pad_y = tab(tab_x, y)

    # drop on Metal3 to the net's line in the gap, which runs to the riser
    line_y = GAP_LINES[net]
    vertical(tab_x, line_y - 0.2, pad_y + 0.2, 0.5)
    cut(top, "Via3", tab_x, pad_y)
    cut(top, "Via3", tab_x, line_y)
    box(top, "Metal4", min(tab_x, RISERS[net]) - 0.25, line_y - 0.2, max(tab_x, RISERS[net]) + 0.25, line_y + 0.2)
    cut(top, "Via3", RISERS[net], line_y)

# CDB is two MIMs (m=2), because one MIM may not exceed 5625 um2; their top
# plates are joined on TopMetal1
box(top, "TopMetal1", 85.0, ROW1 + LARGE - 0.5, 95.0, ROW2 + 0.5)

# bottom plates: CDS, CDN and CDC on vss, CDB and CDP on vdd, joined on Metal5
box(top, "Metal5", 3.0, ROW1 + LARGE, 9.0, ROW2)
box(top, "Metal5", SMALL + 0.5, ROW2 - 0.6, 39.0, ROW2 + SMALL + 0.6)
box(top, "Metal5", 100.0, ROW1 + LARGE, 106.0, ROW2)
box(top, "Metal5", 118.9, ROW1 - 0.6, 120.9, ROW1 + SMALL + 0.6)

# vss trunk on the left edge, from the rail to the vcn plate
TRUNK_VSS = -3.6
vertical(TRUNK_VSS, VSS[0], ROW1 + 2.0, 0.8)
stack(TRUNK_VSS, (VSS[0] + VSS[1]) / 2, 2, 3)
box(top, "Metal5", RAIL_LEFT, ROW1 + 0.5, 0.0, ROW1 + 2.5)
stack(TRUNK_VSS, ROW1 + 1.5, 3, 5)

# vdd trunk right of the risers, from the rail to the vcp plate
TRUNK_VDD = 87.0
vertical(TRUNK_VDD, VDD[0], ROW1 - 0.6, 0.8)
stack(TRUNK_VDD, (VDD[0] + VDD[1]) / 2, 2, 3)
box(top, "Metal5", TRUNK_VDD - 0.8, ROW1 - 1.6, TRUNK_VDD + 0.8, ROW1)
cut(top, "Via3", TRUNK_VDD, ROW1 - 1.1)
box(top, "Metal4", TRUNK_VDD - 0.4, ROW1 - 1.5, TRUNK_VDD + 0.4, ROW1 - 0.7)
cut(top, "Via4", TRUNK_VDD, ROW1 - 1.1)

label("vss", "Metal2", RAIL_LEFT, VSS[0], RAIL_LEFT + 1.0, VSS[1])
label("vdd", "Metal2", RAIL_RIGHT - 1.0, VDD[0], RAIL_RIGHT, VDD[1])

finish(OUTPUT)
