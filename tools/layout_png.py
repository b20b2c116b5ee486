"""Draw a small picture of a GDS cell for the documents.

usage: layout_png.py GDS CELL PNG [WIDTH]

Needs the klayout Python module. Only the layers a reader of the floor plan
needs are shown: diffusion, poly, local interconnect, the five metals and the
MIM capacitor.
"""

import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer/datatype: diff, poly, li, met1..met5, capm
SHOWN = {(65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
         (71, 20), (72, 20), (89, 44)}


def main(argv):
    if len(argv) not in (4, 5):
        sys.exit(__doc__.strip())
    gds, cell, png = argv[1:4]
    width = int(argv[4]) if len(argv) == 5 else 1200
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    layout = view.cellview(0).layout()
    top = layout.cell(cell)
    if top is None:
        sys.exit(f"layout_png: no cell {cell} in {gds}")
    view.select_cell(top.cell_index(), 0)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        if (props.source_layer, props.source_datatype) not in SHOWN:
            props.visible = False
            view.set_layer_properties(layers, props)
        layers.next()
    view.zoom_fit()
    box = top.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv)
