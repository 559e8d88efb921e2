import dataclasses
import math

import hdl21 as h
import klayout.db as db

from ..devices import mim
from ..devices.taps import draw_tap_ring
from ..draw import Box, Canvas, nm, rule, via_stack
from ..tech import sky130 as tech
from .netlist import mim_device

DUMMY = "sub"


@dataclasses.dataclass(frozen=True)
class Group:
    name: str        # the bottom plate's net
    units: int
    top: str         # the top plate's net, which several groups may share


@dataclasses.dataclass(frozen=True)
class CapArrayParams:
    unit: float = 4.0                      # capm side, um
    groups: tuple = (
        Group("a", 16, "ta"),
        Group("b", 16, "tb"),
        Group("t0", 1, "ta"),
        Group("t1", 2, "ta"),
        Group("t2", 4, "ta"),
    )
    rows: int = 0                          # of the inner grid; 0 takes the smallest odd square
    columns: int = 0
    clearance: float = 1.0                 # from the routing to the ring, um

    def __post_init__(self):
        mim.unit_size_check(self.unit)
        names = [group.name for group in self.groups]
        if not self.groups or len(set(names)) != len(names):
            raise ValueError("the groups need names of their own, and there must be at least one")
        for group in self.groups:
            if not isinstance(group.units, int) or group.units < 1:
                raise ValueError(f"group {group.name}: {group.units!r} units cannot be placed")
            if group.name == DUMMY or group.top == DUMMY or group.name == group.top:
                raise ValueError(f"group {group.name}: its plates need nets of their own, apart from {DUMMY}")
        tops = {group.top for group in self.groups}
        if tops & set(names):
            raise ValueError("a net cannot be both a top plate and a bottom plate")
        rows, columns = self.grid
        if rows * columns < self.total:
            raise ValueError(f"{self.total} units do not fit a grid of {rows} by {columns}")
        try:
            self.placement()
        except ValueError as error:
            side = self.least_square()[0]
            raise ValueError(f"{error}; the smallest odd square that holds them is {side} by {side}, "
                             "which rows and columns at 0 choose") from None
        if len(self.bottoms) + 1 > self.track_room("bottom") or len(self.tops) + 1 > self.track_room("top"):
            raise ValueError("the unit is too small for one routing track of every net over each column")

    @property
    def total(self):
        return sum(group.units for group in self.groups)

    @property
    def grid(self):
        if self.rows and self.columns:
            return self.rows, self.columns
        return self.least_square()

    def least_square(self):
        """The smallest odd square on which every group finds its mirrored pairs.

        Each odd unit beside the centre leaves its mirror cell without a partner, so several odd
        groups may need a square larger than the units alone fill.
        """
        side = math.ceil(math.sqrt(self.total))
        side += 1 - side % 2
        while True:
            try:
                place(self.groups, side, side)
                return side, side
            except ValueError:
                side += 2

    @property
    def tops(self):
        return list(dict.fromkeys(group.top for group in self.groups))

    @property
    def bottoms(self):
        return [group.name for group in self.groups]

    @property
    def ports(self):
        return self.tops + self.bottoms + [DUMMY]

    def track_room(self, side):
        span = nm(self.unit) + (2 * rule("capm.3") if side == "bottom" else -2 * rule("capm.4"))
        pitch = BOTTOM_PITCH if side == "bottom" else TOP_PITCH
        return (span - TRACK_MARGIN) // pitch

    def placement(self):
        """{(row, column): group name} over the inner grid, with a ring of dummies around it."""
        return place(self.groups, *self.grid)


BOTTOM_WIDTH, BOTTOM_PITCH = 300, 600     # met2 tracks under a column
TOP_WIDTH, TOP_PITCH = 400, 700           # met4 tracks over a column
TRACK_MARGIN = 200


def place(groups, rows, columns):
    """Point-symmetric placement: units go in pairs mirrored about the centre, nearest first.

    Pairs are dealt to the groups in turn by how far each lags behind its share, so every group
    spreads out from the centre. An odd unit takes the centre, or the free cell nearest it, so a
    group's centroid lies within one grid step of the centre.
    """
    cells = sorted(((r, c) for r in range(rows) for c in range(columns)),
                   key=lambda cell: ((cell[0] - (rows - 1) / 2) ** 2 + (cell[1] - (columns - 1) / 2) ** 2, cell))
    placed = {}
    odd = [group for group in groups if group.units % 2]
    for group in odd:
        cell = next(cell for cell in cells if cell not in placed)
        placed[cell] = group.name
    pairs = []
    for cell in cells:
        twin = (rows - 1 - cell[0], columns - 1 - cell[1])
        if cell not in placed and twin not in placed and cell != twin and (twin, cell) not in pairs:
            pairs.append((cell, twin))
    wanted = {group.name: group.units // 2 for group in groups}
    given = dict.fromkeys(wanted, 0)
    total = sum(wanted.values())
    for step, pair in enumerate(pairs[:total]):
        behind = {name: wanted[name] * (step + 1) / total - given[name] for name in wanted if given[name] < wanted[name]}
        name = max(behind, key=lambda key: (behind[key], -list(wanted).index(key)))
        given[name] += 1
        for cell in pair:
            placed[cell] = name
    if sum(given.values()) < total:
        raise ValueError(f"the grid of {rows} by {columns} has too few mirrored pairs for the units")
    return placed


def netlist(params, name="cap_array"):
    """One kit MiM for each drawn unit, top plate first; dummies have both plates on sub."""
    module = h.Module(name=name)
    for port in params.ports:
        module.add(h.Port(name=port))
    rows, columns = params.grid
    placed = params.placement()
    tops = {group.name: group.top for group in params.groups}
    device = mim_device(params.unit, params.unit)
    for r in range(-1, rows + 1):
        for c in range(-1, columns + 1):
            owner = placed.get((r, c))
            top, bottom = (tops[owner], owner) if owner else (DUMMY, DUMMY)
            module.add(device(c0=getattr(module, top), c1=getattr(module, bottom)), name=f"c{r + 1}_{c + 1}")
    return module


def layout(params, name="cap_array", library=None):
    library = library or db.Layout()
    library.dbu = tech.DBU
    canvas = Canvas(library, name)
    rows, columns = params.grid
    placed = params.placement()
    tops = {group.name: group.top for group in params.groups}
    side = nm(params.unit)
    pitch_x = side + 2 * rule("capm.3") + rule("capm.2b")
    pitch_y = side + rule("capm.3") + mim.tab_height() + rule("capm.2b")
    pitch_x, pitch_y = -(-pitch_x // 10) * 10, -(-pitch_y // 10) * 10

    # units, the dummy ring included
    units = {}
    for r in range(-1, rows + 1):
        for c in range(-1, columns + 1):
            units[r, c] = mim.draw_unit(canvas, params.unit, (c + 1) * pitch_x, (r + 1) * pitch_y)
    owner = {cell: placed.get(cell, DUMMY) for cell in units}

    bottom_nets = params.bottoms + [DUMMY]
    top_nets = params.tops + [DUMMY]
    low = units[-1, -1].plate.bottom
    high = units[rows, -1].plate.top

    # bus rows outside the array: bottom nets on met1 below, top nets on met3 above
    bus = rule("m3.1") + 100
    below = {net: low - nm(1.0) - (k + 1) * (bus + 300) for k, net in enumerate(bottom_nets)}
    above = {net: high + rule("capm.11") + 200 + k * (bus + 300) for k, net in enumerate(top_nets)}

    left = units[-1, -1].plate.left - nm(1.0)
    right = units[-1, columns].plate.right + nm(1.0)
    buses_below = {net: canvas.rect("met1", Box(left, y, right, y + bus)) for net, y in below.items()}
    buses_above = {net: canvas.rect("met3", Box(left, y, right, y + bus)) for net, y in above.items()}

    for c in range(-1, columns + 1):
        column = [units[r, c] for r in range(-1, rows + 1)]
        nets_here = [owner[r, c] for r in range(-1, rows + 1)]

        # bottom plates: a met2 track for each net of the column, under the plates
        for k, net in enumerate([net for net in bottom_nets if net in nets_here]):
            x = column[0].plate.left + TRACK_MARGIN // 2 + k * BOTTOM_PITCH + BOTTOM_WIDTH // 2
            x = x // 5 * 5
            highest = max(r for r in range(-1, rows + 1) if owner[r, c] == net)
            top_y = units[highest, c].tab.top + rule("via2.5")
            bottom_y = below[net]
            canvas.rect("met2", Box(x - BOTTOM_WIDTH // 2, bottom_y, x + BOTTOM_WIDTH // 2, top_y))
            for r in range(-1, rows + 1):
                if owner[r, c] == net:
                    mim.bottom_contact(canvas, units[r, c], x)
            half = rule("via.1a") // 2
            canvas.rect("via", Box(x - half, bottom_y + bus // 2 - half, x + half, bottom_y + bus // 2 + half))

        # top plates: a met4 track for each net of the column, over the capms
        for k, net in enumerate([net for net in top_nets if net in {tops.get(one, DUMMY) for one in nets_here}]):
            x0 = column[0].capm.left + rule("capm.4") + k * TOP_PITCH
            x0 = x0 // 5 * 5
            lowest = min(r for r in range(-1, rows + 1) if tops.get(owner[r, c], DUMMY) == net)
            y_bus = above[net]
            canvas.rect("met4", Box(x0, units[lowest, c].capm.bottom + rule("capm.4") - rule("m4.3"), x0 + TOP_WIDTH, y_bus + bus))
            for r in range(-1, rows + 1):
                if tops.get(owner[r, c], DUMMY) == net:
                    mim.top_contacts(canvas, units[r, c], x0, x0 + TOP_WIDTH)
            half = rule("via3.1") // 2
            middle = (x0 + TOP_WIDTH // 2) // 5 * 5
            canvas.rect("via3", Box(middle - half, y_bus + bus // 2 - half, middle + half, y_bus + bus // 2 + half))

    # ring, tied to the dummies' buses
    inner = canvas.extent.grow(nm(params.clearance))
    outer = draw_tap_ring(canvas, "p", inner)
    sub_low = buses_below[DUMMY]
    canvas.rect("met1", Box(inner.left, sub_low.bottom, sub_low.left, sub_low.top))
    sub_high = buses_above[DUMMY]
    canvas.rect("met3", Box(outer.left, sub_high.bottom, sub_high.left, sub_high.top))
    via_stack(canvas, Box(outer.left, sub_high.bottom, inner.left, sub_high.top), "met1", "met3")

    for net in params.tops:
        canvas.pin(net, "met3", buses_above[net])
    for net in params.bottoms:
        canvas.pin(net, "met1", buses_below[net])
    canvas.pin(DUMMY, "met1", Box(outer.left, outer.bottom, outer.right, inner.bottom))
    return canvas


def centroid_offsets(placement, rows, columns):
    """{group: distance of its centroid from the grid's centre, in grid steps}."""
    if rows < 1 or columns < 1:
        raise ValueError("the grid has no cell")
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    cells = {}
    for (r, c), name in placement.items():
        if not (0 <= r < rows and 0 <= c < columns):
            raise ValueError(f"cell {(r, c)} of {name} lies outside the {rows} by {columns} grid")
        cells.setdefault(name, []).append((r, c))
    if not cells:
        raise ValueError("the placement holds no unit")
    offsets = {}
    for name, places in cells.items():
        row = sum(r for r, _ in places) / len(places)
        column = sum(c for _, c in places) / len(places)
        offsets[name] = math.hypot(row - centre[0], column - centre[1])
    return offsets


def check_centroids(placement, rows, columns, limit=1.0):
    """Fails unless every group's centroid lies within limit grid steps of the centre. Returns the worst."""
    offsets = centroid_offsets(placement, rows, columns)
    worst = max(offsets, key=lambda name: (offsets[name], name))
    if offsets[worst] > limit + 1e-9:
        raise ValueError(f"group {worst} has its centroid {offsets[worst]:.3f} grid steps from the centre, more than {limit}")
    return worst, offsets[worst]


def read_grid(text):
    """A placement written as rows of names, the top row first, with -- for an empty cell."""
    lines = [line.split() for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not lines:
        raise ValueError("the grid text holds no row")
    if len({len(line) for line in lines}) != 1:
        raise ValueError("the rows of the grid text differ in length")
    rows, columns = len(lines), len(lines[0])
    placement = {}
    for k, line in enumerate(lines):
        for c, name in enumerate(line):
            if name != "--":
                placement[rows - 1 - k, c] = name
    return placement, rows, columns
