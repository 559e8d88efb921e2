"""Blocks placed in lines, each terminal lifted to met4 and carried to a met3 trunk in a channel at the right."""

import dataclasses

import klayout.db as db

from ..tech import sky130 as tech
from . import GRID_NM, Box, Canvas, route, rule, via_point

PAD = 500           # met3 and met4 pad of a via3, nm
TRACK_PITCH = 700   # met4 tracks of one line: a pad and a wire beside it keep m4.2
SLOT_PITCH = 1000   # x places of the terminals of one line
TRUNK_PITCH = 800
EDGE = 300          # a terminal's via keeps this far inside its wire's ends


@dataclasses.dataclass
class Terminal:
    net: str
    layer: str      # "met1" or "met2": a wire to land on; "met4": a point already on met4
    box: Box


@dataclasses.dataclass
class Block:
    """A drawn piece of layout, its terminals and its extent, in its own coordinates."""

    canvas: object
    terminals: list
    extent: Box = None
    name: str = None
    tap: str = None     # the kind of its guard ring, "p" or "n", where it holds devices
    placed: Box = None  # its extent where place() put it

    def __post_init__(self):
        self.extent = self.extent or self.canvas.extent


def rise(canvas, layer, x, y):
    """From a met1 strap or a met2 bus at (x, y) to a met3 pad, with the least metal the vias need."""
    cut1, cut2 = rule("via.1a"), rule("via2.1a")
    if layer == "met1":
        canvas.rect("via", Box(x - cut1 // 2, y - cut1 // 2, x + cut1 // 2 + cut1 % 2, y + cut1 // 2 + cut1 % 2))
        canvas.rect("met1", Box(x - cut1 // 2 - rule("via.5a"), y - cut1 // 2 - rule("via.4a"),
                                x + cut1 // 2 + rule("via.5a"), y + cut1 // 2 + rule("via.4a")))
    elif layer != "met2":
        raise ValueError(f"a terminal on {layer} cannot rise to met3 here")
    half_x = max(cut2 // 2 + rule("via2.5"), cut1 // 2 + rule("m2.5"))
    half_y = max(cut2 // 2 + rule("via2.4"), cut1 // 2 + rule("m2.4"))
    canvas.rect("met2", Box(x - half_x, y - half_y, x + half_x, y + half_y))
    canvas.rect("via2", Box(x - cut2 // 2, y - cut2 // 2, x + cut2 // 2, y + cut2 // 2))
    canvas.rect("met3", Box(x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2))


def place(canvas, lines, gap, origin=(0, 0)):
    """Places blocks line by line from the bottom, left to right, gap nm apart.

    Returns, line by line, the terminals moved to the canvas's coordinates and the line's band.
    """
    placed = []
    y = origin[1]
    for line in lines:
        x = origin[0]
        height = max(block.extent.height for block in line)
        terminals, band = [], None
        for block in line:
            dx, dy = x - block.extent.left, y - block.extent.bottom
            canvas.insert(block.canvas, dx, dy)
            moved = block.extent.moved(dx, dy)
            block.placed = moved
            band = moved if band is None else band.union(moved)
            terminals += [Terminal(one.net, one.layer, one.box.moved(dx, dy)) for one in block.terminals]
            x = moved.right + gap
        placed.append((terminals, band))
        y += height + gap
    return placed


def guarded(lines, gap):
    """Every block of the lines that sits in a ring, as placed: (name, the ring's tap, its box in um)."""
    canvas = Canvas(db.Layout(), "guarded")
    canvas.layout.dbu = tech.DBU
    place(canvas, lines, gap)
    return [(block.name, block.tap, [value / 1000 for value in (block.placed.left, block.placed.bottom, block.placed.right,
                                                                  block.placed.top)])
            for line in lines for block in line if block.tap]


def trunk_places(channel_x, nets, widths):
    """The centre of each net's trunk, left to right, with room for the via pads between them."""
    places, x, last = {}, channel_x, 0
    for net in nets:
        half = max(PAD, widths.get(net, rule("m3.1"))) // 2
        x += last + (rule("m3.2") if places else 0) + half
        x = -(-x // (2 * GRID_NM)) * (2 * GRID_NM)
        places[net] = x
        last = half
    return places


def shared_columns(placed, nets):
    """Nets in order, gathered into trunk columns: a net joins the first column whose nets reach none of its lines."""
    lines = {net: [k for k, (terminals, _) in enumerate(placed) if any(one.net == net for one in terminals)] for net in nets}
    columns = []
    for net in nets:
        if not lines[net]:
            columns.append([net])
            continue
        low, high = min(lines[net]), max(lines[net])
        for column in columns:
            if all(lines[other] and (max(lines[other]) < low or high < min(lines[other])) for other in column):
                column.append(net)
                break
        else:
            columns.append([net])
    return columns


def route_lines(canvas, placed, channel_x, nets, widths=None, margin=0, slot_pitch=SLOT_PITCH, shared_risers=False,
                shared_trunks=False):
    """Lifts every terminal to met4 on a track of its line and carries it right to its net's trunk.

    nets gives the trunks' order from the left, widths the width of any trunk wider than met3's
    least, margin how far a line's tracks may reach beyond its blocks. Terminals of one net in a
    line share a track. With shared_trunks, nets whose lines do not overlap take one column,
    one trunk above the other. Returns {net: trunk box} on met3.
    """
    widths = widths or {}
    if shared_trunks:
        columns = shared_columns(placed, nets)
        places = trunk_places(channel_x, [column[0] for column in columns],
                              {column[0]: max(widths.get(net, rule("m3.1")) for net in column) for column in columns})
        trunk_x = {net: places[column[0]] for column in columns for net in column}
    else:
        trunk_x = trunk_places(channel_x, nets, widths)
    reach = {net: [] for net in nets}

    for terminals, band in placed:
        used_slots, used_tracks, own_tracks = [], [], {}
        tracks = list(range(band.bottom - margin + TRACK_PITCH // 2, band.top + margin - TRACK_PITCH // 2 + 1, TRACK_PITCH))
        fixed = [one for one in terminals if one.layer == "met4"]
        for one in fixed:
            used_tracks.append(one.box.center_y)
        landing = sorted((one for one in terminals if one.layer != "met4"), key=lambda one: one.box.width)
        for one in fixed:
            _carry(canvas, one.net, one.box.center_x, one.box.center_y, trunk_x, reach)
        for one in landing:
            if one.net not in trunk_x:
                raise ValueError(f"terminal of net {one.net} has no trunk")
            y = one.box.center_y // GRID_NM * GRID_NM
            if one.net in own_tracks:
                track = own_tracks[one.net]
            else:
                open_tracks = [t for t in tracks if all(abs(t - other) >= TRACK_PITCH for other in used_tracks)]
                if not open_tracks:
                    raise ValueError(f"line at {band} has no free met4 track for the {one.net} terminal")
                track = min(open_tracks, key=lambda value: abs(value - y))
                own_tracks[one.net] = track
                used_tracks.append(track)
            span = (min(y, track) - PAD, max(y, track) + PAD)

            # a place along the wire whose met3 riser meets no other riser of the line; a wire
            # too short for the edge margins is lifted at its centre, where the riser's own pad encloses the via
            low, high = one.box.left + EDGE, one.box.right - EDGE
            grid = range(-(-band.left // slot_pitch) * slot_pitch, band.right + 1, slot_pitch)
            candidates = [x for x in grid if low <= x <= high] or [one.box.center_x // GRID_NM * GRID_NM]
            def clear(x):
                # with shared_risers, risers of one net may overlap, but never stand a gap apart
                return not any(abs(x - other) < slot_pitch and span[0] < top and bottom < span[1]
                               and not (shared_risers and net == one.net and abs(x - other) < PAD)
                               for other, bottom, top, net in used_slots)

            free = [x for x in candidates if clear(x)]
            if not free and low <= high:
                # off the coarse grid, where a short wire has no free grid place
                free = [x for x in range(-(-low // (10 * GRID_NM)) * 10 * GRID_NM, high + 1, 10 * GRID_NM) if clear(x)]
            if not free:
                raise ValueError(f"no free place to lift the {one.net} terminal at {one.box}")
            x = min(free, key=lambda value: abs(value - one.box.center_x))
            used_slots.append((x, *span, one.net))
            rise(canvas, one.layer, x, y)
            if track != y:
                route(canvas, "met3", [(x, y), (x, track)], PAD)
            via_point(canvas, x, track, "met3", "met4", PAD)
            _carry(canvas, one.net, x, track, trunk_x, reach)

    trunks = {}
    for net, ys in reach.items():
        if not ys:
            continue
        width = widths.get(net, rule("m3.1"))
        top, bottom = max(ys), min(ys)
        trunks[net] = canvas.rect("met3", Box(trunk_x[net] - width // 2, bottom - PAD // 2, trunk_x[net] + width // 2, top + PAD // 2))
    return trunks


def _carry(canvas, net, x, y, trunk_x, reach):
    route(canvas, "met4", [(x, y), (trunk_x[net], y)])
    via_point(canvas, trunk_x[net], y, "met3", "met4", PAD)
    reach[net].append(y)
