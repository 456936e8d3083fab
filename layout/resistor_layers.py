"""Resistor marker layers for the core GDS"""

import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)

source, target = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(source)

# Copy the pSD of every rhigh onto nSD and EXTBlock, which Magic does not write
count = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rhigh"):
        continue
    region = db.Region(cell.shapes(layout.layer(*PSD)))
    if region.is_empty():
        sys.exit(f"{cell.name} has no pSD to copy")
    for layer in (NSD, EXTBLOCK):
        cell.shapes(layout.layer(*layer)).insert(region)
    count += 1
if count == 0:
    sys.exit(f"no rhigh cell in {source}")

layout.write(target)
print(f"added nSD and EXTBlock to {count} rhigh cells in {target}")
