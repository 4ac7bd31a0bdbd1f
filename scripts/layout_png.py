#!/usr/bin/env python3
"""Picture of drawn blocks side by side, with the kit's layer colours (doc/signal_path_layout.png)."""

import argparse
import os

import klayout.db as db
import klayout.lay as lay

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")

# thick oxide, implants and marker layers hide the drawing
HIDDEN = {(44, 0), (51, 0), (52, 0), (40, 0), (63, 0), (111, 0), (28, 0), (32, 0), (14, 0), (7, 0)}
GAP = 20.0


def assemble(paths):
    """One layout with each GDS's top cell placed left to right, bottoms aligned."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("blocks")
    x = 0.0
    for path in paths:
        source = db.Layout()
        source.read(path)
        cell = source.top_cell()
        box = cell.dbbox()
        copy = layout.create_cell(cell.name)
        copy.copy_tree(cell)
        shift = db.DTrans(x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(copy.cell_index(), shift))
        label = db.DText(cell.name, db.DTrans(x + box.width() / 2, box.height() + 6.0))
        label.size = 8.0
        top.shapes(layout.layer(63, 25)).insert(label)
        x += box.width() + GAP
    return layout


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("png", help="picture to write")
    parser.add_argument("gds", nargs="+", help="drawn blocks, in the order shown")
    parser.add_argument("--width", type=int, default=1400)
    args = parser.parse_args()

    layout = assemble(args.gds)
    combined = args.png + ".gds"
    layout.write(combined)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(combined, True)
    view.load_layer_props(os.path.join(KIT, "tech/sg13g2.lyp"))
    item = view.begin_layers()
    while not item.at_end():
        node = item.current()
        node.visible = (node.source_layer, node.source_datatype) not in HIDDEN
        item.next()
    view.max_hier()
    box = layout.top_cell().dbbox().enlarged(5.0, 5.0)
    view.zoom_box(box)
    height = int(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)
    os.remove(combined)


if __name__ == "__main__":
    main()
