# Layout plot
# klayout -zz -r layout/plot.py -rd input=CELL.gds -rd output=CELL.png
import os

import pya

TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech")
WIDTH, HEIGHT = 800, 600

# open the layout with the kit's layer colours
print(f"plot: reading {input}")
view = pya.LayoutView()
view.load_layout(input, True)
view.load_layer_props(os.path.join(TECH, "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# write a small image
view.save_image(output, WIDTH, HEIGHT)
print(f"plot: wrote {output}")
