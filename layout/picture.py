# Layout picture
import os
import sys

import klayout.db as db
import klayout.lay as lay

source, target = sys.argv[1], sys.argv[2]
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

print(f"drawing {source} into {target}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(source, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()

# Hide implants and markers so that wells, poly and metal read clearly
hidden = {(75, 20), (93, 44), (94, 20), (125, 20), (235, 4), (95, 20), (79, 20), (66, 13), (81, 4)}
for node in view.each_layer():
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False

# Size the image to the cell, at most 1100 pixels on its longer side
layout = db.Layout()
layout.read(source)
bbox = layout.top_cell().dbbox()
scale = 1100 / max(bbox.width(), bbox.height())
view.save_image(target, round(bbox.width() * scale), round(bbox.height() * scale))
print(f"wrote {target}")
