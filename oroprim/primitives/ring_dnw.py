import dataclasses

import hdl21 as h

from ..devices.taps import RING_WIDTH, draw_tap_ring, ring_sides
from ..draw import nm, rule, snap
from ..tech import sky130 as tech
from . import ring

PORTS = ["d", "g", "s", "b", "dnw"]


@dataclasses.dataclass(frozen=True)
class DnwRingParams:
    width: float = RING_WIDTH   # each tap ring, um
    clearance: float = 0.5      # from the enclosed device to the p-tap ring, um
    device: str = "nfet_01v8"   # the device the reference cell holds in the isolated p-well
    w: float = 1.0
    l: float = 0.15

    def __post_init__(self):
        if self.device not in tech.DEVICES or tech.DEVICES[self.device]["kind"] != "n":
            raise ValueError(f"the isolated p-well holds n-devices, not {self.device}")
        self.inner()

    def inner(self):
        """The p-tap ring of the isolated p-well, with its device, as the p-tap ring primitive draws it."""
        return ring.RingParams(width=self.width, clearance=self.clearance, device=self.device, w=self.w, l=self.l)

    @property
    def well_width(self):
        """The n-well ring: it must reach far enough inside the deep n-well and beyond it, and hold its tap."""
        return max(rule("nwell.6") + rule("nwell.5a"), nm(self.width) + 2 * rule("difftap.10"))


def netlist(params, name="ring_dnw"):
    """The enclosed device as in ring_ptap, with the deep n-well's port last."""
    module = ring.netlist(params.inner(), name)
    module.add(h.Port(name="dnw"))
    return module


def layout(params, name="ring_dnw", library=None):
    """The device in its p-tap ring, which is the isolated p-well's contact, inside a deep n-well
    whose edge lies under a closed n-well ring with an n-tap ring."""
    canvas = ring.layout(params.inner(), name, library)
    hole = canvas.extent.grow(rule("difftap.11"))
    width = params.well_width
    for side in ring_sides(hole, width):
        canvas.rect("nwell", side)
    deep = canvas.rect("dnwell", hole.grow(rule("nwell.6")))
    if min(deep.width, deep.height) < rule("dnwell.1"):
        raise ValueError(f"the deep n-well of {deep.width} nm by {deep.height} nm is narrower than dnwell.1")

    tap = nm(params.width)
    inner = hole.grow(snap((width - tap) // 2))
    draw_tap_ring(canvas, "n", inner, params.width)
    canvas.pin("dnw", "met1", ring_sides(inner, tap)[0])
    return canvas
