# writes two copies of the built ring_dnw for the deep n-well study: one without its n-well
# ring, and one without the n-well ring and the n-tap ring, keeping the deep n-well and the device
import pathlib

import klayout.db as db

from oroprim.draw import write_gds

folder = pathlib.Path("build/study/gds")
folder.mkdir(parents=True, exist_ok=True)

layout = db.Layout()
layout.read("build/gds/ring_dnw.gds")
cell = layout.cell("ring_dnw")
cell.shapes(layout.find_layer(64, 20)).clear()
layout.rename_cell(cell.cell_index(), "ring_dnw_nowell")
write_gds(layout, folder / "ring_dnw_nowell.gds")

# the n-tap ring lies wholly outside this box around the p-tap ring, and nothing else does but the deep n-well
hole = db.Box(-1040, -1190, 1770, 2730)
for index in layout.layer_indexes():
    info = layout.get_info(index)
    if (info.layer, info.datatype) == (64, 18):
        continue
    shapes = cell.shapes(index)
    for shape in list(shapes.each()):
        if not shape.bbox().inside(hole):
            shapes.erase(shape)
layout.rename_cell(cell.cell_index(), "ring_dnw_bare")
write_gds(layout, folder / "ring_dnw_bare.gds")
print("wrote build/study/gds/ring_dnw_nowell.gds and ring_dnw_bare.gds")
