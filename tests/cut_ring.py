"""Copy a ring's GDS with two slots cut through every layer, one through each side."""

import sys

import klayout.db as db

SLOT_UM = 1.0


def cut(source, target, keep=()):
    """Write target and return the slots; layers in keep, as (layer, datatype), stay whole."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    top.flatten(True)

    # slots across the left and right sides at mid-height
    box = top.bbox()
    middle = box.center()
    half = round(SLOT_UM / layout.dbu / 2)
    slots = [db.Box(box.left, middle.y - half, middle.x, middle.y + half),
             db.Box(middle.x, middle.y - half, box.right, middle.y + half)]

    for layer in layout.layer_indexes():
        info = layout.get_info(layer)
        if (info.layer, info.datatype) in keep:
            continue
        shapes = top.shapes(layer)
        kept = db.Region(shapes) - db.Region(slots)
        texts = [shape.text for shape in shapes.each(db.Shapes.STexts)
                 if not any(slot.contains(db.Point(shape.text.x, shape.text.y)) for slot in slots)]
        shapes.clear()
        shapes.insert(kept)
        for text in texts:
            shapes.insert(text)
    layout.write(str(target))
    return slots


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 tests/cut_ring.py RING.gds CUT.gds")
    cut(sys.argv[1], sys.argv[2])
