# nSD and EXTBlock over rhigh resistors

import os
import sys
import tempfile

import klayout.db as db

ACTIVE = (1, 0)
NSD = (7, 0)
PSD = (14, 0)
EXTBLOCK = (111, 0)
POLY_RES = (128, 0)


def fail(message):
    print("rhigh: " + " ".join(str(message).split()), file=sys.stderr)
    sys.exit(1)


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def where(layout, polygon):
    box = polygon.bbox().to_dtype(layout.dbu)
    return f"({box.left:g}, {box.bottom:g})"


if len(sys.argv) != 2:
    print("usage: $PYTHON_EXE scripts/rhigh_layers.py FILE.gds", file=sys.stderr)
    sys.exit(2)
path = sys.argv[1]

# Read the layout
if not os.path.isfile(path):
    fail(f"no GDS file {path}")
try:
    with open(path, "rb") as stream:
        header = stream.read(4)
except OSError as problem:
    fail(f"{path} can't be read: {problem.strerror}")
# KLayout also reads CIF, DXF and other text formats, so a text file could
# pass as a layout. Check the GDS HEADER record first to refuse those.
if header != b"\x00\x06\x00\x02":
    fail(f"{path} is not a GDS file")
layout = db.Layout()
try:
    layout.read(path)
except RuntimeError as problem:
    fail(f"{path} can't be read: {problem}")

# Take the single top cell
tops = layout.top_cells()
if not tops:
    fail(f"{path} has no top cell")
if len(tops) > 1:
    names = ", ".join(cell.name for cell in tops)
    fail(f"{path} has {len(tops)} top cells ({names}) and one is needed")
top = tops[0]

# Find the bodies and their pSD
# Magic writes rppd resistors the same way as rhigh, on PolyRes with pSD and
# without nSD. wo draws no rppd, so every PolyRes body is taken as rhigh.
bodies = shapes(layout, top, POLY_RES)
if bodies.is_empty():
    print(f"rhigh: no rhigh body in {top.name}, left unchanged")
    sys.exit(0)
implant = shapes(layout, top, PSD)
for body in bodies.each():
    if implant.overlapping(db.Region(body)).is_empty():
        fail(f"the rhigh body at {where(layout, body)} in {top.name} has no pSD over it")
pieces = implant.overlapping(bodies)

# Refuse pSD shared with a device
devices = pieces.overlapping(shapes(layout, top, ACTIVE))
if not devices.is_empty():
    piece = next(devices.each())
    fail(f"the pSD of the rhigh body near {where(layout, piece)} in {top.name} also covers Activ,"
         " so nSD over it would reach a transistor")

# Add the pieces on nSD and EXTBlock
for layer in (NSD, EXTBLOCK):
    index = layout.layer(*layer)
    region = db.Region(top.shapes(index)) + pieces
    region.merge()
    top.shapes(index).clear()
    top.shapes(index).insert(region)

# Write back in place
folder = os.path.dirname(os.path.abspath(path))
handle, temporary = tempfile.mkstemp(suffix=".gds", dir=folder)
os.close(handle)
try:
    layout.write(temporary)
    os.chmod(temporary, os.stat(path).st_mode & 0o7777)
    os.replace(temporary, path)
except (RuntimeError, OSError) as problem:
    if os.path.exists(temporary):
        os.remove(temporary)
    fail(f"{path} can't be written: {problem}")

# Report the bodies
count = bodies.count()
noun = "body" if count == 1 else "bodies"
print(f"rhigh: {count} {noun} in {top.name}, nSD and EXTBlock added")
