"""Picture of the routed controller."""
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/flow/work/results/asap7/fcpll_ctrl/base/6_final.gds"
PNG = ROOT / "doc/plots/controller_layout.png"
SIDE_PX = 640       # square picture, small enough for the datasheet (< 200 kB)
MAX_BYTES = 200_000
# (GDS layer, name, colour): cells' M1 pale, signal routing M2-M5 in colour, power M6 dark
LAYERS = [
    (100, "boundary", 0x000000),
    (19, "M1", 0xc8c8c8),
    (20, "M2", 0x3c78d8),
    (30, "M3", 0x6aa84f),
    (40, "M4", 0xe69138),
    (50, "M5", 0xcc0000),
    (60, "M6", 0x674ea7),
]


def main(argv):
    gds = Path(argv[1]) if len(argv) > 1 else GDS
    png = Path(argv[2]) if len(argv) > 2 else PNG
    if not gds.is_file():
        sys.exit(f"layout_png: missing {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds), False)
    view.clear_layers()
    for layer, name, colour in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/0@1"
        node.name = name
        node.frame_color = colour
        node.fill_color = colour
        # outline hollow, metals half-filled so that lower layers show through
        node.dither_pattern = 1 if name == "boundary" else 2
        node.width = 1
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), SIDE_PX, SIDE_PX)
    size = png.stat().st_size
    if size == 0 or size > MAX_BYTES:
        sys.exit(f"layout_png: {png} is {size} bytes (limit {MAX_BYTES})")
    print(f"layout_png: {png} ({size} bytes)")


if __name__ == "__main__":
    main(sys.argv)
