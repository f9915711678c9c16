"""Draw the top cells of GDS files side by side, at one scale, to a small PNG with the kit's layer colours."""

import os
import sys

import klayout.db
import klayout.lay

LAYER_PROPERTIES = os.path.join(
    os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"
)

# Space between two drawings and around them, in um
GAP = 20.0


def side_by_side(sources):
    """One layout whose top cell holds each source's top cell, left to right with their bottoms aligned."""
    layout = klayout.db.Layout()
    top = layout.create_cell("side_by_side")
    left = 0.0
    for source in sources:
        own = klayout.db.Layout()
        own.read(source)
        layout.dbu = own.dbu
        cell = layout.create_cell(own.top_cell().name)
        # Cells of the same name in two sources are kept apart, as copy_tree renames the second.
        cell.copy_tree(own.top_cell())
        box = cell.dbbox()
        shift = klayout.db.DTrans(left - box.left, -box.bottom)
        top.insert(klayout.db.DCellInstArray(cell.cell_index(), shift))
        left += box.width() + GAP
    return layout, top


def main():
    if len(sys.argv) < 4:
        sys.exit("usage: picture.py OUTPUT.png WIDTH INPUT.gds [INPUT.gds ...]")
    output, width, sources = sys.argv[1], int(sys.argv[2]), sys.argv[3:]
    for source in sources:
        if not os.path.exists(source):
            sys.exit(f"picture.py: {source} does not exist")

    layout, top = side_by_side(sources)
    box = top.dbbox().enlarged(GAP / 2, GAP / 2)
    height = round(width * box.height() / box.width())

    view = klayout.lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(layout, False)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(output, width, height)
    if not os.path.exists(output):
        sys.exit(f"picture.py: KLayout wrote no {output}")


if __name__ == "__main__":
    main()
