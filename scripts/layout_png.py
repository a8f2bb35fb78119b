import os
import sys

import pya

root = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
layer_props = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# LAYERS SHOWN
# Diffusion, poly, local interconnect, metals 1 to 4 and the MIM plate, so the floorplan
# reads at a few hundred pixels.
shown = {(65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (64, 20)}

# The sequencer comes from the stock flow's run folder, the output stages from `make layout`.
built = {"sequencer": os.path.join(root, "build", "flow", "results", "sky130hd", "sequencer", "base", "6_final.gds")}

failed = False
for cell in cells.split():
    gds = built.get(cell, os.path.join(root, "build", "gds", cell + ".gds"))
    png = os.path.join(root, "doc", cell + "_layout.png")
    if not os.path.isfile(gds):
        print("layout_png: no %s" % gds, file=sys.stderr)
        failed = True
        continue
    view = pya.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(layer_props)
    view.max_hier()
    iterator = view.begin_layers()
    while not iterator.at_end():
        props = iterator.current()
        props.visible = (props.source_layer, props.source_datatype) in shown
        view.set_layer_properties(iterator, props)
        iterator.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    # The sequencer's standard cells are dense, so it is drawn smaller to stay near 200 KB.
    longest = 600 if cell == "sequencer" else 1200
    if box.width() >= box.height():
        width, height = longest, max(240, int(longest * box.height() / box.width()))
    else:
        width, height = max(240, int(longest * 0.75 * box.width() / box.height())), int(longest * 0.75)
    view.save_image(png, width, height)
    print("layout_png: wrote %s (%d bytes)" % (png, os.path.getsize(png)))

if failed:
    sys.exit(1)
