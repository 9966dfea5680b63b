# ------------------------------------------------------------------------------
# picture.py: a small PNG of a drawn cell, with the kit's layer colours
# ------------------------------------------------------------------------------

# Run by KLayout:
#   klayout -zz -r layout/picture.py -rd gds=FILE.gds -rd lyp=FILE.lyp -rd out=FILE.png

import pya

WIDTH = 1200
MARGIN = 1.04                                             # zoom_fit's border

view = pya.LayoutView()
view.load_layout(gds, 0)                                  # noqa: F821 (set by -rd)
view.load_layer_props(lyp)                                # noqa: F821
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# Height from the cell's own proportions
box = view.cellview(0).layout().top_cell().dbbox()
height = round(WIDTH * box.height() / box.width() * MARGIN)
view.save_image(out, WIDTH, height)                       # noqa: F821
