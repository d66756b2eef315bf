#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_layout.py   PNG of a drawn cell from its GDS
# ------------------------------------------------------------------------------

import argparse
import struct

import klayout.db as db
import klayout.lay as lay

# layer        gds       colour     dither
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


def arguments():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell")
    parser.add_argument("--width", type=int, default=1500)
    parser.add_argument("--bands", type=int, default=1)
    return parser.parse_args()


def main():
    args = arguments()
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    layout = view.cellview(index).layout()
    top = layout.cell(args.cell) if args.cell else layout.top_cell()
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

    # A long row is cut into bands that are stacked in one picture.
    box = top.dbbox().enlarged(0.5, 0.5)
    step = box.width() / args.bands
    height = max(40, int(args.width * box.height() / step))
    data = b""
    for band in range(args.bands):
        left = box.left + band * step
        target = db.DBox(left, box.bottom, left + step, box.top)
        pixels = view.get_pixels_with_options(args.width, height, 1, 1, 0.0, target)
        data += pixels.to_bytes()[8:]
    header = struct.pack("<II", args.width, height * args.bands)
    lay.PixelBuffer.from_bytes(header + data).write_png(args.png)


if __name__ == "__main__":
    main()
