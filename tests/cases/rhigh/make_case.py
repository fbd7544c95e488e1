# GDS cases for the rhigh layer step

import sys

import klayout.db as db

ACTIVE = (1, 0)
GATE_POLY = (5, 0)
METAL1 = (8, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
POLY_RES = (128, 0)


def box(layout, cell, layer, left, bottom, right, top):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))


# Body on PolyRes with GatPoly heads and SalBlock, as Magic writes it
def resistor(layout, cell, x, implant=True):
    box(layout, cell, POLY_RES, x, 0.43, x + 0.5, 5.43)
    box(layout, cell, GATE_POLY, x, 0.0, x + 0.5, 0.43)
    box(layout, cell, GATE_POLY, x, 5.43, x + 0.5, 5.86)
    box(layout, cell, SALBLOCK, x - 0.2, 0.43, x + 0.7, 5.43)
    if implant:
        box(layout, cell, PSD, x - 0.18, -0.18, x + 0.68, 6.04)


def make(case):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(case)
    if case == "plain":
        box(layout, top, ACTIVE, 0.0, 0.0, 1.0, 0.5)
        box(layout, top, GATE_POLY, 0.4, -0.2, 0.6, 0.7)
        box(layout, top, METAL1, 0.0, 1.0, 1.0, 1.2)
    elif case == "two":
        # Place the second body in a subcell to need the flattened view
        resistor(layout, top, 0.0)
        child = layout.create_cell("rhigh_one")
        resistor(layout, child, 0.0)
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(3.0, 0.0)))
    elif case == "no_psd":
        resistor(layout, top, 0.0, implant=False)
        box(layout, top, PSD, 3.0, 0.0, 4.0, 1.0)
    elif case == "psd_on_activ":
        resistor(layout, top, 0.0)
        box(layout, top, ACTIVE, 0.7, 1.0, 1.5, 1.5)
        box(layout, top, PSD, 0.5, 0.8, 1.7, 1.7)
    elif case == "two_tops":
        box(layout, top, ACTIVE, 0.0, 0.0, 1.0, 0.5)
        other = layout.create_cell("other")
        box(layout, other, ACTIVE, 0.0, 0.0, 1.0, 0.5)
    else:
        sys.exit(f"make_case: unknown case {case}")
    return layout


# Pieces, area and bounding box of every layer in database units, flattened
# from the top cell
def dump(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    rows = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(top.begin_shapes_rec(index))
        region.merge()
        if not region.is_empty():
            rows.append((info.layer, info.datatype, region.count(), region.area(), region.bbox()))
    for layer, datatype, count, area, bounds in sorted(rows):
        print(f"{layer}/{datatype} {count} {area} {bounds}")


if len(sys.argv) != 3:
    sys.exit("usage: make_case.py CASE OUT.gds | make_case.py --dump FILE.gds")
if sys.argv[1] == "--dump":
    dump(sys.argv[2])
else:
    make(sys.argv[1]).write(sys.argv[2])
