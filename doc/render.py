# Layout picture for the user guide

import os

import pya

# read the variables that klayout -rd passes
gds = globals().get("gds")
png = globals().get("png")
if not gds or not png:
    raise SystemExit("usage: klayout -zz -r doc/render.py -rd gds=CELL.gds -rd png=CELL.png")

view = pya.LayoutView()
view.load_layout(gds, True)
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
if os.path.isfile(properties):
    view.load_layer_props(properties)
view.set_config("background-color", "#ffffff")

# hide the thick-oxide marker, which covers the whole cell
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    if node.source_layer == 75 and node.source_datatype == 20:
        node.visible = False
    iterator.next()
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 700)
print(f"wrote {png}")
