# Column slice laid on its side for the datasheet: the bare picture and its pin labels.
#   klayout -zz -r doc/curves/layout_png.py -rd gds=FILE -rd out=PREFIX [-rd scale=PIXELS_PER_UM]
# writes PREFIX.png (sense stage at the left, bitcell array at the right) and
# PREFIX_pins.txt (the slice's box, then each pin label at its place along the slice).
import os
import sys

import pya

gds = globals().get("gds", "build/layout/column.gds")
out = globals().get("out", "build/curves/column")
scale = float(globals().get("scale", 8))
props = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
if top is None or top.bbox().empty():
    sys.exit(f"layout_png: {gds} holds no drawing")
box = top.dbbox()

# pin labels in the drawn orientation, where the slice runs up the y axis
pins = []
for index in layout.layer_indexes():
    for shape in top.shapes(index).each():
        if shape.is_text():
            pins.append((shape.text_string, shape.dtext.y))

# A clockwise quarter turn puts the bottom edge of the slice at the left.
top.transform(pya.Trans.R270)
turned = top.dbbox()

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.show_layout(layout, False)
view.load_layer_props(props)
view.max_hier()

# drawn layers only, as in layout/column_png.py
shown = {1, 5, 6, 8, 10, 19, 29, 30, 31, 36, 49, 50, 66, 128}
entry = view.begin_layers()
while not entry.at_end():
    layer = entry.current().dup()
    layer.visible = layer.source_datatype == 0 and layer.source_layer in shown
    view.set_layer_properties(entry, layer)
    entry.next()

width = int(round(turned.width() * scale))
height = int(round(turned.height() * scale))
view.save_image_with_options(out + ".png", width, height, 0, 0, 0, turned, False)

with open(out + "_pins.txt", "w") as file:
    file.write(f"box {box.bottom:.3f} {box.top:.3f} {box.left:.3f} {box.right:.3f}\n")
    for name, place in sorted(pins, key=lambda pin: pin[1]):
        file.write(f"{name} {place:.3f}\n")
print(f"wrote {out}.png, {width} x {height} pixels, and {out}_pins.txt")
