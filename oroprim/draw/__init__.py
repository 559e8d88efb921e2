"""Shapes, contacts, via stacks and pin labels on klayout.db, in nanometres on the 5 nm grid."""

import contextlib
import dataclasses

import klayout.db as db

from ..tech import sky130 as tech

GRID_NM = round(tech.GRID * 1000)


def nm(microns):
    """A rule or size in um as whole nanometres, rounded up to the grid."""
    value = round(microns * 1000, 6)
    return int(-(-value // GRID_NM) * GRID_NM)


def rule(name):
    return nm(tech.rule(name))


def snap(value):
    """Rounds a coordinate down to the grid."""
    return int(value // GRID_NM * GRID_NM)


@dataclasses.dataclass(frozen=True)
class Box:
    left: int
    bottom: int
    right: int
    top: int

    def __post_init__(self):
        if self.right < self.left or self.top < self.bottom:
            raise ValueError(f"box {self} has a negative size")
        for value in (self.left, self.bottom, self.right, self.top):
            if value % GRID_NM:
                raise ValueError(f"box {self} is off the {GRID_NM} nm grid")

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom

    @property
    def center_x(self):
        return (self.left + self.right) // 2

    @property
    def center_y(self):
        return (self.bottom + self.top) // 2

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.left - dx, self.bottom - dy, self.right + dx, self.top + dy)

    def union(self, other):
        return Box(min(self.left, other.left), min(self.bottom, other.bottom),
                   max(self.right, other.right), max(self.top, other.top))

    def moved(self, dx, dy):
        return Box(self.left + dx, self.bottom + dy, self.right + dx, self.top + dy)

    def to_db(self):
        return db.Box(self.left, self.bottom, self.right, self.top)


@dataclasses.dataclass(eq=False)
class Group:
    extent: Box = None


@dataclasses.dataclass
class Pin:
    name: str
    layer: str
    box: Box


class Canvas:
    """One cell being drawn, with its ports in the order they were labelled.

    contact_pitch (nm) spreads the cuts of every contact row drawn on the canvas to at most one
    per pitch. A wide block drawn with dense contacts extracts into a resistor mesh too large to
    simulate, and the contacts' own resistance stays small beside the devices'.
    """

    def __init__(self, layout, name, contact_pitch=None):
        self.layout = layout
        self.contact_pitch = contact_pitch
        self.cell = layout.create_cell(name)
        self.pins = []
        self.extent = None
        self.groups = []

    def layer(self, name, table=None):
        number, datatype = (table or tech.LAYERS)[name]
        return self.layout.layer(number, datatype)

    def rect(self, name, box):
        if box.width <= 0 or box.height <= 0:
            raise ValueError(f"empty {name} shape at {box}")
        self.cell.shapes(self.layer(name)).insert(box.to_db())
        if name not in ("nsdm", "psdm", "npc", "lvtn", "nwell"):
            self.extent = box if self.extent is None else self.extent.union(box)
            for group in self.groups:
                group.extent = box if group.extent is None else group.extent.union(box)
        return box

    def insert(self, other, dx, dy):
        """Copies every shape of another canvas in flat, moved by dx and dy.

        Its pin shapes and labels are left out. Returns the pins' boxes, moved, by port name.
        """
        marks = set(tech.PINS.values()) | set(tech.LABELS.values())
        for index in other.layout.layer_indexes():
            info = other.layout.get_info(index)
            if (info.layer, info.datatype) in marks:
                continue
            name = next((key for key, value in tech.LAYERS.items() if value == (info.layer, info.datatype)), None)
            if name is None:
                raise ValueError(f"layer {info.layer}/{info.datatype} of {other.cell.name} is no drawing layer")
            for shape in other.cell.shapes(index).each():
                box = shape.bbox()
                if not shape.is_box():
                    raise ValueError(f"{other.cell.name} holds a shape that is not a box")
                self.rect(name, Box(box.left, box.bottom, box.right, box.top).moved(dx, dy))
        return {pin.name: pin.box.moved(dx, dy) for pin in other.pins}

    def reach(self, name, box):
        """The bounding box of the drawn metal on layer name that touches box, merged into one wire."""
        region = db.Region(self.cell.shapes(self.layer(name))).merged()
        touching = region.interacting(db.Region(box.to_db()))
        if touching.is_empty():
            raise ValueError(f"no {name} shape touches {box}")
        if touching.count() > 1:
            raise ValueError(f"{box} touches {touching.count()} separate {name} shapes")
        found = touching.bbox()
        return Box(found.left, found.bottom, found.right, found.top)

    @contextlib.contextmanager
    def group(self):
        """Collects the extent of what is drawn inside the block, apart from the rest of the cell."""
        group = Group()
        self.groups.append(group)
        try:
            yield group
        finally:
            self.groups.remove(group)

    def pin(self, name, layer, box):
        """Labels a port on metal. The port's place in the .subckt order is stored as GDS property 1."""
        if name not in self.ports:
            self.pins.append(Pin(name, layer, box))
        index = self.ports.index(name)
        properties = self.layout.properties_id([[1, index]])
        self.cell.shapes(self.layer(layer, tech.PINS)).insert(box.to_db())
        text = db.Text(name, db.Trans(box.center_x, box.center_y))
        self.cell.shapes(self.layer(layer, tech.LABELS)).insert(text, properties)

    @property
    def ports(self):
        return [pin.name for pin in self.pins]


def cut_row(canvas, cut, box, size, space, along="y"):
    """Cuts of one size spread evenly along a box that is one cut wide. Returns their boxes."""
    if canvas.contact_pitch:
        space = max(space, canvas.contact_pitch - size)
    length = box.height if along == "y" else box.width
    count = max(1, (length + space) // (size + space))
    if length < size:
        raise ValueError(f"{cut} row in {box} is shorter than one cut")
    gap = (length - count * size) // (count - 1) if count > 1 else 0
    gap = gap // GRID_NM * GRID_NM
    used = count * size + (count - 1) * gap
    start = (box.bottom if along == "y" else box.left) + (length - used) // 2 // GRID_NM * GRID_NM
    boxes = []
    for k in range(count):
        offset = start + k * (size + gap)
        if along == "y":
            boxes.append(canvas.rect(cut, Box(box.center_x - size // 2, offset, box.center_x + size // 2 + size % 2, offset + size)))
        else:
            boxes.append(canvas.rect(cut, Box(offset, box.center_y - size // 2, offset + size, box.center_y + size // 2 + size % 2)))
    return boxes


def cut_grid(canvas, cut, box, size, space):
    """Cuts of one size in an even grid that fills a box. Returns their boxes."""
    columns = max(1, (box.width + space) // (size + space))
    rows = max(1, (box.height + space) // (size + space))
    if box.width < size or box.height < size:
        raise ValueError(f"{cut} grid in {box} is smaller than one cut")
    used_x = columns * size + (columns - 1) * space
    used_y = rows * size + (rows - 1) * space
    x0 = box.left + snap((box.width - used_x) // 2)
    y0 = box.bottom + snap((box.height - used_y) // 2)
    boxes = []
    for i in range(columns):
        for j in range(rows):
            x, y = x0 + i * (size + space), y0 + j * (size + space)
            boxes.append(canvas.rect(cut, Box(x, y, x + size, y + size)))
    return boxes


VIAS = {
    # lower metal, upper metal, cut size, cut space, lower and upper enclosure
    "mcon": ("li", "met1", "ct.1", "ct.2", None, "m1.5"),
    "via": ("met1", "met2", "via.1a", "via.2", "via.5a", "m2.5"),
    "via2": ("met2", "met3", "via2.1a", "via2.2", "via2.5", "m3.4"),
    "via3": ("met3", "met4", "via3.1", "via3.2", "via3.5", "m4.3"),
}
STACK = ["li", "met1", "met2", "met3", "met4"]


def via(canvas, cut, box):
    """Fills box with cuts of one via layer and covers them on both metals.

    The larger enclosure of each metal is kept on every side, so the cuts sit
    inside box shrunk by it and the metals cover box itself.
    """
    lower, upper, size, space, lower_enclosure, upper_enclosure = VIAS[cut]
    margin = max(rule(name) for name in (lower_enclosure, upper_enclosure) if name)
    cuts = cut_grid(canvas, cut, box.grow(-margin), rule(size), rule(space))
    span = cuts[0]
    for one in cuts[1:]:
        span = span.union(one)
    for metal, enclosure in ((lower, lower_enclosure), (upper, upper_enclosure)):
        canvas.rect(metal, box.union(span.grow(rule(enclosure) if enclosure else 0)))
    return cuts


def via_stack(canvas, box, low, high):
    """Connects metal low to metal high inside box, one via layer at a time."""
    cuts = {("li", "met1"): "mcon", ("met1", "met2"): "via", ("met2", "met3"): "via2", ("met3", "met4"): "via3"}
    first, last = STACK.index(low), STACK.index(high)
    for lower, upper in zip(STACK[first:last], STACK[first + 1:last + 1]):
        via(canvas, cuts[lower, upper], box)


def write_gds(layout, path):
    """Writes a GDS that is byte-identical from one build to the next."""
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.gds2_write_cell_properties = False
    options.gds2_write_file_properties = False
    layout.write(str(path), options)


# default route widths in nm, each an even multiple of the grid so a centre line stays on it
ROUTE_WIDTH = {"li": 170, "met1": 200, "met2": 200, "met3": 300, "met4": 300}


def route(canvas, layer, points, width=None):
    """A Manhattan wire through points (x, y) in nm, each segment a box reaching half a width past its ends."""
    width = width or ROUTE_WIDTH[layer]
    if width % (2 * GRID_NM):
        raise ValueError(f"route width {width} nm is not an even multiple of the {GRID_NM} nm grid")
    if len(points) < 2:
        raise ValueError("a route needs at least two points")
    half = width // 2
    boxes = []
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 != x1 and y0 != y1:
            raise ValueError(f"route segment from {(x0, y0)} to {(x1, y1)} is neither horizontal nor vertical")
        boxes.append(canvas.rect(layer, Box(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)))
    return boxes


def via_point(canvas, x, y, low, high, side=500):
    """A via stack from metal low to metal high, centred on (x, y), on a square of side nm."""
    half = side // 2
    if half % GRID_NM or x % GRID_NM or y % GRID_NM:
        raise ValueError(f"via stack at {(x, y)} of side {side} nm is off the {GRID_NM} nm grid")
    box = Box(x - half, y - half, x + half, y + half)
    via_stack(canvas, box, low, high)
    return box
