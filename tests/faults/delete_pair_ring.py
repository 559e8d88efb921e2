# deliberate test bug: deletes the tap of the ring around the OTA's input pair in a built ota
# GDS, so the ring rule check must report that ring missing. Run only on a copy of the build.
import sys
import tomllib

import klayout.db as db

from oroprim.draw import write_gds
from oroprim.tech import sky130 as tech

path = sys.argv[1]
groups = tomllib.loads(open("signoff/rings.toml").read())["group"]
box = next(group["box"] for group in groups if group["cell"] == "ota" and group["name"] == "pair")
area = db.Region(db.Box(*(round(value * 1000) for value in box)))

layout = db.Layout()
layout.read(path)
cell = layout.top_cell()
cell.flatten(True)
shapes = cell.shapes(layout.layer(*tech.LAYERS["tap"]))
kept = db.Region(shapes) - area
if kept.area() == db.Region(shapes).area():
    sys.exit(f"{path}: no tap inside the input pair's ring box {box}")
shapes.clear()
shapes.insert(kept)
write_gds(layout, path)
print(f"deleted the tap of the input pair's ring in {path}")
