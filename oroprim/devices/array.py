import dataclasses

from ..draw import Box, cut_row, nm, rule, snap
from ..tech import sky130 as tech
from . import mos
from .taps import draw_tap_ring


@dataclasses.dataclass
class MatchedRow:
    row: mos.MosRow
    straps: dict     # gate net: its met1 strap
    buses: dict      # column net: its met2 bus
    inner: Box       # the ring's inner edge
    outer: Box       # the ring's outer edge
    pads: list = dataclasses.field(default_factory=list)   # (side, licon) of the dummy gate pads

    def moved(self, dx, dy):
        return MatchedRow(self.row, {net: box.moved(dx, dy) for net, box in self.straps.items()},
                          {net: box.moved(dx, dy) for net, box in self.buses.items()},
                          self.inner and self.inner.moved(dx, dy), self.outer and self.outer.moved(dx, dy),
                          [(side, licon.moved(dx, dy)) for side, licon in self.pads])

    @property
    def body(self):
        """The ring's lower side, where the body pin is labelled."""
        return Box(self.outer.left, self.outer.bottom, self.outer.right, self.inner.bottom)


def draw_matched_row(canvas, device, w, l, gates, nets, top, bottom=None, buses=(), tied_up=(), clearance=0.5, x=0, ring=True,
                     bus_width=None):
    """Fingers of several devices on one diffusion strip, with gate bars, met2 buses and a ring.

    gates names each finger's gate net, "dummy" for a dummy (gate to the body); nets names every
    source/drain column. The gates of net top join a poly bar above the diffusion and those of
    net bottom one below it. Every column lands by one via on the met2 bus of its net, in the
    order buses gives from the bottom. Columns of a net in tied_up reach up to the top strap on
    met1 (a diode connection). The ring is a p-tap ring for n-devices and an n-tap ring in an
    n-well for p-devices. Without ring, the caller closes one ring around several rows.
    bus_width widens the buses (nm), so a via2 can land anywhere along them.
    """
    with canvas.group() as group:
        return _draw(canvas, group, device, w, l, gates, nets, top, bottom, buses, tied_up, clearance, x, ring, bus_width)


def close_ring(canvas, extent, kind, pads, clearance=0.5):
    """The ring around extent, with every dummy gate pad tied to it on li. Returns its inner and outer edges."""
    inner = extent.grow(nm(clearance))
    overhang = rule("li.5")
    for side, licon in pads:
        if side == "left":
            canvas.rect("li", Box(inner.left, licon.bottom - overhang, licon.right + overhang, licon.top + overhang))
        else:
            canvas.rect("li", Box(licon.left - overhang, licon.bottom - overhang, inner.right, licon.top + overhang))
    outer = draw_tap_ring(canvas, "p" if kind == "n" else "n", inner)
    if kind == "p":
        canvas.rect("nwell", outer.grow(rule("difftap.10")))
    return inner, outer


def _draw(canvas, group, device, w, l, gates, nets, top, bottom, buses, tied_up, clearance, x, ring, bus_width=None):
    kind = tech.DEVICES[device]["kind"]
    width = nm(w)
    cut = rule("licon.1")
    bar = cut + 2 * rule("licon.8a")
    if sorted(set(nets)) != sorted(buses):
        raise ValueError(f"the buses {list(buses)} do not name exactly the column nets {sorted(set(nets))}")
    if len(nets) != len(gates) + 1:
        raise ValueError("a row needs one more column than it has fingers")

    # buses over the diffusion
    bus = max(bus_width or 0, rule("via.1a") + 2 * rule("via.4a"))
    spacing = rule("m2.2")
    band = len(buses) * bus + (len(buses) - 1) * spacing
    low = snap((width - band) // 2)
    levels = {net: (low + k * (bus + spacing), low + k * (bus + spacing) + bus) for k, net in enumerate(buses)}

    # narrow fingers push the gate bars out, so the met1 columns can reach every bus
    endcap = mos.endcap()
    gap = endcap + rule("poly.2")
    # met1 columns pass the outer buses far enough to enclose their vias on the ends
    enclosure = rule("via.5a") - rule("via.4a")
    reach_m1 = (low - enclosure, low + band + enclosure)
    over = max(reach_m1[1] - width, -reach_m1[0], 0)
    gap = max(gap, nm((over + rule("m1.2") + rule("m1.5") - rule("licon.8a")) / 1000))
    reach = gap + bar

    upper = [reach if gate in (top, "dummy") else endcap for gate in gates]
    lower = [reach if gate == bottom else endcap for gate in gates]
    row = mos.draw_row(canvas, device, w, l, len(gates), x=x, top=upper, bottom=lower, m1_span=reach_m1)

    # gate bars
    bars = {top: (width + gap, width + reach)}
    if bottom:
        bars[bottom] = (-reach, -gap)
    straps, contacts = {}, []
    for net, (y0, y1) in bars.items():
        own = [row.fingers[k] for k, gate in enumerate(gates) if gate == net]
        if not own:
            raise ValueError(f"no finger has the gate {net}")
        # a bar over one short finger is widened about it, so its contact fits. It takes only
        # licon.8 at the contact's ends, because at 0.33 um it would come within poly.2 of the
        # fingers beside it.
        narrow = cut + 2 * rule("licon.8")
        middle = (own[0].left + own[-1].right) // 2
        left = min(own[0].left, snap(middle - narrow // 2))
        poly = canvas.rect("poly", Box(left, y0, max(own[-1].right, left + narrow), y1))
        end = min(rule("licon.8a"), snap((poly.width - cut) // 2))
        inner = Box(poly.left + end, y0 + rule("licon.8a"), poly.right - end, y1 - rule("licon.8a"))
        licons = cut_row(canvas, "licon", inner, cut, rule("licon.2"), along="x")
        contacts += licons
        li = canvas.rect("li", Box(licons[0].left - rule("li.5"), inner.bottom, licons[-1].right + rule("li.5"), inner.top))
        mcons = cut_row(canvas, "mcon", li, rule("ct.1"), rule("ct.2"), along="x")
        straps[net] = canvas.rect("met1", Box(mcons[0].left - rule("m1.5"), mcons[0].bottom - rule("m1.5"),
                                              mcons[-1].right + rule("m1.5"), mcons[0].top + rule("m1.5")))

    # dummy gate pads beside the top bar, reaching outward
    y0, y1 = bars[top]
    leading = next(k for k, gate in enumerate(gates) if gate != "dummy")
    trailing = next(k for k, gate in enumerate(reversed(gates)) if gate != "dummy")
    if leading == 0 or trailing == 0 or "dummy" in gates[leading:len(gates) - trailing]:
        raise ValueError("dummies stand at both ends of the row and nowhere else")
    pads = []
    for side, own in (("left", row.fingers[:leading]), ("right", row.fingers[len(gates) - trailing:])):
        span = max(own[-1].right - own[0].left, bar)
        poly = Box(own[-1].right - span, y0, own[-1].right, y1) if side == "left" else Box(own[0].left, y0, own[0].left + span, y1)
        canvas.rect("poly", poly)
        left = snap(poly.center_x - cut // 2)
        licon = canvas.rect("licon", Box(left, y0 + rule("licon.8a"), left + cut, y0 + rule("licon.8a") + cut))
        contacts.append(licon)
        pads.append((side, licon))

    # one npc strip on each side, so no two pieces come closer than npc.2
    for side in ([one for one in contacts if one.bottom > width], [one for one in contacts if one.top < 0]):
        if side:
            span = side[0]
            for one in side[1:]:
                span = span.union(one)
            canvas.rect("npc", span.grow(rule("licon.15")))

    # buses and their vias
    columns = row.columns
    half = rule("via.1a") // 2
    metals = {}
    for net, (b0, b1) in levels.items():
        metals[net] = canvas.rect("met2", Box(columns[0].left - enclosure, b0, columns[-1].right + enclosure, b1))
        middle = (b0 + b1) // 2
        for column, owner in zip(columns, nets):
            if owner == net:
                canvas.rect("via", Box(column.center_x - half, middle - half, column.center_x + half, middle + half))

    # diode connections on met1
    for column, owner in zip(columns, nets):
        if owner in tied_up:
            strap = straps[top]
            if not strap.left <= column.left and column.right <= strap.right:
                raise ValueError(f"column of {owner} lies beyond the gate strap it should reach")
            canvas.rect("met1", Box(column.left, column.top, column.right, strap.top))

    if not ring:
        return MatchedRow(row, straps, metals, None, None, pads)
    inner, outer = close_ring(canvas, group.extent, kind, pads, clearance)
    return MatchedRow(row, straps, metals, inner, outer, pads)
