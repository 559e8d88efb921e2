import dataclasses

from ..draw import Box, cut_grid, nm, rule, via
from .taps import RING_WIDTH, draw_tap_ring

# emitter sides of the kit's pnp_05v5 models, in um, and of those the library draws.
# magic tells the models apart by the emitter area, 11.55 to 11.57 um2 for the 3.40 um one.
KIT_EMITTERS = (0.68, 3.40)
DRAWN_EMITTERS = (3.40,)


@dataclasses.dataclass(frozen=True)
class PnpUnit:
    emitter: Box
    base_inner: Box     # the base ring's inner edge
    base_outer: Box
    well: Box

    @property
    def base_top(self):
        """The base ring's upper side."""
        return Box(self.base_outer.left, self.base_inner.top, self.base_outer.right, self.base_outer.top)


def check_emitter(emitter):
    def among(sizes):
        return any(abs(emitter - size) < 1e-9 for size in sizes)

    drawn = " and ".join(f"{size:.2f} um" for size in DRAWN_EMITTERS)
    if not among(KIT_EMITTERS):
        kit = " and ".join(f"{size:.2f} um" for size in KIT_EMITTERS)
        raise ValueError(f"pnp emitter of {emitter} um: the kit models the pnp_05v5 only with emitters of {kit}")
    if not among(DRAWN_EMITTERS):
        raise ValueError(f"pnp emitter of {emitter} um: this library draws the pnp_05v5 only with an emitter of {drawn}")


def base_spacing():
    """Emitter to base tap: the diffusion spacing, room for both implants to end between them, and
    the wide-metal spacing, because the emitter's met1 and met2 cover it whole and are over 3 um wide."""
    return max(rule("difftap.3"), 2 * rule("nsd.5a"), rule("m1.3ab"), rule("m2.3ab"))


def well_side(emitter):
    return nm(emitter) + 2 * (base_spacing() + nm(RING_WIDTH) + rule("difftap.10"))


def draw_unit(canvas, x, y, emitter=3.40):
    """One vertical pnp with its emitter centred on (x, y): a p+ emitter, an n-tap base ring in
    the marked n-well, and the emitter brought up to met2. The collector is the substrate, so
    its p-tap is left to the caller."""
    check_emitter(emitter)
    half = nm(emitter) // 2
    box = Box(x - half, y - half, x + half, y + half)
    if box.width != nm(emitter):
        raise ValueError(f"emitter of {emitter} um cannot be centred on the grid")

    # emitter
    canvas.rect("diff", box)
    canvas.rect("psdm", box.grow(rule("nsd.5a")))
    cut_grid(canvas, "licon", box.grow(-rule("licon.5c")), rule("licon.1"), rule("licon.2"))
    via(canvas, "mcon", box)
    via(canvas, "via", box)

    # base
    inner = box.grow(base_spacing())
    outer = draw_tap_ring(canvas, "n", inner, RING_WIDTH)
    well = outer.grow(rule("difftap.10"))
    canvas.rect("nwell", well)
    canvas.rect("pnpid", well)
    return PnpUnit(box, inner, outer, well)
