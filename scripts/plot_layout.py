import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width, height = (int(sys.argv[3]), int(sys.argv[4])) if len(sys.argv) > 4 else (700, 1200)
properties = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, properties, True)
view.max_hier()
view.zoom_fit()
view.save_image(png, width, height)
