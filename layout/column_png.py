# Layer view of the column slice, for the documentation.
#   klayout -zz -r layout/column_png.py [-rd gds=FILE] [-rd png=FILE] [-rd width=PIXELS]
import os

import pya

gds = globals().get("gds", "build/layout/column.gds")
png = globals().get("png", os.path.splitext(gds)[0] + ".png")
width = int(globals().get("width", 400))
props = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, False)
view.load_layer_props(props)
view.max_hier()
view.zoom_fit()

# Keep the drawn layers only, so the view stays readable at this size.
box = view.active_cellview().cell.dbbox()
height = int(round(width * box.height() / box.width()))
shown = {1, 5, 6, 8, 10, 19, 29, 30, 31, 36, 49, 50, 66, 128}
entry = view.begin_layers()
while not entry.at_end():
    layer = entry.current().dup()
    layer.visible = layer.source_datatype == 0 and layer.source_layer in shown
    view.set_layer_properties(entry, layer)
    entry.next()

view.save_image(png, width, height)
print(f"wrote {png}, {width} x {height} pixels")
