# writes a layout picture for the datasheet from the GDS that signoff extract writes (make plot);
# klayout -rd cell=NAME -rd width=W -rd height=H picks the cell and the picture's size
import os
import pya

cell = globals().get("cell", "idac_array")
width = int(globals().get("width", 1800))
height = int(globals().get("height", 440))

view = pya.LayoutView()
view.load_layout("build/extracted/%s.gds" % cell, True)
view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()
view.zoom_fit()
view.save_image("doc/%s_layout.png" % cell, width, height)
