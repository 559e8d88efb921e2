# deliberate test bug: deletes the tap of the guard ring around the devices of one built cell,
# so the ring rule check must report the ring missing. Run only on a copy of the build.
import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
tap = layout.find_layer(65, 44)
for cell in layout.each_cell():
    cell.shapes(tap).clear()
options = db.SaveLayoutOptions()
options.gds2_write_timestamps = False
layout.write(path, options)
print(f"deleted every tap shape of {path}")
