# Picture of the drawn core

import os

import pya

WIDTH = 800

# Read the layout with the kit's layer colours
if "gds" not in globals() or "png" not in globals():
    raise RuntimeError("pass the layout and the picture with -rd gds=PATH -rd png=PATH")
layout_file = gds
picture_file = png
if not os.path.isfile(layout_file):
    raise RuntimeError(f"no layout at {layout_file}")
properties = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
if not os.path.isfile(properties):
    raise RuntimeError(f"no layer properties at {properties}; set KLAYOUT_PATH to the kit's klayout folder")

view = pya.LayoutView()
view.load_layout(layout_file, True)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Hide the marker layers, which cover the devices in solid colour
for layer in view.each_layer():
    if layer.source_layer in (51, 52, 63, 128) or layer.source_datatype not in (0,):
        layer.visible = False

# Write the picture at a fixed width, its height from the cell's shape
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
height = round(WIDTH * box.height() / box.width())
view.save_image(picture_file, WIDTH, height)
size = os.path.getsize(picture_file)
print(f"picture: wrote {picture_file}, {WIDTH} by {height} px, {size // 1024} kB")
