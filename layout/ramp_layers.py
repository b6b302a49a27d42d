"""Add the implant layers that Magic leaves out of its rhigh resistors.

Magic writes rhigh without nSD (7/0) and without EXTBlock (111/0). The
kit's PCell draws both over the same area as pSD, so each rhigh cell gets
copies of its own pSD shapes on those two layers.
"""

import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)

source, target = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(source)
psd = layout.layer(*PSD)
added = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rhigh"):
        continue
    region = db.Region(cell.shapes(psd)).merged()
    if region.is_empty():
        sys.exit(f"{cell.name} has no pSD to copy")
    for layer in (NSD, EXTBLOCK):
        cell.shapes(layout.layer(*layer)).insert(region)
    added += 1
if added == 0:
    sys.exit(f"no rhigh cell in {source}")
layout.write(target)
print(f"nSD and EXTBlock added to {added} rhigh cell(s)")
