#!/usr/bin/env python3
"""Renders build/layout/slice.gds to doc/slice_layout.png with the kit's layer colours."""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "slice.gds"
PNG = ROOT / "doc" / "slice_layout.png"

# drawn layers, bottom to top: (layer, datatype, fill colour, dither pattern)
SHOWN = [
    (31, 0, 0xd9c9a0, 0), (14, 0, 0xe0b0e0, 0), (1, 0, 0x30a030, 3), (5, 0, 0xc02020, 5),
    (6, 0, 0x000000, 0), (8, 0, 0x2060e0, 7), (19, 0, 0x404040, 0), (10, 0, 0xd08000, 9),
    (29, 0, 0x404040, 0), (30, 0, 0x20a0a0, 11),
]


def main():
    if not GDS.is_file():
        sys.exit(f"plot_slice: {GDS} is missing; run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(GDS), False)
    for number, datatype, colour, pattern in SHOWN:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@1"
        node.fill_color = node.frame_color = colour
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    cell = view.active_cellview().cell
    box = cell.dbbox().enlarged(0.5, 0.5)
    view.zoom_box(box)

    # the slice is tall and narrow, so the picture keeps its aspect ratio at 20 pixels per um
    scale = 20
    width, height = int(box.width() * scale), int(box.height() * scale)
    PNG.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(PNG), width, height, 1, 2, 0, db.DBox(), False)
    print(f"wrote {PNG.relative_to(ROOT)} ({width} x {height}, {PNG.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
