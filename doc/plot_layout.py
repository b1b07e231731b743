#!/usr/bin/env python3
"""Render drawn cells side by side into a PNG

Usage: plot_layout.py OUT.png CELL.gds [CELL.gds ...]
Run with $PYTHON_EXE, which has the klayout module.
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

GAP_UM = 20
WIDTH_PX = 1600
HEIGHT_PX = 840


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: plot_layout.py OUT.png CELL.gds [CELL.gds ...]")
    out, sources = sys.argv[1], sys.argv[2:]

    # Place each cell's top to the right of the last
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("drawn_cells")
    x = 0.0
    for path in sources:
        if not os.path.exists(path):
            sys.exit(f"plot_layout: missing {path}")
        before = set(layout.each_cell())
        layout.read(path)
        tops = [cell for cell in layout.top_cells() if cell.cell_index() != top.cell_index()
                and cell not in before]
        cell = tops[0]
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        print(f"plot_layout: placed {cell.name} at x = {x:.0f} um", file=sys.stderr)
        x += box.width() + GAP_UM

    # Draw with the kit's layer properties
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(layout, False)
    properties = os.path.join(os.environ["PDK_ROOT"],
                              "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(out, WIDTH_PX, HEIGHT_PX)
    print(f"plot_layout: wrote {out}", file=sys.stderr)


if __name__ == "__main__":
    main()
