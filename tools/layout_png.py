# ------------------------------------------------------------------------------
# layout_png.py: routed controller layout drawn as a PNG
# ------------------------------------------------------------------------------
#
# Run with the flow's own Python, which has the klayout module:
#   $PYTHON_EXE tools/layout_png.py [GDS] [PNG]

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS  = ROOT / "build" / "flow" / "results" / "asap7" / "pll_ctrl" / "base" / "6_final.gds"
PNG  = ROOT / "doc" / "img" / "ctrl_layout.png"
SIZE = 640          # pixels a side

# ASAP7 GDS layers, bottom to top: (layer, datatype, name, colour). M1 holds
# little but the rails, so it is left out.
LAYERS = [
    (100, 0, "cell boundary", 0xd9d9d9),
    (20,  0, "M2",            0x1b9e77),
    (30,  0, "M3",            0xd95f02),
    (40,  0, "M4",            0x7570b3),
    (50,  0, "M5",            0xe7298a),
    (60,  0, "M6",            0xe6ab02),
]


def draw(gds, png):
    if not gds.is_file():
        sys.exit(f"layout_png: {gds} is missing; run the flow first")
    view = lay.LayoutView()
    index = view.load_layout(str(gds), False)
    view.clear_layers()
    layout = view.cellview(index).layout()
    for layer, datatype, name, colour in LAYERS:
        if layout.find_layer(db.LayerInfo(layer, datatype)) is None:
            sys.exit(f"layout_png: {gds} has no {name} ({layer}/{datatype})")
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 0
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), SIZE, SIZE)
    print(f"{png}: {png.stat().st_size / 1024:.0f} kB")


if __name__ == "__main__":
    draw(Path(sys.argv[1]) if len(sys.argv) > 1 else GDS, Path(sys.argv[2]) if len(sys.argv) > 2 else PNG)
