"""Draw a GDS top cell to a small PNG with the kit's layer colours."""

import os
import sys

import klayout.db
import klayout.lay

LAYER_PROPERTIES = os.path.join(
    os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"
)


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: picture.py INPUT.gds OUTPUT.png WIDTH")
    source, output, width = sys.argv[1], sys.argv[2], int(sys.argv[3])
    if not os.path.exists(source):
        sys.exit(f"picture.py: {source} does not exist")

    view = klayout.lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(source)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = int(width * box.height() / box.width())
    view.save_image(output, width, height)
    if not os.path.exists(output):
        sys.exit(f"picture.py: KLayout wrote no {output}")


if __name__ == "__main__":
    main()
