# Plot of the drawn gmrc_cell for the documents, run as: klayout -zz -r layout/plot.py
import os

import pya

view = pya.LayoutView()
view.load_layout("build/layout/gmrc_cell.gds")
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
cell = view.active_cellview().cell.dbbox()
width = 1600
view.save_image("doc/gmrc_cell_layout.png", width, int(width * cell.height() / cell.width()) + 20)
