import os
import sys

import klayout.lay as lay

# Substrate, well and implant layers would bury the wiring, so only poly, diffusion,
# contacts and metals are shown.
SHOWN = {(65, 20), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20),
         (69, 44), (70, 20), (71, 20), (64, 20)}


def main(gds, png, width=1600):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(properties)
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layer.next()
    view.max_hier()
    box = view.cellview(0).cell.dbbox().enlarged(2.0, 2.0)
    view.zoom_box(box)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main(*sys.argv[1:3])
