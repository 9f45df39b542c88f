#!/usr/bin/env python3
"""Eurilo DTC layout plot"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "eurilo_dtc.gds"
PNG = ROOT / "doc" / "plots" / "eurilo_dtc_layout.png"
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

# Layers drawn, from the wells up to the top plates
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main():
    if not GDS.is_file():
        print("missing %s: run layout/eurilo_dtc.py first" % GDS, file=sys.stderr)
        return 1
    if not PROPERTIES.is_file():
        print("missing layer properties %s" % PROPERTIES, file=sys.stderr)
        return 1

    print("reading %s" % GDS)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(PROPERTIES))

    # Hide the implants, cuts and pins so the drawing stays readable
    layout = view.active_cellview().layout()
    shown_indexes = {layout.find_layer(*pair) for pair in SHOWN}
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        node.visible = node.layer_index() in shown_indexes
        iterator.next()
    view.max_hier()
    view.zoom_fit()

    PNG.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(PNG), 1400, 920)
    print("wrote %s" % PNG)
    return 0


if __name__ == "__main__":
    sys.exit(main())
