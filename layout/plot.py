# Layout plot of a built GDS

import os

import pya

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech")

# Load the cell with the kit's layer colours
# gds and png are set by klayout's -rd options.
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(kit, "sg13g2.lyp"), 0, False)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier_levels = 20
view.zoom_fit()

# Write a small PNG with the cell's proportions
height = 800
bounds = view.active_cellview().cell.dbbox()
view.save_image(png, int(height * bounds.width() / bounds.height()), height)
print(f"wrote {png}")
