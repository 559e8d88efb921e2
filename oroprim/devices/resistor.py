import dataclasses

from ..draw import Box, nm, rule, snap, via
from ..tech import sky130 as tech

# every width the kit models, with the rule that counts the slots in its head
WIDTHS = {"rpm.1b": "rpm.1g", "rpm.1c": "rpm.1h", "rpm.1d": "rpm.1i", "rpm.1e": "rpm.1j", "rpm.1f": "rpm.1k"}


@dataclasses.dataclass(frozen=True)
class Segment:
    """Where a drawn segment lies: its poly, its body under the marker and its two contacted heads."""

    poly: Box
    body: Box
    heads: tuple    # lower and upper, each the li and met1 over the slots


def widths():
    return [tech.rule(name) for name in WIDTHS]


def min_length():
    """Magic reads the body as the marker less licon.8a at each end, and holds it to the narrowest width."""
    return round(tech.rule("rpm.1b") + 2 * tech.rule("licon.8a"), 6)


def check_size(w, l):
    """Refuses a segment that the kit does not model, before anything is drawn."""
    if not any(abs(w - width) < 1e-9 for width in widths()):
        listed = ", ".join(f"{width:g}" for width in widths())
        raise ValueError(f"res_xhigh_po: width {w} um is not one of the kit's widths ({listed} um)")
    if l < min_length() - 1e-9:
        raise ValueError(f"res_xhigh_po: length {l} um is below the {min_length():g} um that Magic's width rule allows")
    if nm(l) != round(l * 1000):
        raise ValueError(f"res_xhigh_po: L {l} um must lie on the {tech.GRID} um grid")


def slots(w):
    """The number of slots in a head of width w, as the kit's rule for that width fixes it."""
    for width, count in WIDTHS.items():
        if abs(w - tech.rule(width)) < 1e-9:
            return int(tech.rule(count))
    raise ValueError(f"res_xhigh_po: width {w} um is not one of the kit's widths")


def head_length():
    """Poly beyond the body at each end: a slot and the poly's enclosure of it."""
    return rule("licon.1c") + rule("licon.8a")


def draw_segment(canvas, w, l, x=0, y=0):
    """Draws one res_xhigh_po segment with its body from (x, y), running up.

    The marker covers the body alone and ends where the slots begin. The
    implants and urpm are left to draw_implants, so a row of segments shares them.
    """
    check_size(w, l)
    width, length = nm(w), nm(l)
    end = head_length()
    poly = canvas.rect("poly", Box(x, y - end, x + width, y + length + end))
    body = canvas.rect("polyres", Box(x, y, x + width, y + length))

    # slots spread evenly over the head, each enclosed by licon.8a
    count, slot, margin = slots(w), rule("licon.1b"), rule("licon.8a")
    room = width - 2 * margin - count * slot
    gap = snap(room // (count - 1)) if count > 1 else 0
    if count > 1 and gap < rule("licon.2c"):
        raise ValueError(f"res_xhigh_po: {count} slots do not fit a head of {w} um")
    first = x + margin + snap((room - (count - 1) * gap) // 2)
    heads = []
    for bottom in (y - rule("licon.1c"), y + length):
        for k in range(count):
            left = first + k * (slot + gap)
            canvas.rect("licon", Box(left, bottom, left + slot, bottom + rule("licon.1c")))
        # li and met1 cover the whole head, which is where Magic reads the contact
        head = Box(x, bottom - rule("li.5"), x + width, bottom + rule("licon.1c") + rule("li.5"))
        via(canvas, "mcon", head)
        heads.append(head)
    return Segment(poly, body, tuple(heads))


def draw_implants(canvas, poly):
    """psdm, npc and urpm over the poly of one or more segments, each one rectangle."""
    canvas.rect("psdm", poly.grow(rule("rpm.4")))
    canvas.rect("npc", poly.grow(rule("rpm.5")))
    marker = poly.grow(rule("rpm.3"))
    short = rule("urpm.1a") - marker.width
    if short > 0:
        marker = marker.grow(-(-short // 10) * 5, 0)
    return canvas.rect("urpm", marker)
