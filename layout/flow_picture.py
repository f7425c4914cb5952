# ----------------------------------------------------------------------
# flow_picture.py   generates doc/dacite_ctrl_layout.png, the routed controller
# ----------------------------------------------------------------------

import os
import sys

from picture import ROOT, render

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
    render(source, target, SIZE, SIZE, SHOWN)


if __name__ == "__main__":
    main(sys.argv)
