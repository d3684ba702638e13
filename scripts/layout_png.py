# ==============================================================
# layout_png.py   Picture of the drawn core from its GDS
# ==============================================================

import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["conveyor", "current_latch", "header", "output_latch"]
LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# layers drawn, bottom to top
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 13), (66, 44), (67, 20), (67, 44),
         (68, 20), (68, 44), (69, 20), (125, 44), (68, 5), (69, 5)}


def stacked(cells, gap):
    """One layout holding the cells stacked bottom to top, as the core is placed."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    y = 0.0
    for name in cells:
        path = ROOT / "build" / "gds" / f"{name}.gds"
        if not path.exists():
            continue
        part = db.Layout()
        part.read(str(path))
        source = part.top_cell()
        target = layout.create_cell(name)
        target.copy_tree(source)
        box = target.dbbox()
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(-box.left, y - box.bottom)))
        y += box.height() + gap
    return layout, top


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots" / "core.png"))
    parser.add_argument("--cells", nargs="*", default=CELLS)
    parser.add_argument("--width", type=int, default=480)
    args = parser.parse_args()

    layout, top = stacked(args.cells, 1.0)
    path = ROOT / "build" / "png" / "core.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "1")
    view.load_layout(str(path), True)
    view.load_layer_props(str(LYP))
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = int(args.width * box.height() / box.width())
    view.save_image(args.out, args.width, height)
    print(f"wrote {args.out} ({args.width} x {height})")


if __name__ == "__main__":
    main()
