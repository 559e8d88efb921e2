import dataclasses

import hdl21 as h
import klayout.db as db

from ..devices import mos
from ..devices.taps import draw_tap_ring
from ..draw import Box, Canvas, cut_row, nm, rule, snap
from ..tech import sky130 as tech
from .netlist import finger, kit_device

PORTS = ["da", "db", "ga", "gb", "s", "b"]


@dataclasses.dataclass(frozen=True)
class PairParams:
    device: str = "nfet_01v8"
    w: float = 16.0             # each device, um
    l: float = 1.0
    fingers: int = 8            # each device
    pattern: str = "ABBA"
    dummies: int = 1            # dummy fingers at each end
    clearance: float = 0.5      # from the drawn devices to the ring, um

    def __post_init__(self):
        if self.pattern not in ("ABBA", "ABAB"):
            raise ValueError(f"pattern {self.pattern!r} is neither ABBA nor ABAB")
        if self.fingers < 2 or self.fingers % 2:
            raise ValueError(f"{self.fingers} fingers: each device needs an even count, so that every drain lies between two of its own gates")
        if self.dummies < 1:
            raise ValueError("a pair needs at least one dummy finger at each end")
        mos.check_size(self.device, self.finger_w, self.l)

    @property
    def finger_w(self):
        return round(self.w / self.fingers, 6)

    @property
    def kind(self):
        return tech.DEVICES[self.device]["kind"]

    def gate_order(self):
        """The gate of every finger from left to right, dummies included."""
        units = self.fingers // 2
        letters = (self.pattern * units)[:2 * units]
        order = []
        for letter in letters:
            order += [letter, letter]
        return ["dummy"] * self.dummies + order + ["dummy"] * self.dummies

    def diffusion_order(self):
        """The net of every source/drain column from left to right.

        Each device is drawn in units of two fingers, source-drain-source, so
        every drain lies between two gates of its own device.
        """
        nets = ["s"]
        for k, gate in enumerate(self.gate_order()):
            first_of_unit = gate != "dummy" and (k - self.dummies) % 2 == 0
            nets.append("d" + gate.lower() if first_of_unit else "s")
        return nets


def netlist(params, name="pair"):
    """The pair as an Hdl21 module, one kit device for each drawn finger."""
    module = h.Module(name=name)
    for port in PORTS:
        module.add(h.Port(name=port))
    device = kit_device(params.device)
    nets = params.diffusion_order()
    for k, gate in enumerate(params.gate_order()):
        if gate == "dummy":
            terminals = dict(d=nets[k + 1], g="b", s=nets[k], b="b")
        else:
            drain = nets[k + 1] if nets[k + 1] != "s" else nets[k]
            terminals = dict(d=drain, g="g" + gate.lower(), s="s", b="b")
        instance = device(finger(params.finger_w, params.l))
        module.add(instance(**{pin: getattr(module, net) for pin, net in terminals.items()}), name=f"m{k}")
    return module


def layout(params, name="pair", library=None):
    """Draws the pair in its ring: p-tap around n-devices, n-tap in an n-well around p-devices."""
    library = library or db.Layout()
    library.dbu = tech.DBU
    canvas = Canvas(library, name)
    gates = params.gate_order()
    nets = params.diffusion_order()
    width, length = nm(params.finger_w), nm(params.l)
    cut = rule("licon.1")
    bar = cut + 2 * rule("licon.8a")

    # buses over the diffusion: drains of A, the source, drains of B
    bus = rule("via.1a") + 2 * rule("via.4a")
    spacing = rule("m2.2")
    band = 3 * bus + 2 * spacing
    low = snap((width - band) // 2)
    buses = {net: (low + k * (bus + spacing), low + k * (bus + spacing) + bus) for k, net in enumerate(["da", "s", "db"])}

    # narrow fingers push the gate bars out, so the met1 columns can reach every bus
    endcap = mos.endcap()
    gap = endcap + rule("poly.2")
    # met1 columns pass the outer buses far enough to enclose their vias on the ends
    reach_m1 = (low - (rule("via.5a") - rule("via.4a")), low + band + rule("via.5a") - rule("via.4a"))
    over = max(reach_m1[1] - width, -reach_m1[0], 0)
    gap = max(gap, nm((over + rule("m1.2") + rule("m1.5") - rule("licon.8a")) / 1000))
    reach = gap + bar

    top = [reach if gate in ("A", "dummy") else endcap for gate in gates]
    bottom = [reach if gate == "B" else endcap for gate in gates]
    row = mos.draw_row(canvas, params.device, params.finger_w, params.l, len(gates),
                       top=top, bottom=bottom, m1_span=reach_m1)

    # gate bars: A above the diffusion, B below
    bars = {"A": (width + gap, width + reach), "B": (-reach, -gap)}
    straps = {}
    licon_rows = []
    for letter, (y0, y1) in bars.items():
        own = [row.fingers[k] for k, gate in enumerate(gates) if gate == letter]
        poly = canvas.rect("poly", Box(own[0].left, y0, own[-1].right, y1))
        inner = Box(poly.left + rule("licon.8a"), y0 + rule("licon.8a"), poly.right - rule("licon.8a"), y1 - rule("licon.8a"))
        licons = cut_row(canvas, "licon", inner, cut, rule("licon.2"), along="x")
        licon_rows.append(licons)
        li = canvas.rect("li", Box(licons[0].left - rule("li.5"), inner.bottom, licons[-1].right + rule("li.5"), inner.top))
        mcons = cut_row(canvas, "mcon", Box(li.left, li.bottom, li.right, li.top), rule("ct.1"), rule("ct.2"), along="x")
        straps[letter] = canvas.rect("met1", Box(mcons[0].left - rule("m1.5"), mcons[0].bottom - rule("m1.5"),
                                                 mcons[-1].right + rule("m1.5"), mcons[0].top + rule("m1.5")))

    # dummy gate pads at the height of the A bar, reaching outward
    y0, y1 = bars["A"]
    pads = []
    for side in ("left", "right"):
        own = row.fingers[:params.dummies] if side == "left" else row.fingers[-params.dummies:]
        span = max(own[-1].right - own[0].left, bar)
        poly = Box(own[-1].right - span, y0, own[-1].right, y1) if side == "left" else Box(own[0].left, y0, own[0].left + span, y1)
        canvas.rect("poly", poly)
        left = snap(poly.center_x - cut // 2)
        licon = canvas.rect("licon", Box(left, y0 + rule("licon.8a"), left + cut, y0 + rule("licon.8a") + cut))
        licon_rows.append([licon])
        pads.append((side, licon))

    # one npc strip over every poly contact above the diffusion, so no two pieces come closer than npc.2
    above = [one for licons in licon_rows for one in licons if one.bottom > width]
    below = [one for licons in licon_rows for one in licons if one.top < 0]
    for group in (above, below):
        span = group[0]
        for one in group[1:]:
            span = span.union(one)
        canvas.rect("npc", span.grow(rule("licon.15")))

    # buses and their vias
    columns = row.columns
    for net, (b0, b1) in buses.items():
        metal = canvas.rect("met2", Box(columns[0].left - 30, b0, columns[-1].right + 30, b1))
        for column, owner in zip(columns, nets):
            if owner == net:
                middle = column.center_x
                half = rule("via.1a") // 2
                canvas.rect("via", Box(middle - half, (b0 + b1) // 2 - half, middle + half, (b0 + b1) // 2 + half))
        buses[net] = metal

    # ring
    inner = canvas.extent.grow(nm(params.clearance))
    for side, licon in pads:
        if side == "left":
            canvas.rect("li", Box(inner.left, licon.bottom - rule("li.5"), licon.right + rule("li.5"), licon.top + rule("li.5")))
        else:
            canvas.rect("li", Box(licon.left - rule("li.5"), licon.bottom - rule("li.5"), inner.right, licon.top + rule("li.5")))
    outer = draw_tap_ring(canvas, "p" if params.kind == "n" else "n", inner)
    if params.kind == "p":
        canvas.rect("nwell", outer.grow(rule("difftap.10")))

    # pins in the order of the .subckt line
    canvas.pin("da", "met2", buses["da"])
    canvas.pin("db", "met2", buses["db"])
    canvas.pin("ga", "met1", straps["A"])
    canvas.pin("gb", "met1", straps["B"])
    canvas.pin("s", "met2", buses["s"])
    canvas.pin("b", "met1", Box(outer.left, outer.bottom, outer.right, inner.bottom))
    return canvas
