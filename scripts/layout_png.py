# Layout snapshot
import os
import sys

import pya

WIDTH = 1200
HEIGHT = 700

# Hide the well, implant and label layers, which only clutter a small picture
HIDDEN = {(31, 0), (44, 0), (14, 0), (8, 25), (10, 25), (126, 25), (67, 25)}


# Stop with an error status
# KLayout's -zz mode returns 0 after sys.exit, so the process is ended directly.
def fail(message):
    print(message, file=sys.stderr, flush=True)
    os._exit(1)


name = globals().get("cell")
if not name:
    fail("give the cell with -rd cell=NAME")
source = f"build/layout/{name}.gds"
target = f"doc/{name}_layout.png"
if not os.path.isfile(source):
    fail(f"no layout at {source}: run make layout first")

# Load the GDS with the kit's layer colours
print(f"reading {source}", flush=True)
view = pya.LayoutView()
view.load_layout(source, True)
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Hide the clutter layers
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    if (node.source_layer, node.source_datatype) in HIDDEN:
        node.visible = False
        view.set_layer_properties(layers, node)
    layers.next()

# Fit the cell and write the image
view.zoom_fit()
view.save_image_with_options(target, WIDTH, HEIGHT, 0, 1, 0, pya.DBox(), False)
size = os.path.getsize(target)
print(f"wrote {target} ({size // 1024} kB)", flush=True)
if size > 300 * 1024:
    fail(f"{target} is over 300 kB")
