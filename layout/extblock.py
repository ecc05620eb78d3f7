"""Add EXTBlock over every rppd that Magic wrote, in place."""

import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
psd = layout.layer(14, 0)
block = layout.layer(111, 0)
count = 0
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        cell.shapes(block).insert(db.Region(cell.shapes(psd)).merged())
        count += 1
layout.write(path)
print(f"extblock: {count} rppd cells in {path}")
