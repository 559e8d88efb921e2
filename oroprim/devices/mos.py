import dataclasses

from ..draw import Box, cut_row, nm, rule
from ..tech import sky130 as tech


@dataclasses.dataclass(frozen=True)
class MosRow:
    """Where a drawn row of fingers lies: its diffusion, its gates and its source/drain columns."""

    diffusion: Box
    fingers: list
    columns: list
    pitch: int

    @property
    def width(self):
        return self.diffusion.width


def check_size(device, w, l):
    """Refuses a channel that the kit's models do not cover, before anything is drawn."""
    if device not in tech.DEVICES:
        raise ValueError(f"device {device!r} is not drawn by this library; it draws {', '.join(tech.DEVICES)}")
    limits = tech.DEVICES[device]
    if w < limits["min_w"] - 1e-9:
        raise ValueError(f"{device}: finger width {w} um is below the kit's minimum of {limits['min_w']} um")
    if l < limits["min_l"] - 1e-9:
        raise ValueError(f"{device}: length {l} um is below the kit's minimum of {limits['min_l']} um")
    if nm(w) != round(w * 1000) or nm(l) != round(l * 1000):
        raise ValueError(f"{device}: W {w} um and L {l} um must lie on the {tech.GRID} um grid")


def column_width():
    """Source/drain width between two gates: a contact with its gate spacing, and the end overhang."""
    inner = rule("licon.1") + 2 * rule("licon.11")
    end = rule("licon.1") + rule("licon.11") + rule("licon.5c")
    width = max(inner, end, rule("poly.7"))
    return -(-width // 10) * 10  # even, so the contact sits on the grid at its centre


def endcap():
    """Poly beyond the diffusion: the end-cap rule, but never a field piece narrower than poly.1a."""
    return max(rule("poly.8"), rule("poly.1a"))


def draw_row(canvas, device, w, l, fingers, x=0, y=0, top=None, bottom=None, m1_span=None):
    """Draws fingers gates side by side on one diffusion strip, with every column contacted to met1.

    top and bottom give, finger by finger, how far the poly reaches beyond the
    diffusion (in nm); the default is the end cap. m1_span widens the met1 of
    every column to a range of y, for buses that lie beyond the diffusion.
    """
    check_size(device, w, l)
    kind = tech.DEVICES[device]["kind"]
    width, length = nm(w), nm(l)
    sd = column_width()
    pitch = length + sd
    diffusion = Box(x, y, x + sd + fingers * pitch, y + width)
    canvas.rect("diff", diffusion)
    canvas.rect("nsdm" if kind == "n" else "psdm", diffusion.grow(rule("nsd.5a")))
    for implant in tech.DEVICES[device]["implants"]:
        canvas.rect(implant, diffusion.grow(rule("lvtn.4b")))

    top = top or [endcap()] * fingers
    bottom = bottom or [endcap()] * fingers
    gates = []
    for k in range(fingers):
        left = x + sd + k * pitch
        gates.append(canvas.rect("poly", Box(left, y - bottom[k], left + length, y + width + top[k])))

    columns = []
    cut, overhang = rule("licon.1"), rule("li.5")
    for k in range(fingers + 1):
        left = x + k * pitch
        middle = left + sd // 2
        inner = Box(middle - cut // 2, y + rule("licon.5c"), middle - cut // 2 + cut, y + width - rule("licon.5c"))
        licons = cut_row(canvas, "licon", inner, cut, rule("licon.2"))
        strip = Box(inner.left, licons[0].bottom - overhang, inner.right, licons[-1].top + overhang)
        canvas.rect("li", strip)
        mcons = cut_row(canvas, "mcon", strip, rule("ct.1"), rule("ct.2"))
        half = rule("via.1a") // 2 + rule("via.4a")
        metal = Box(middle - half, mcons[0].bottom - rule("m1.5"), middle + half, mcons[-1].top + rule("m1.5"))
        # a pad over one contact falls short of m1.6, so it is lengthened along the column
        short = -(-round(tech.rule("m1.6") * 1e6) // metal.width) - metal.height
        if short > 0:
            metal = metal.grow(0, nm(short / 2000))
        if m1_span:
            metal = metal.union(Box(metal.left, m1_span[0], metal.right, m1_span[1]))
        columns.append(canvas.rect("met1", metal))
    return MosRow(diffusion, gates, columns, pitch)
