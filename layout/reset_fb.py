# Reset chain layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import canvas
from canvas import box, cut, finish, label, layout, pcell, place

OUTPUT = globals().get("output", "reset_fb.gds")
top = canvas.start("reset_fb")


# Eleven triode units of 0.15/10 um make Rf, with L at the end of the model's
# range. The PCell puts the channel along x with its contacts at both ends
# (Metal1 from 0.07 to 0.23 um and from 10.51 to 10.67 um) and the gate poly
# from y = -0.105 to 0.405 um.
UNITS = 11
unit = pcell("nmos", w="0.15u", l="10u", ng=1)
LEFT = (0.05, 0.25)
RIGHT = (10.49, 10.69)
CONTACT = (0.02, 0.28)
GATE_X = 5.37
GATE_TOP = 0.405

# Rows are 1 um apart, the least that leaves poly space above each gate pad.
PITCH = 1.0

# place the chain as a serpentine, in at the bottom left and out at the top right
for row in range(UNITS):
    place(unit, 0.0, row * PITCH)

# link each row to the next, at the right and left ends in turn
for row in range(UNITS - 1):
    x1, x2 = RIGHT if row % 2 == 0 else LEFT
    box(top, "Metal1", x1, row * PITCH + CONTACT[0], x2, (row + 1) * PITCH + CONTACT[1])

# contact each gate in the middle, above the channel
for row in range(UNITS):
    y = row * PITCH + 0.48
    box(top, "GatPoly", GATE_X - 0.18, row * PITCH + GATE_TOP - 0.1, GATE_X + 0.18, y + 0.18)
    cut(top, "Cont", GATE_X, y, 0.16)
    box(top, "Metal1", GATE_X - 0.18, y - 0.18, GATE_X + 0.18, y + 0.18)
    cut(top, "Via1", GATE_X, y)

# join the gates on a Metal2 spine that leaves at the top
chain_top = (UNITS - 1) * PITCH + 0.66
spine_top = chain_top + 0.8
box(top, "Metal2", GATE_X - 0.15, 0.3, GATE_X + 0.15, spine_top)
label("vgr", "Metal2", GATE_X - 0.15, spine_top - 0.4, GATE_X + 0.15, spine_top)

# take in from the left of the first unit and out from the right of the last
box(top, "Metal1", -0.6, CONTACT[0], LEFT[1], CONTACT[1])
label("in", "Metal1", -0.6, CONTACT[0], -0.2, CONTACT[1])
out_y = (UNITS - 1) * PITCH
box(top, "Metal1", RIGHT[0], out_y + CONTACT[0], RIGHT[1] + 0.6, out_y + CONTACT[1])
label("out", "Metal1", RIGHT[1] + 0.2, out_y + CONTACT[0], RIGHT[1] + 0.6, out_y + CONTACT[1])

# tie the substrate to vss
tap = pcell("ptap1", w="1u", l="0.78u")
tap_x, tap_y = 8.0, -1.4
place(tap, tap_x, tap_y)
label("vss", "Metal1", tap_x + 0.08, tap_y + 0.14, tap_x + 0.92, tap_y + 0.64)

finish(OUTPUT)
