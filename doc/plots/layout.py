#!/usr/bin/env python3
"""Drawn leaves, side by side"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
LEAVES = ("cg_stage", "bias_mirror", "follower", "tune_bank", "esd_rf")
GAP_UM = 20.0
PIXELS = (1600, 480)
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main():
    # Read each leaf's GDS into one layout
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("hoot_gate_leaves")
    x = 0.0
    for leaf in LEAVES:
        path = ROOT / "build" / "extracted" / f"{leaf}.gds"
        if not path.is_file():
            sys.exit(f"layout.py: no GDS at {path}; run signoff extract signoff/{leaf}.toml {leaf} first")
        print(f"layout.py: reading {path}")
        source = db.Layout()
        source.read(str(path))
        cell = source.cell(leaf) or source.top_cell()
        target = layout.create_cell(leaf)
        target.copy_tree(cell)

        # Place the leaves side by side, bottoms aligned
        box = target.dbbox()
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        print(f"layout.py: {leaf} is {box.width():.1f} x {box.height():.1f} um")
        x += box.width() + GAP_UM

    # Render with the kit's layer colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell = view.cellview(index).layout().cell("hoot_gate_leaves")
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    output = ROOT / "doc" / "plots" / "layout.png"
    view.save_image(str(output), *PIXELS)
    print(f"layout.py: wrote {output}")


if __name__ == "__main__":
    main()
