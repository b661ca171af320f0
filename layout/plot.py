# writes doc/idac_array_layout.png from the GDS that signoff extract writes (make plot)
import os
import pya

view = pya.LayoutView()
view.load_layout("build/extracted/idac_array.gds", True)
view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()
view.zoom_fit()
view.save_image("doc/idac_array_layout.png", 1800, 440)
