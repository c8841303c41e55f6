"""Pictures of the drawn array and of one cell, from the GDS that make layout writes."""
import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
# Labels and pin shapes hide the drawing at this scale
HIDDEN_PURPOSES = {5, 16}


def pitch(script):
    """Cell width and height as the layout script sets them."""
    text = script.read_text()
    values = {}
    for name in ("cell_width", "cell_height"):
        match = re.search(rf"^set {name} ([0-9.]+)$", text, re.M)
        if not match:
            raise SystemExit(f"{script}: no 'set {name}' line")
        values[name] = float(match[1])
    return values["cell_width"], values["cell_height"]


def render(gds, box, width, height, out):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    for layer in view.each_layer():
        if layer.source_datatype in HIDDEN_PURPOSES:
            layer.visible = False
    view.max_hier()
    view.zoom_box(box)
    view.save_image(str(out), width, height)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default=str(ROOT / "build/layout/array.gds"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args()
    gds, out = Path(args.gds), Path(args.out)
    if not gds.is_file():
        sys.exit(f"{gds} is missing; run make layout first")
    cell_width, cell_height = pitch(ROOT / "layout/array.tcl")

    layout = db.Layout()
    layout.read(str(gds))
    whole = layout.top_cell().dbbox()
    render(gds, whole.enlarged(1.0, 1.0), 900, round(900 * (whole.height() + 2) / (whole.width() + 2)), out / "array.png")

    # CELL
    # Column 8, drawing row 8: an inner cell, not flipped, with its neighbours' edges in view.
    left, bottom = 8 * cell_width, 8 * cell_height
    cell = db.DBox(left - 0.3, bottom - 0.3, left + cell_width + 0.3, bottom + cell_height + 0.3)
    render(gds, cell, 700, round(700 * cell.height() / cell.width()), out / "bitcell.png")


if __name__ == "__main__":
    main()
