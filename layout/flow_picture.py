# ----------------------------------------------------------------------
# flow_picture.py   generates doc/dacite_ctrl_layout.png, the routed controller
# ----------------------------------------------------------------------

import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                      "sky130A/libs.tech/klayout/tech/sky130A.lyp")
SOURCE = os.path.join(ROOT, "build", "flow", "results", "sky130hd", "dacite_ctrl", "base",
                      "6_final.gds")
TARGET = os.path.join(ROOT, "doc", "dacite_ctrl_layout.png")
SIZE = 640

# Cell outlines and the routing metals alone, because the cells' own
# diffusion, poly and li1 hide the routes at this size
SHOWN = {(236, 0), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}


def main(argv):
    source = argv[1] if len(argv) > 1 else SOURCE
    target = argv[2] if len(argv) > 2 else TARGET
    if not os.path.isfile(source):
        raise SystemExit(f"flow_picture.py: no layout {source}, run make flow first")
    if not os.path.isfile(LAYERS):
        raise SystemExit(f"flow_picture.py: no layer colours {LAYERS}")
    view = lay.LayoutView()
    view.load_layout(source, 0)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.load_layer_props(LAYERS)
    view.add_missing_layers()
    view.set_config("text-visible", "false")

    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        if not node.has_children():
            node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layer.next()

    view.zoom_fit()
    view.save_image(target, SIZE, SIZE)
    print(target)


if __name__ == "__main__":
    main(sys.argv)
