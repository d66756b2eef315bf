#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_layout.py   PNG of a drawn cell from its GDS
# ------------------------------------------------------------------------------

import sys

import klayout.db as db
import klayout.lay as lay

# layer        gds     colour     dither
LAYERS = [
    ("NWell",   (31, 0),  0x268c6c, 5),
    ("Activ",   (1, 0),   0x00d000, 1),
    ("GatPoly", (5, 0),   0xd00000, 1),
    ("Cont",    (6, 0),   0xffffff, 0),
    ("Metal1",  (8, 0),   0x39bfff, 2),
    ("Metal2",  (10, 0),  0xc8c800, 3),
    ("Metal3",  (30, 0),  0xd000d0, 4),
    ("Metal4",  (50, 0),  0xff8000, 6),
    ("Metal5",  (67, 0),  0x8000ff, 7),
]


def main():
    gds, png = sys.argv[1], sys.argv[2]
    cell = sys.argv[3] if len(sys.argv) > 3 else None
    width = int(sys.argv[4]) if len(sys.argv) > 4 else 2400

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    top = layout.cell(cell) if cell else layout.top_cell()
    view.select_cell(top.cell_index(), 0)
    view.max_hier()

    # layers
    view.clear_layers()
    for name, (number, datatype), colour, dither in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)

    box = top.dbbox()
    view.zoom_box(box.enlarged(0.5, 0.5))
    height = max(200, int(width * box.height() / box.width()) + 20)
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
