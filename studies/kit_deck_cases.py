# ----------------------------------------------------------------------
# kit_deck_cases.py   Rule case layouts side by side in one GDS
# ----------------------------------------------------------------------

import sys

import klayout.db as db

TOP = "kit_deck_cases"

# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------


def place(target, top, path, x, y, square):
    case = db.Layout()
    case.read(path)
    tops = case.top_cells()
    if len(tops) != 1:
        sys.exit(f"{path}: {len(tops)} top cells, expected one")
    cell = tops[0]
    bounds = cell.dbbox()
    if bounds.empty():
        sys.exit(f"{path}: no shapes")
    if bounds.width() > square or bounds.height() > square:
        sys.exit(f"{path}: {bounds.width():.3f} by {bounds.height():.3f} um "
                 f"does not fit a square of {square:g} um")

    # Shapes go over in microns, so that a case written with another
    # database unit still lands on the same spot
    shift = db.DTrans(x - bounds.left, y - bounds.bottom)
    for index in case.layer_indexes():
        layer = target.layer(case.get_info(index))
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                polygon = shape.dpolygon.transformed(shapes.dtrans())
                top.shapes(layer).insert(polygon.transformed(shift))
            shapes.next()


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
#
# python3 studies/kit_deck_cases.py OUTPUT.gds SQUARE CASE.gds X Y ...
# moves each case so that its bounding box starts at X Y, flattened into
# the one top cell, and fails on a case wider or taller than SQUARE um.


def main(arguments):
    if len(arguments) < 5 or (len(arguments) - 2) % 3 != 0:
        sys.exit("usage: python3 studies/kit_deck_cases.py OUTPUT.gds SQUARE CASE.gds X Y ...")
    output = arguments[0]
    square = float(arguments[1])

    target = db.Layout()
    target.dbu = 0.001
    top = target.create_cell(TOP)
    entries = arguments[2:]
    for start in range(0, len(entries), 3):
        path, x, y = entries[start:start + 3]
        place(target, top, path, float(x), float(y), square)
    target.write(output)


if __name__ == "__main__":
    main(sys.argv[1:])
