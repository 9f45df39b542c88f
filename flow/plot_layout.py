#!/usr/bin/env python3
"""Routed logic plot, written to doc/plots/eurilo_logic_layout.png"""

import argparse
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "flow" / "eurilo_logic" / "results" / "sky130hd" / "eurilo_logic" / "base" / "6_final.gds"
PNG = ROOT / "doc" / "plots" / "eurilo_logic_layout.png"

# Routing metals and their colours from the bottom up, without the cells'
# local interconnect
SHOWN = [
    ("met1", "68/20", 0xdcdcdc),
    ("met2", "69/20", 0xd03030),
    ("met3", "70/20", 0x2f9e44),
    ("met4", "71/20", 0x6f8fe8),
    ("met5", "72/20", 0xf2cf7a),
]
WIDTH = 1000


def main():
    parser = argparse.ArgumentParser(description="Plot the routed logic")
    parser.add_argument("--gds", type=Path, default=GDS, help="routed layout")
    parser.add_argument("--png", type=Path, default=PNG, help="plot written")
    arguments = parser.parse_args()

    if not arguments.gds.is_file():
        print("missing %s: run the flow first (make flow)" % arguments.gds, file=sys.stderr)
        return 1

    print("reading %s" % arguments.gds)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(arguments.gds), True)

    # Draw each metal solid in its own colour, the last one listed on top
    layout = view.active_cellview().layout()
    view.clear_layers()
    for name, source, colour in SHOWN:
        if layout.find_layer(*(int(number) for number in source.split("/"))) is None:
            print("the layout has no %s (%s)" % (name, source), file=sys.stderr)
            return 1
        node = lay.LayerProperties()
        node.source = source
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 0
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()

    # Keep the plot's aspect ratio that of the die
    box = layout.top_cell().dbbox()
    height = max(1, round(WIDTH * box.height() / box.width()))
    print("die %.1f x %.1f um" % (box.width(), box.height()))

    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(arguments.png), WIDTH, height)
    print("wrote %s (%d kB)" % (arguments.png, arguments.png.stat().st_size // 1024))
    return 0


if __name__ == "__main__":
    sys.exit(main())
