#------------------------------------------------------------------------------
# png.py  picture of a drawn cell from build/layout
#------------------------------------------------------------------------------

import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
FOLDER = Path(os.environ.get("LAYOUT_DIR") or ROOT / "build" / "layout")

# layers shown, bottom first: GDS number, datatype, colour
SHOWN = [
    (31, 0, 0x808000),   # NWell
    (1, 0, 0x00c000),    # Activ
    (5, 0, 0xd00000),    # GatPoly
    (128, 0, 0xff8000),  # PolyRes
    (8, 0, 0x0000ff),    # Metal1
    (10, 0, 0xc000c0),   # Metal2
    (30, 0, 0x00a0a0),   # Metal3
    (50, 0, 0xa0a000),   # Metal4
    (67, 0, 0x606060),   # Metal5
    (36, 0, 0x8080ff),   # MIM
    (126, 0, 0x404040),  # TopMetal1
]

parser = argparse.ArgumentParser(description="Write a PNG of CELL from build/layout/CELL.gds (or $LAYOUT_DIR).")
parser.add_argument("cell")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=800)
args = parser.parse_args()

path = str(FOLDER / f"{args.cell}.gds")
layout = db.Layout()
layout.read(path)
box = layout.cell(args.cell).dbbox()
height = max(1, round(args.width * box.height() / box.width()))

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
index = view.load_layout(path, True)
view.select_cell(layout.cell(args.cell).cell_index(), index)
view.clear_layers()
for number, datatype, colour in SHOWN:
    node = lay.LayerProperties()
    node.source = f"{number}/{datatype}@1"
    node.fill_color = node.frame_color = colour
    node.dither_pattern = 5
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_box(box)
view.save_image(args.png, args.width, height)
