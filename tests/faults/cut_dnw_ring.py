# deliberate test bug: cuts a gap 1.2 um tall across the left side of the n-tap ring of a built
# ring_dnw, so the ring rule check must report the deep n-well's ring missing. Run only on a copy.
import sys

import klayout.db as db

from oroprim.draw import write_gds
from oroprim.tech import sky130 as tech

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
cell = layout.top_cell()
cell.flatten(True)


def region(name):
    return db.Region(cell.shapes(layout.layer(*tech.LAYERS[name])))


# the box runs from 0.5 um outside the ring's outer edge to 0.9 um inside it, at mid-height
ring = (region("tap") & region("nsdm") & region("nwell")).bbox()
if ring.empty():
    sys.exit(f"{path}: no n-tap ring to cut")
middle = ring.center().y
gap = db.Box(ring.left - 500, middle - 600, ring.left + 900, middle + 600)

# contacts touching the box go whole, to leave no slivers of them
for name in ("tap", "nsdm", "licon", "li", "mcon", "met1"):
    if name in ("licon", "mcon"):
        kept = region(name).not_interacting(db.Region(gap))
    else:
        kept = region(name) - db.Region(gap)
    shapes = cell.shapes(layout.layer(*tech.LAYERS[name]))
    shapes.clear()
    shapes.insert(kept)
write_gds(layout, path)
print(f"cut the n-tap ring of {cell.name} in {path} over {gap} nm")
