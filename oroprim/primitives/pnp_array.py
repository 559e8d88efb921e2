import dataclasses

import hdl21 as h
import klayout.db as db

from ..devices import pnp
from ..devices.taps import RING_WIDTH, draw_tap_ring, ring_sides
from ..draw import Box, Canvas, cut_row, nm, rule, via
from ..tech import sky130 as tech
from .netlist import pnp_device


@dataclasses.dataclass(frozen=True)
class PnpArrayParams:
    emitter: float = 3.40       # emitter side, um
    side: int = 3               # units on each side of the square; the centre one is the single unit

    def __post_init__(self):
        pnp.check_emitter(self.emitter)
        if not isinstance(self.side, int) or self.side < 3 or self.side % 2 == 0:
            raise ValueError(f"{self.side!r} units a side: the array needs an odd count of at least 3, so that one unit stands in the centre")

    @property
    def ratio(self):
        return self.side * self.side - 1

    @property
    def ports(self):
        return ["e1", f"e{self.ratio}", "b", "c"]

    def net_of(self, row, column):
        middle = self.side // 2
        return "e1" if row == column == middle else f"e{self.ratio}"


def netlist(params, name="pnp_array"):
    """One kit device for every unit, the single unit first."""
    module = h.Module(name=name)
    for port in params.ports:
        module.add(h.Port(name=port))
    middle = params.side // 2
    places = [(middle, middle)] + [(row, column) for row in range(params.side) for column in range(params.side)
                                   if (row, column) != (middle, middle)]
    for k, (row, column) in enumerate(places):
        emitter = getattr(module, params.net_of(row, column))
        module.add(pnp_device()(c=module.c, b=module.b, e=emitter), name=f"q{k}")
    return module


def layout(params, name="pnp_array", library=None):
    """Units in a square on one pitch, each n-well apart by the well spacing, inside a p-tap grid
    that is the common collector. Emitters rise to met2 and met3, the bases join on met2."""
    library = library or db.Layout()
    library.dbu = tech.DBU
    canvas = Canvas(library, name)
    n, middle = params.side, params.side // 2
    pitch = pnp.well_side(params.emitter) + rule("nwell.2a")
    units = [[pnp.draw_unit(canvas, column * pitch, row * pitch, params.emitter) for column in range(n)] for row in range(n)]

    # collector ring and bars
    wells = units[0][0].well.union(units[-1][-1].well)
    inner = wells.grow(rule("difftap.11"))
    outer = draw_tap_ring(canvas, "p", inner, RING_WIDTH)
    bars = []
    for k in range(n - 1):
        left, right = units[0][k].well.right + rule("difftap.11"), units[0][k + 1].well.left - rule("difftap.11")
        bars.append(("y", Box(left, inner.bottom, right, inner.top), [(row[0].well.bottom, row[0].well.top) for row in units]))
        low, high = units[k][0].well.top + rule("difftap.11"), units[k + 1][0].well.bottom - rule("difftap.11")
        bars.append(("x", Box(inner.left, low, inner.right, high), [(unit.well.left, unit.well.right) for unit in units[0]]))
    cut, clear = rule("licon.1"), rule("licon.7")
    for along, bar, spans in bars:
        canvas.rect("psdm", bar.grow(rule("nsd.5a")))
        for layer in ("tap", "li", "met1"):
            canvas.rect(layer, bar)
        # contacts beside the wells only, clear of the crossings
        for start, end in spans:
            if along == "y":
                line = Box(bar.center_x - cut // 2, start + clear, bar.center_x - cut // 2 + cut, end - clear)
            else:
                line = Box(start + clear, bar.center_y - cut // 2, end - clear, bar.center_y - cut // 2 + cut)
            cut_row(canvas, "licon", line, cut, rule("licon.2"), along)
            cut_row(canvas, "mcon", line, rule("ct.1"), rule("ct.2"), along)

    # group emitters, on met2 rows and met3 columns
    group = f"e{params.ratio}"
    for row in range(n):
        if row != middle:
            first, last = units[row][0].emitter, units[row][-1].emitter
            canvas.rect("met2", first.union(last))
    columns = {}
    for column in range(n):
        if column == middle:
            continue
        for row in range(n):
            via(canvas, "via2", units[row][column].emitter)
        first, last = units[0][column].emitter, units[-1][column].emitter
        columns[column] = canvas.rect("met3", Box(first.left, outer.bottom, first.right, last.top))

    # single emitter
    centre = units[middle][middle].emitter
    via(canvas, "via2", centre)
    single = canvas.rect("met3", Box(centre.left, centre.bottom, centre.right, outer.top))

    # bases
    half = rule("via.1a") // 2
    ring = nm(RING_WIDTH)
    strips = []
    for row in units:
        top = row[0].base_top
        strips.append(canvas.rect("met2", Box(top.left, top.bottom, outer.right, top.top)))
        for unit in row:
            top = unit.base_top
            line = Box(top.left + ring + clear, top.center_y - half, top.right - ring - clear, top.center_y - half + rule("via.1a"))
            cut_row(canvas, "via", line, rule("via.1a"), rule("via.2"), along="x")
    bus = canvas.rect("met2", Box(outer.right - ring, strips[0].bottom, outer.right, strips[-1].top))

    canvas.pin("e1", "met3", single)
    canvas.pin(group, "met3", columns[0])
    canvas.pin("b", "met2", bus)
    canvas.pin("c", "met1", ring_sides(inner, ring)[0])
    return canvas
