# Run inside KLayout: klayout -zz -r layout/plot_layout.py -rd gds=FILE -rd png=FILE
import os

import pya

view = pya.LayoutView()
view.load_layout(gds)  # noqa: F821, set by -rd
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 900)  # noqa: F821, set by -rd
