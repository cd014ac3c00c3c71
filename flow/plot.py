#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow/plot.py    routed bbpll_ctrl layout to a PNG
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# GDS layer, name, colour; drawn bottom up. M1 holds the cell internals
# and is left out, because at this scale it hides the routing.
LAYERS = (
    (20, "M2", 0xa8d8a8),
    (30, "M3", 0xe09020),
    (40, "M4", 0xc03030),
    (50, "M5", 0x8040c0),
    (60, "M6", 0x20a0a0),
    (70, "M7", 0x806020),
)
OUTLINE = (1000, 0)
PIXELS = 800


def draw(gds, png, pixels):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    layout = view.cellview(index).layout()
    top = view.cellview(index).cell
    view.max_hier()

    # Every standard cell carries its own boundary shape, so the die outline
    # is drawn on a layer of its own instead.
    outline_layer = layout.layer(*OUTLINE)
    top.shapes(outline_layer).insert(top.bbox())

    view.clear_layers()
    drawn = [layer for layer in LAYERS if layout.find_layer(layer[0], 0) is not None]
    if not drawn:
        raise SystemExit(f"{gds}: no routing layer")
    for number, name, colour in drawn:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{number}/0@{index + 1}"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 0
        view.insert_layer(view.end_layers(), properties)

    outline = lay.LayerPropertiesNode()
    outline.source = f"{OUTLINE[0]}/{OUTLINE[1]}@{index + 1}"
    outline.frame_color = 0x000000
    outline.dither_pattern = 1
    outline.width = 2
    view.insert_layer(view.end_layers(), outline)

    view.zoom_fit()
    box = view.box()
    height = max(1, round(pixels * box.height() / box.width()))
    view.save_image(str(png), pixels, height)


def main():
    parser = argparse.ArgumentParser(description="draw the routed logic from its final GDS")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--pixels", type=int, default=PIXELS, help="image width")
    arguments = parser.parse_args()

    if not arguments.gds.is_file():
        print(f"no layout {arguments.gds}: run make flow first", file=sys.stderr)
        return 1
    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    draw(arguments.gds, arguments.png, arguments.pixels)
    print(f"{arguments.png}: {arguments.png.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
