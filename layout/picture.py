import os
import pya

# gds and png come from the command line (klayout -zz -rd gds=PATH -rd png=PATH).
view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 260, 800)
