# ----------------------------------------------------------------------
# picture.py  PNG of a drawn leaf for the layout notes
# ----------------------------------------------------------------------
import os
import sys

import klayout.lay as lay

source, target = sys.argv[1], sys.argv[2]
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(source, True)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# the top metals would hide the devices: show them as outlines only
for layer in view.each_layer():
    if layer.source_layer in (126, 134):
        layer.dither_pattern = 1
view.save_image(target, 1400, 1000)

size = os.path.getsize(target)
if size > 200_000:
    sys.exit(f"picture: {target} is {size} bytes, over 200 kB")
print(f"picture: {target}, {size} bytes")
