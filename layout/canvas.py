# Drawing helpers of the block layouts

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "MIM": (36, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
PIN_LAYERS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "TopMetal2": 134}
VIA = 0.19

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
top = None


def start(name):
    global top
    top = layout.create_cell(name)
    return top


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cut(cell, name, x, y, size=VIA):
    box(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(name, metal, x1, y1, x2, y2):
    number = PIN_LAYERS[metal]
    top.shapes(layout.layer(number, 2)).insert(pya.DBox(x1, y1, x2, y2))
    top.shapes(layout.layer(number, 25)).insert(pya.DText(name, (x1 + x2) / 2, (y1 + y2) / 2))


def pcell(name, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None:
        raise RuntimeError(f"PCell {name} was not made")
    return cell


def tap_pairs(left, right, vss_rail, vdd_rail):
    """Substrate and well taps in pairs every 8 um under the Metal1 rails."""
    ptap = pcell("ptap1", w="1u", l="0.78u")
    ntap = pcell("ntap1", w="1u", l="0.78u")
    x = left + 0.5
    while x + 1.0 < right:
        place(ptap, x, vss_rail[0] - 0.09)
        place(ntap, x, vdd_rail[0] - 0.09)
        x += 8.0


def check_stubs(stubs, spacing, overlap):
    """Stop on two vertical Metal1 stubs closer than the given spacing."""
    for i, (x1, a1, b1) in enumerate(stubs):
        for x2, a2, b2 in stubs[i + 1:]:
            if abs(x1 - x2) < spacing and a1 < b2 + overlap and a2 < b1 + overlap:
                raise RuntimeError(f"Metal1 stubs at x {x1:.3f} and {x2:.3f} collide")


def finish(output):
    top.flatten(True)
    layout.write(output)
    print(f"{top.name}: wrote {output}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")


def place(cell, x, y, mirror=False, trans=None):
    if trans is None:
        trans = pya.DTrans.M0 if mirror else pya.DTrans.R0
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(trans, pya.DVector(x, y))))


# MOS devices: the origin is the lower left corner of the active area
devices = {}


def mos(kind, width, length, fingers=1):
    """One sg13_lv device with its fingers tied: even stripes to a bar below,
    odd stripes to a bar above, gates to a contact pad at the upper left."""
    key = (kind, width, length, fingers)
    if key in devices:
        return devices[key]
    cell = layout.create_cell(f"{kind}_w{width}_l{length}_ng{fingers}")
    device = pcell(kind, w=f"{width}u", l=f"{length}u", ng=fingers)
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))
    finger = width / fingers
    stripes = sorted({(round(s.bbox().left * layout.dbu, 3), round(s.bbox().right * layout.dbu, 3))
                      for s in device.shapes(layer["Metal1"]).each()})
    gate_right = max(s.bbox().right for s in device.shapes(layer["GatPoly"]).each()) * layout.dbu
    if len(stripes) != fingers + 1:
        raise RuntimeError(f"{cell.name}: {len(stripes)} stripes for {fingers} fingers")

    # source and drain bars
    even, odd = stripes[0::2], stripes[1::2]
    for left, right in even:
        box(cell, "Metal1", left, -0.7, right, 0.0)
    for left, right in odd:
        box(cell, "Metal1", left, finger, right, finger + 1.0)
    box(cell, "Metal1", even[0][0] - 0.07, -0.7, even[-1][1] + 0.07, -0.4)
    box(cell, "Metal1", odd[0][0] - 0.07, finger + 0.7, odd[-1][1] + 0.07, finger + 1.0)

    # gate bar and contact
    box(cell, "GatPoly", -0.6, finger + 0.1, gate_right, finger + 0.45)
    cut(cell, "Cont", -0.425, finger + 0.275, 0.16)
    box(cell, "Metal1", -0.6, finger + 0.1, -0.25, finger + 0.45)
    terminals = {
        "a": [((left + right) / 2, -0.55) for left, right in even],
        "b": ((odd[0][0] + odd[-1][1]) / 2, finger + 0.85),
        "g": (-0.425, finger + 0.275),
        "a_span": (even[0][0] - 0.07, even[-1][1] + 0.07),
        "right": stripes[-1][1] + 0.07,
    }
    terminals["a_first"] = terminals["a"][0]
    devices[key] = (cell, terminals)
    return cell, terminals
