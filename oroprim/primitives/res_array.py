import dataclasses

import hdl21 as h
import klayout.db as db

from ..devices import resistor
from ..devices.taps import draw_tap_ring
from ..draw import Box, Canvas, nm, rule
from ..tech import sky130 as tech
from .netlist import poly_resistor


def spacing():
    """Between two segments: side-by-side slots of licon.2c, less the poly's enclosure of each."""
    return max(rule("licon.2c") - 2 * rule("licon.8a"), rule("poly.2"), rule("li.3"), rule("m1.2"))


def least_clearance():
    """From the urpm marker to the ring: poly.9 to the tap, and psdm spacing or nothing between the implants."""
    to_tap = tech.rule("poly.9") - tech.rule("rpm.3")
    to_implant = tech.rule("psdm.1") + tech.rule("rpm.4") + tech.rule("nsd.5a") - tech.rule("rpm.3")
    return round(max(to_tap, to_implant), 6)


@dataclasses.dataclass(frozen=True)
class ResArrayParams:
    w: float = 5.73             # each segment, um
    l: float = 16.0             # each segment's body, um
    segments: int = 16
    taps: tuple = (8,)          # segments between end a and each tap
    dummies: int = 1            # dummy segments at each end, both heads on the ring
    clearance: float = 0.5      # from the urpm marker to the ring, um

    def __post_init__(self):
        if not isinstance(self.segments, int) or self.segments < 1:
            raise ValueError(f"{self.segments!r} segments: a string needs at least one")
        for tap in self.taps:
            if not isinstance(tap, int) or not 0 < tap < self.segments:
                raise ValueError(f"tap {tap!r} lies outside the string: a tap sits between two of the {self.segments} segments, at 1 to {self.segments - 1}")
        if list(self.taps) != sorted(set(self.taps)):
            raise ValueError(f"taps {list(self.taps)} must be distinct and in increasing order")
        if not isinstance(self.dummies, int) or self.dummies < 1:
            raise ValueError("a string needs at least one dummy segment at each end")
        if self.clearance < least_clearance() - 1e-9:
            raise ValueError(f"clearance {self.clearance} um is below the {least_clearance():g} um that poly.9 and the psdm spacing need")
        resistor.check_size(self.w, self.l)

    @property
    def ports(self):
        return ["a"] + [f"t{tap}" for tap in self.taps] + ["b", "sub"]

    def node(self, k):
        """The net k segments from end a."""
        if k == 0:
            return "a"
        if k == self.segments:
            return "b"
        return f"t{k}" if k in self.taps else f"n{k}"

    def order(self):
        """The segment index of every drawn segment from left to right, None for a dummy."""
        return [None] * self.dummies + list(range(self.segments)) + [None] * self.dummies


def netlist(params, name="res_array"):
    """The string as an Hdl21 module, one kit device for each drawn segment, dummies included."""
    module = h.Module(name=name)
    for port in params.ports:
        module.add(h.Port(name=port))
    for k in range(1, params.segments):
        if params.node(k) not in params.ports:
            module.add(h.Signal(name=params.node(k)))
    for k, index in enumerate(params.order()):
        if index is None:
            ends = ("sub", "sub")
        else:
            ends = (params.node(index), params.node(index + 1))
        device = poly_resistor(params.w, params.l)
        module.add(device(r0=getattr(module, ends[0]), r1=getattr(module, ends[1]), sub=module.sub), name=f"r{k}")
    return module


def layout(params, name="res_array", library=None, contact_pitch=None):
    """Segments side by side in one row, in series through straps that alternate between the lower and upper heads."""
    library = library or db.Layout()
    library.dbu = tech.DBU
    canvas = Canvas(library, name, contact_pitch)
    pitch = nm(params.w) + spacing()
    drawn = [resistor.draw_segment(canvas, params.w, params.l, x=k * pitch) for k in range(len(params.order()))]
    span = drawn[0].poly.union(drawn[-1].poly)
    resistor.draw_implants(canvas, span)
    active = [segment for segment, index in zip(drawn, params.order()) if index is not None]

    # net k lies on the lower heads when k is even and on the upper heads when it is odd, so the straps alternate
    places = {}
    for k in range(params.segments + 1):
        heads = [active[index].heads[k % 2] for index in (k - 1, k) if 0 <= index < params.segments]
        places[k] = heads[0].union(heads[-1])
        if len(heads) == 2:
            canvas.rect("li", places[k])
            canvas.rect("met1", places[k])

    # ring, with the dummies' heads tied to it on li and met1
    inner = canvas.extent.grow(nm(params.clearance))
    outer = draw_tap_ring(canvas, "p", inner)
    for group, edge in ((drawn[:params.dummies], inner.left), (drawn[-params.dummies:], inner.right)):
        for end in (0, 1):
            first, last = group[0].heads[end], group[-1].heads[end]
            tie = first.union(last).union(Box(edge, first.bottom, edge, first.top))
            canvas.rect("li", tie)
            canvas.rect("met1", tie)

    # pins in the order of the .subckt line
    canvas.pin("a", "met1", places[0])
    for tap in params.taps:
        canvas.pin(f"t{tap}", "met1", places[tap])
    canvas.pin("b", "met1", places[params.segments])
    canvas.pin("sub", "met1", Box(outer.left, outer.bottom, outer.right, inner.bottom))
    return canvas
