#!/usr/bin/env python3
"""Drawn macro with its leaves outlined"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
MACRO = "lna_core"
LEAVES = ("cg_stage", "bias_mirror", "follower", "tune_bank", "esd_rf")
OUTLINE = (235, 100)
NAME_SIZE = 12.0

# Name positions along the macro, spread so that the small leaves' names do not overlap
NAME_X = {"bias_mirror": 300.0, "follower": 400.0, "esd_rf": 500.0, "cg_stage": 600.0}
PIXELS = (1600, 960)
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main():
    # Read the macro's GDS
    path = ROOT / "build" / "extracted" / f"{MACRO}.gds"
    if not path.is_file():
        sys.exit(f"layout.py: no GDS at {path}; run signoff extract signoff/{MACRO}.toml {MACRO} first")
    print(f"layout.py: reading {path}")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(MACRO) or layout.top_cell()
    box = top.dbbox()
    print(f"layout.py: {MACRO} is {box.width():.1f} x {box.height():.1f} um, {box.area():,.0f} um2")

    # Outline each leaf instance and name it beside the macro, on a layer of its own
    # The names are drawn as polygons, since the port labels are hidden to keep the picture legible.
    # Each name sits above the macro, or below it for tune_bank, with a leader to its leaf.
    outline = layout.layer(*OUTLINE)
    generator = db.TextGenerator.default_generator()
    found = set()
    for instance in top.each_inst():
        name = instance.cell.name
        if name not in LEAVES:
            continue
        leaf = instance.dbbox()
        found.add(name)
        corners = [leaf.p1, db.DPoint(leaf.right, leaf.bottom), leaf.p2, db.DPoint(leaf.left, leaf.top), leaf.p1]
        top.shapes(outline).insert(db.DPath(corners, 1.5))
        above = name != "tune_bank"
        anchor = NAME_X.get(name, leaf.center().x)
        base = box.top + 12 if above else box.bottom - 26
        glyphs = generator.text(name, layout.dbu, NAME_SIZE)
        width = glyphs.bbox().width() * layout.dbu
        glyphs.move(int((anchor - width / 2) / layout.dbu), int(base / layout.dbu))
        top.shapes(outline).insert(glyphs)
        start = db.DPoint(leaf.center().x, leaf.top if above else leaf.bottom)
        end = db.DPoint(anchor, base - 2 if above else base + NAME_SIZE + 2)
        top.shapes(outline).insert(db.DPath([start, end], 0.8))
        print(f"layout.py: {name} at ({leaf.left:.1f}, {leaf.bottom:.1f}), {leaf.width():.1f} x {leaf.height():.1f} um")
    if missing := sorted(set(LEAVES) - found):
        sys.exit(f"layout.py: no instance of {', '.join(missing)} in {MACRO}")

    # Render with the kit's layer colours and the outlines in black
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell = view.cellview(index).layout().cell(top.name)
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))
    node = lay.LayerPropertiesNode()
    node.source = f"{OUTLINE[0]}/{OUTLINE[1]}@{index + 1}"
    node.frame_color = 0x000000
    node.fill_color = 0x000000
    node.dither_pattern = 1
    node.width = 3
    view.insert_layer(view.begin_layers(), node)
    view.max_hier()
    view.zoom_fit()
    output = ROOT / "doc" / "plots" / "layout.png"
    view.save_image(str(output), *PIXELS)
    print(f"layout.py: wrote {output}")


if __name__ == "__main__":
    main()
