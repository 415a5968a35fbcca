# Picture of a drawn cell for doc/: klayout -zz -r layout/plot.py -rd gds=GDS -rd out=PNG [-rd width=900]
import os

import pya

lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
pixels = int(globals().get("width", 900))
view.save_image(out, pixels, int(pixels * 0.62))
