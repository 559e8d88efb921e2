import dataclasses

import hdl21 as h
import klayout.db as db

from ..devices import mos
from ..devices.taps import RING_WIDTH, draw_tap_ring
from ..draw import Box, Canvas, nm, rule, snap
from ..tech import sky130 as tech
from .netlist import finger, kit_device

PORTS = ["d", "g", "s", "b"]


@dataclasses.dataclass(frozen=True)
class RingParams:
    kind: str = "p"             # p-tap ring on the substrate
    width: float = RING_WIDTH   # um
    clearance: float = 0.5      # from the enclosed devices, um
    device: str = "nfet_01v8"   # the device the reference cell encloses
    w: float = 1.0
    l: float = 0.15

    def __post_init__(self):
        if self.kind != "p":
            raise ValueError(f"ring kind {self.kind!r}: this primitive draws the p-tap ring; the deep-n-well ring is ring_dnw")
        if tech.DEVICES[self.device]["kind"] != "n":
            raise ValueError(f"a p-tap ring encloses n-devices, not {self.device}")
        mos.check_size(self.device, self.w, self.l)
        if self.width < 0.29:
            raise ValueError(f"ring width {self.width} um is below the 0.29 um a tap contact needs")


def netlist(params, name="ring_ptap"):
    module = h.Module(name=name)
    for port in PORTS:
        module.add(h.Port(name=port))
    device = kit_device(params.device)(finger(params.w, params.l))
    module.add(device(d=module.d, g=module.g, s=module.s, b=module.b), name="m0")
    return module


def layout(params, name="ring_ptap", library=None):
    """One device with its gate contact, inside a closed p-tap ring that is its body."""
    library = library or db.Layout()
    library.dbu = tech.DBU
    canvas = Canvas(library, name)
    width = nm(params.w)
    cut = rule("licon.1")
    pad = cut + 2 * rule("licon.8a")
    gap = mos.endcap() + rule("poly.2")
    row = mos.draw_row(canvas, params.device, params.w, params.l, 1, top=[gap + pad])

    gate = row.fingers[0]
    poly = canvas.rect("poly", Box(snap(gate.center_x - pad // 2), width + gap, snap(gate.center_x - pad // 2) + pad, width + gap + pad))
    left = snap(poly.center_x - cut // 2)
    licon = canvas.rect("licon", Box(left, poly.bottom + rule("licon.8a"), left + cut, poly.bottom + rule("licon.8a") + cut))
    canvas.rect("npc", licon.grow(rule("licon.15")))
    canvas.rect("li", licon.grow(0, rule("li.5")))
    mcon = canvas.rect("mcon", licon)
    strap = canvas.rect("met1", mcon.grow(rule("m1.5")))

    inner = canvas.extent.grow(nm(params.clearance))
    outer = draw_tap_ring(canvas, "p", inner, params.width)

    canvas.pin("d", "met1", row.columns[1])
    canvas.pin("g", "met1", strap)
    canvas.pin("s", "met1", row.columns[0])
    canvas.pin("b", "met1", Box(outer.left, outer.bottom, outer.right, inner.bottom))
    return canvas


def enclose(canvas, params=RingParams()):
    """Draws a p-tap ring around everything the canvas holds. Returns the ring's inner and outer boxes."""
    inner = canvas.extent.grow(nm(params.clearance))
    return inner, draw_tap_ring(canvas, "p", inner, params.width)
