import dataclasses

from ..draw import Box, cut_row, nm, rule


@dataclasses.dataclass(frozen=True)
class MimUnit:
    capm: Box        # the top plate
    plate: Box       # the met3 bottom plate, with its tab for the via2 row below the capm
    tab: Box         # where the via2 row lies, inside the plate and clear of the capm


def unit_size_check(size):
    if size < 1.0 - 1e-9 or nm(size) != round(size * 1000):
        raise ValueError(f"MiM unit of {size} um: capm.1 needs at least 1 um, on the 0.005 um grid")


def tab_height():
    """Plate below the capm: the via2 clearance, one via2 and met3's enclosure of it."""
    return rule("capm.8") + rule("via2.1a") + rule("via2.5")


def draw_unit(canvas, size, x, y):
    """One cap_mim_m3_1 of size by size um with its lower left capm corner at (x, y)."""
    side = nm(size)
    capm = canvas.rect("capm", Box(x, y, x + side, y + side))
    enclosure = rule("capm.3")
    plate = canvas.rect("met3", Box(x - enclosure, y - tab_height(), x + side + enclosure, y + side + enclosure))
    tab = Box(plate.left, plate.bottom, plate.right, y - rule("capm.8"))
    return MimUnit(capm, plate, tab)


def top_contacts(canvas, unit, left, right):
    """via3 cuts on the capm between left and right, covered by met4 on that span."""
    margin = rule("capm.4")
    cut = rule("via3.1")
    column = Box(left, unit.capm.bottom + margin, right, unit.capm.top - margin)
    middle = (left + right) // 2 // 5 * 5
    cut_row(canvas, "via3", Box(middle - cut // 2, column.bottom, middle - cut // 2 + cut, column.top), cut, rule("via3.2"))


def bottom_contact(canvas, unit, x):
    """One via2 cut in the plate's tab at x, met2 below it left to the caller."""
    cut = rule("via2.1a")
    top = unit.tab.top
    return canvas.rect("via2", Box(x - cut // 2, top - cut, x - cut // 2 + cut, top))


def draw_block(canvas, size, rows, columns, x=0, y=0):
    """rows by columns cap_mim_m3_1 units of size um on one shared met3 bottom plate, their top
    plates joined by one met4 plate through a column of via3 on each. Returns both plates."""
    unit_size_check(size)
    side = nm(size)
    pitch = side + rule("capm.2a")
    capms = [canvas.rect("capm", Box(x + c * pitch, y + r * pitch, x + c * pitch + side, y + r * pitch + side))
             for r in range(rows) for c in range(columns)]
    span = Box(x, y, x + columns * pitch - rule("capm.2a"), y + rows * pitch - rule("capm.2a"))
    plate = canvas.rect("met3", span.grow(rule("capm.3")))
    cut = rule("via3.1")
    for capm in capms:
        middle = capm.center_x // 5 * 5
        inner = capm.grow(-rule("capm.4"))
        for offset in (-side // 4 // 5 * 5, side // 4 // 5 * 5):
            cut_row(canvas, "via3", Box(middle + offset - cut // 2, inner.bottom, middle + offset - cut // 2 + cut, inner.top),
                    cut, rule("via3.2"))
    top = canvas.rect("met4", span)
    return plate, top
