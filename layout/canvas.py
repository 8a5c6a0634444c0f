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


def place(cell, x, y, mirror=False, trans=None):
    if trans is None:
        trans = pya.DTrans.M0 if mirror else pya.DTrans.R0
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(trans, pya.DVector(x, y))))
