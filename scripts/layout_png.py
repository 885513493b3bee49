#!/usr/bin/env python3
"""Draw a GDS to a PNG with the kit's layer colours."""
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# transistor and routing layers under the array, then the array's plates
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (50, 0), (67, 0), (36, 0), (126, 0)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=520)
    args = parser.parse_args(argv)
    if not os.path.exists(args.gds):
        sys.exit(f"layout_png: no file {args.gds}")
    view = lay.LayoutView()
    view.load_layout(args.gds)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    entry = view.begin_layers()
    while not entry.at_end():
        props = entry.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(entry, props)
        entry.next()
    box = view.active_cellview().cell.dbbox()
    view.zoom_box(box.enlarged(1, 1))
    height = round(args.width * (box.height() + 2) / (box.width() + 2))
    view.set_config("background-color", "#ffffff")
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
