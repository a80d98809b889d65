"""Floorplan picture of the regulator from its GDS and the floorplan.csv that the generator writes."""

import argparse
import csv
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, datatype, colour and dither pattern (0 solid, 1 hollow) of what the picture shows, each over the
# ones before it
LAYERS = [
    (64, 20, 0xc8e6c9, 0, "nwell"),
    (65, 44, 0x2e7d32, 0, "tap"),
    (70, 20, 0xffb74d, 0, "met3"),
    (89, 44, 0x80deea, 0, "capm"),
    (71, 20, 0x5d4037, 1, "met4"),
    (66, 20, 0xd32f2f, 0, "poly"),
]
OUTLINE = (1000, 0)   # a layer the kit does not use, for the parts' outlines and names


def read_parts(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or rows[0]["part"] != "ldo":
        raise ValueError(f"{path}: the first row must be the block ldo")
    return rows


def draw(gds, parts_csv, png, width):
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell("ldo")
    if top is None:
        raise ValueError(f"{gds} holds no cell ldo")
    parts = read_parts(parts_csv)
    block = top.bbox()
    unit = layout.dbu
    x0 = block.left * unit
    y0 = block.bottom * unit
    outline = layout.layer(*OUTLINE)
    for row in parts[1:]:
        box = db.DBox(float(row["x1_um"]) + x0, float(row["y1_um"]) + y0,
                      float(row["x2_um"]) + x0, float(row["y2_um"]) + y0)
        top.shapes(outline).insert(db.DPath([box.p1, db.DPoint(box.left, box.top), box.p2,
                                             db.DPoint(box.right, box.bottom), box.p1], 0.6))
        size = max(3.0, min(box.width() / (0.8 * len(row["part"])), 7.0))
        text = db.DText(row["part"], box.center().x, box.center().y)
        text.size = size
        text.halign = db.HAlign.HAlignCenter
        text.valign = db.VAlign.VAlignCenter
        top.shapes(outline).insert(text)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-font", "1")
    view.set_config("text-lazy-rendering", "false")
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.select_cell(view.cellview(index).layout().cell("ldo").cell_index(), index)
    for layer, datatype, colour, dither, name in LAYERS + [OUTLINE + (0x000000, 0, "parts")]:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        props.name = name
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    height = round(width * block.height() / block.width())
    view.save_image(png, width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wadrel.layout.picture")
    parser.add_argument("gds")
    parser.add_argument("parts", help="floorplan.csv of the generator")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=700)
    args = parser.parse_args(argv)
    try:
        draw(args.gds, args.parts, args.png, args.width)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"picture: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
