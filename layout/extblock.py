# ----------------------------------------------------------------------
# extblock.py  add EXTBlock and nSD over Magic's poly resistor bodies
# ----------------------------------------------------------------------
# Magic writes rppd and rhigh without EXTBlock (111/0), and rhigh without
# nSD (7/0), which the kit's LVS deck needs to see the resistor. The block
# is drawn over the resistor's SalBlock, as the kit's own cells draw it,
# and an rhigh gets nSD over its pSD. Magic names each generated resistor
# cell after its device (rppd_..., rhigh_...), which tells the two apart.
import sys

import klayout.db as db

SALBLOCK = (28, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
PSD = (14, 0)
NSD = (7, 0)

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
psd = layout.layer(*PSD)
nsd = layout.layer(*NSD)

added = 0
high = 0
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(polyres))
    if bodies.is_empty():
        continue
    blocks = db.Region(cell.shapes(salblock)).interacting(bodies)
    cell.shapes(extblock).insert(blocks)
    added += blocks.count()
    if cell.name.startswith("rhigh"):
        cell.shapes(nsd).insert(db.Region(cell.shapes(psd)).interacting(bodies))
        high += blocks.count()
    elif not cell.name.startswith("rppd"):
        sys.exit(f"extblock: resistor body in cell {cell.name}, neither rppd nor rhigh")

if none_expected:
    if added:
        sys.exit(f"extblock: {added} resistor bodies in {source}, drawn as a leaf without resistors")
    layout.write(target)
    print(f"extblock: no resistor body in {source}, copied")
    sys.exit(0)
if added == 0:
    sys.exit(f"extblock: no rppd or rhigh body in {source}")
layout.write(target)
print(f"extblock: {added} resistor bodies blocked ({high} rhigh with nSD), one for each cell that holds one")
