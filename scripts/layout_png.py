"""Murdac array layout picture"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent

# layers drawn, bottom first: (layer, datatype, colour, dither pattern)
LAYERS = [
    (64, 20, 0xc0c0c0, 1),   # nwell
    (65, 20, 0x00a000, 0),   # diffusion
    (65, 44, 0x008000, 0),   # tap
    (66, 20, 0xd02020, 0),   # poly
    (66, 13, 0x9040c0, 0),   # poly resistor
    (67, 20, 0x806040, 5),   # li
    (68, 20, 0x2060ff, 5),   # metal1
    (69, 20, 0xe07000, 9),   # metal2
    (70, 20, 0x00a0c0, 9),   # metal3
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=str(ROOT / "build/layout/murdac_diff_array.gds"))
    parser.add_argument("--png", default=str(ROOT / "doc/murdac_diff_array.png"))
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args()

    # read the layout
    print(f"layout_png: reading {args.gds}")
    if not os.path.exists(args.gds):
        sys.exit(f"layout_png: {args.gds} is missing; run make gds first")
    view = lay.LayoutView()
    view.load_layout(args.gds, False)
    view.max_hier()
    cell = view.active_cellview().cell
    print(f"layout_png: top cell {cell.name}, {cell.dbbox().width():.1f} x {cell.dbbox().height():.1f} um")

    # show the main layers only
    view.clear_layers()
    for layer, datatype, colour, pattern in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    # write a small picture
    box = cell.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(args.png, args.width, height)
    size = os.path.getsize(args.png)
    print(f"layout_png: wrote {args.png}, {args.width} x {height} pixels, {size // 1024} kB")
    if size > 300 * 1024:
        sys.exit(f"layout_png: {args.png} is over 300 kB; pass a smaller --width")


if __name__ == "__main__":
    main()
