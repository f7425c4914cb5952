# ----------------------------------------------------------------------
# picture.py   PNG of the drawn core for the documents
# ----------------------------------------------------------------------
# Generates doc/dac_core_layout.png from build/gds/dac_core.gds, drawn with
# the kit's layer colours. Run as `make picture`.

import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                      "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def render(source, target, width, height, shown=None):
    """Draw a GDS file with the kit's layer colours into a PNG; shown, when
    given, is the set of (layer, datatype) left visible."""
    name = os.path.basename(sys.argv[0])
    if not os.path.isfile(source):
        raise SystemExit(f"{name}: no layout {source}")
    if not os.path.isfile(LAYERS):
        raise SystemExit(f"{name}: no layer colours {LAYERS}")
    view = lay.LayoutView()
    view.load_layout(source, 0)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.load_layer_props(LAYERS)
    view.add_missing_layers()
    if shown is not None:
        view.set_config("text-visible", "false")
        layer = view.begin_layers()
        while not layer.at_end():
            node = layer.current()
            if not node.has_children():
                node.visible = (node.source_layer, node.source_datatype) in shown
            layer.next()
    view.zoom_fit()
    view.save_image(target, width, height)
    print(target)


def main(argv):
    source = argv[1] if len(argv) > 1 else os.path.join(ROOT, "build", "gds", "dac_core.gds")
    target = argv[2] if len(argv) > 2 else os.path.join(ROOT, "doc", "dac_core_layout.png")
    render(source, target, 900, 520)


if __name__ == "__main__":
    main(sys.argv)
