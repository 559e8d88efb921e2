from ..draw import GRID_NM, Box, cut_row, nm, rule

RING_WIDTH = 0.41


def ring_sides(inner, width):
    """The four sides of a ring of the given width around inner, the left and right ones between the others."""
    outer = inner.grow(width)
    return [
        Box(outer.left, outer.bottom, outer.right, inner.bottom),
        Box(outer.left, inner.top, outer.right, outer.top),
        Box(outer.left, inner.bottom, inner.left, inner.top),
        Box(inner.right, inner.bottom, outer.right, inner.top),
    ]


def draw_tap_ring(canvas, kind, inner, width=RING_WIDTH, covered=()):
    """A closed ring of p-tap (kind "p") or n-tap (kind "n") around inner, contacted through li to met1.

    The implant covers the ring on both sides. Where the ring runs over a box of covered, the
    rings of blocks drawn there already, it takes no contacts of its own, and it keeps licon.2
    beyond licon.7 from them. Returns the ring's outer box.
    """
    width = nm(width)
    cut = rule("licon.1")
    if width < cut + 2 * rule("licon.5a"):
        raise ValueError(f"a tap ring of {width} nm is too narrow for a contact")
    implant = "psdm" if kind == "p" else "nsdm"
    outer = inner.grow(width)
    margin = rule("nsd.5a")
    for side in ring_sides(inner.grow(-margin), width + 2 * margin):
        canvas.rect(implant, side)
    sides = ring_sides(inner, width)
    for side in sides:
        canvas.rect("tap", side)
        canvas.rect("li", side)
        canvas.rect("met1", side)

    # contacts stay clear of the corners, so the rows of two sides never meet
    clear = rule("licon.7")
    for k, side in enumerate(sides):
        along = "x" if k < 2 else "y"
        if along == "x":
            row = Box(side.left + width + clear, side.center_y - cut // 2, side.right - width - clear, side.center_y - cut // 2 + cut)
        else:
            row = Box(side.center_x - cut // 2, side.bottom + clear, side.center_x - cut // 2 + cut, side.top - clear)
        for part in uncovered(row, along, covered):
            cut_row(canvas, "licon", part, cut, rule("licon.2"), along)
            cut_row(canvas, "mcon", part, rule("ct.1"), rule("ct.2"), along)
    return outer


def uncovered(row, along, covered):
    """The parts of a contact row that lie clear of every covered box, each long enough for a cut."""
    if not covered:
        return [row]
    low, high = (row.left, row.right) if along == "x" else (row.bottom, row.top)
    taken = sorted((box.left, box.right) if along == "x" else (box.bottom, box.top) for box in covered
                   if box.left < row.right and row.left < box.right and box.bottom < row.top and row.bottom < box.top)
    keep = rule("licon.7") + rule("licon.2")
    spans, start = [], low
    for begin, end in taken:
        if begin - keep > start:
            spans.append((start, begin - keep))
        start = max(start, end + keep)
    if high > start:
        spans.append((start, high))
    parts = []
    for begin, end in spans:
        begin, end = -(-begin // GRID_NM) * GRID_NM, end // GRID_NM * GRID_NM
        if end - begin < rule("licon.1"):
            continue
        parts.append(Box(begin, row.bottom, end, row.top) if along == "x" else Box(row.left, begin, row.right, end))
    return parts
