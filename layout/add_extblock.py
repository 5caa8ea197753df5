import sys

import klayout.db as db

# Magic writes rppd without EXTBlock (111/0), and Magic's own GDS reader then finds no resistor.
# EXTBlock goes on the resistor's pSD, as the kit's PCell draws it.
layout = db.Layout()
layout.read(sys.argv[1])
psd = layout.layer(14, 0)
polyres = layout.layer(128, 0)
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    resistors = db.Region(cell.shapes(polyres))
    if not resistors.is_empty():
        cell.shapes(extblock).insert(db.Region(cell.shapes(psd)).interacting(resistors))
layout.write(sys.argv[1])
