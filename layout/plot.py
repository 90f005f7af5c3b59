#!/usr/bin/env python3
# ==============================================================================
# plot.py  picture of a layout from its GDS
# ==============================================================================

import argparse
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# layer, colour, stipple (0 solid, 1 hollow, 5 sparse hatch)
SHOWN = [
    ("31/0",  0x9ad0ff, 5, "NWell"),
    ("1/0",   0x30b030, 0, "Activ"),
    ("5/0",   0xd02020, 0, "GatPoly"),
    ("128/0", 0xb08000, 0, "PolyRes"),
    ("8/0",   0x3050ff, 5, "Metal1"),
    ("10/0",  0xff50ff, 5, "Metal2"),
    ("30/0",  0x00c0c0, 5, "Metal3"),
    ("50/0",  0xff8000, 5, "Metal4"),
    ("67/0",  0x808080, 5, "Metal5"),
    ("36/0",  0x000000, 1, "MIM"),
    ("126/0", 0xa000a0, 1, "TopMetal1"),
    ("*/25",  0x000000, 1, "labels"),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?", default="build/layout/sspd.gds")
    parser.add_argument("png", nargs="?", default="doc/plots/sspd_layout.png")
    parser.add_argument("--cell", help="cell to draw, by default the single top cell")
    parser.add_argument("--height", type=int, default=1400)
    args = parser.parse_args()

    # flat copy that keeps only the port labels, not the texts inside the PCells
    layout = db.Layout()
    layout.read(args.gds)
    cell = layout.cell(args.cell) if args.cell else layout.top_cell()
    if cell is None:
        raise SystemExit(f"plot.py: no cell {args.cell} in {args.gds}")
    cell.flatten(True)
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != 25:
            texts = [shape for shape in cell.shapes(index).each(db.Shapes.STexts)]
            for shape in texts:
                cell.shapes(index).erase(shape)

    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.max_hier()
    for spec, colour, stipple, name in SHOWN:
        props = lay.LayerPropertiesNode()
        props.source = spec
        props.name = name
        props.fill_color = props.frame_color = colour
        props.dither_pattern = stipple
        props.width = 1
        view.insert_layer(view.end_layers(), props)
    for option, value in (("background-color", "#ffffff"), ("text-color", "#000000"),
                          ("text-font", "0"), ("default-text-size", "0.7")):
        view.set_config(option, value)
    box = cell.dbbox().enlarged(2, 2)
    width = int(args.height * box.width() / box.height())
    view.resize(width, args.height)
    view.zoom_box(box)
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(args.png, width, args.height)


if __name__ == "__main__":
    main()
