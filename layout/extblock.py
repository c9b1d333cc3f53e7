# ----------------------------------------------------------------------
# extblock.py  add EXTBlock over Magic's rppd bodies
# ----------------------------------------------------------------------
# Magic writes rppd without EXTBlock (111/0), which the kit's LVS deck
# needs to see the resistor. The block is drawn over the resistor's
# SalBlock, as the kit's own rppd cell draws it.
import sys

import klayout.db as db

SALBLOCK = (28, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

source, target = sys.argv[1], sys.argv[2]
# a leaf drawn without resistors says so, and is copied with a check
none_expected = sys.argv[3:] == ["--no-resistors"]
if sys.argv[3:] and not none_expected:
    sys.exit(f"extblock: unknown arguments {sys.argv[3:]}")
layout = db.Layout()
layout.read(source)
salblock = layout.layer(*SALBLOCK)
polyres = layout.layer(*POLYRES)
extblock = layout.layer(*EXTBLOCK)

added = 0
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(polyres))
    if bodies.is_empty():
        continue
    blocks = db.Region(cell.shapes(salblock)).interacting(bodies)
    cell.shapes(extblock).insert(blocks)
    added += blocks.count()

if none_expected:
    if added:
        sys.exit(f"extblock: {added} resistor bodies in {source}, drawn as a leaf without resistors")
    layout.write(target)
    print(f"extblock: no resistor body in {source}, copied")
    sys.exit(0)
if added == 0:
    sys.exit(f"extblock: no rppd body in {source}")
layout.write(target)
print(f"extblock: {added} resistor bodies blocked, one for each cell that holds one")
