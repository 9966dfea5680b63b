# ------------------------------------------------------------------------------
# picture.py: a small PNG of a drawn cell, with the kit's layer colours
# ------------------------------------------------------------------------------

# Run by KLayout:
#   klayout -zz -r layout/picture.py -rd gds=FILE.gds -rd lyp=FILE.lyp -rd out=FILE.png

import pya

WIDTH, HEIGHT = 1200, 400

view = pya.LayoutView()
view.load_layout(gds, 0)                                  # noqa: F821 (set by -rd)
view.load_layer_props(lyp)                                # noqa: F821
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(out, WIDTH, HEIGHT)                       # noqa: F821
