#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_sequencer_layout.py  picture of the routed sequencer
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import klayout.lay as lay

SIZE_PX   = 640
MARGIN_UM = 12
# Metal1 to TopMetal2 and their vias, with the pins and labels of the ports
SHOWN = {8, 10, 19, 29, 30, 49, 50, 66, 67, 125, 126, 133, 134}
HIDDEN_PURPOSES = {(8, 2), (8, 25)}


def main():
    if len(sys.argv) != 3:
        print("usage: plot_sequencer_layout.py ROUTED.gds PICTURE.png", file=sys.stderr)
        return 2
    gds, picture = Path(sys.argv[1]), Path(sys.argv[2])
    if not gds.is_file():
        print(f"plot_sequencer_layout: {gds} is missing", file=sys.stderr)
        return 1
    properties = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/ihp-sg13g2/sg13g2.lyp"

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    for layer in view.each_layer():
        source = (layer.source_layer, layer.source_datatype)
        layer.visible = source[0] in SHOWN and source not in HIDDEN_PURPOSES
    # room for the port labels beside the die
    view.zoom_box(view.active_cellview().cell.dbbox().enlarged(MARGIN_UM, MARGIN_UM))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")

    picture.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(picture), SIZE_PX, SIZE_PX)
    return 0


if __name__ == "__main__":
    sys.exit(main())
