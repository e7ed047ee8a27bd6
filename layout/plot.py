# Plot of the drawn gmrc_cell for the documents
import os

import pya

view = pya.LayoutView()
view.load_layout("build/layout/gmrc_cell.gds")
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image("doc/gmrc_cell_layout.png", 900, 900)
