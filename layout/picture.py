import os
import sys

import pya

# Run as: klayout -zz -rd gds=GDS -rd png=PNG -r layout/picture.py
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# Fill and frame only the layers that tell the floorplan, so the picture stays
# readable at this size
shown = {(64, 18), (64, 20), (64, 44), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (89, 44), (66, 13)}
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    info = view.cellview(0).layout().get_info(node.layer_index()) if node.layer_index() >= 0 else None
    node.visible = info is not None and (info.layer, info.datatype) in shown
    iterator.next()

# The picture keeps the layout's proportions, 900 pixels wide
box = view.cellview(0).layout().top_cell().dbbox()
view.save_image(png, 900, int(round(900 * box.height() / box.width())))
sys.exit(0)
