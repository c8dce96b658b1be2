# ------------------------------------------------------------------------------
# picture.py : layout picture of one cell for its datasheet
# ------------------------------------------------------------------------------
# Run as: klayout -zz -r lib/klayout/picture.py -rd gds=FILE -rd lyp=FILE -rd out=FILE

import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()

# width, height, line width, oversampling, resolution, box, monochrome
view.save_image_with_options(out, 640, 480, 0, 0, 0, pya.DBox(), False)
