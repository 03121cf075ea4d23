import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = 900

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(sys.argv[3])
view.max_hier()
view.zoom_fit()

# Metal5, MIM, TopMetal1 and TopMetal2 only, so that plates and wiring stay
# readable, unless the layers are given as a list of layer/datatype.
shown = {(67, 0), (36, 0), (126, 0), (134, 0)}
if len(sys.argv) > 4:
    shown = {tuple(int(n) for n in pair.split("/")) for pair in sys.argv[4].split(",")}
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    layers.next()

box = view.active_cellview().cell.bbox().to_dtype(view.active_cellview().layout().dbu)
height = int(width * box.height() / box.width())
view.set_config("background-color", "#ffffff")
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
