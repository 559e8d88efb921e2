import dataclasses

import hdl21 as h
import klayout.db as db

from ...draw import Box, Canvas, route, rule, snap, via_point
from ...primitives import cap_array, tgate
from ...tech import sky130 as tech

PORTS = ["outp", "outn", "cmc", "vcm", "phi1", "phi1b", "phi2", "phi2b", "vdd", "vss"]
CLOCKS = {1: ("phi1", "phi1b"), 2: ("phi2", "phi2b")}


@dataclasses.dataclass(frozen=True)
class Switch:
    name: str
    plate: str      # the tgate's a, on a switched capacitor's plate
    other: str      # its b
    phase: int


# top to bottom in the switch column; the two switches of a plate sit side by side
SWITCHES = (
    Switch("top_p_refresh", "stp", "vcm", 1),
    Switch("top_p_share", "stp", "cmc", 2),
    Switch("top_n_share", "stn", "cmc", 2),
    Switch("top_n_refresh", "stn", "vcm", 1),
    Switch("bottom_n_refresh", "sbn", "vcm", 1),
    Switch("bottom_n_share", "sbn", "outn", 2),
    Switch("bottom_p_share", "sbp", "outp", 2),
    Switch("bottom_p_refresh", "sbp", "vcm", 1),
)


@dataclasses.dataclass(frozen=True)
class CmfbParams:
    sense_units: int = 2          # Cc, each side, MiM units
    switched_units: int = 2       # Cs, each side
    unit: float = 4.0             # MiM side, um
    # the p device of 0.42/0.35 um carries about the channel charge of the n pair of 0.84/0.15 um,
    # so the injection of the switches on cmc largely cancels
    switch: tgate.TgateParams = tgate.TgateParams(wn=0.84, wp=0.42, fingers_n=2, fingers_p=1)

    def __post_init__(self):
        for name in ("sense_units", "switched_units"):
            value = getattr(self, name)
            if not isinstance(value, int) or value < 1:
                raise ValueError(f"{name} of {value!r}: each capacitor needs at least one MiM unit")
        if not isinstance(self.switch, tgate.TgateParams):
            raise ValueError(f"switch of {self.switch!r}: the switches are tgates, given by TgateParams")
        if self.switch.cancel:
            raise ValueError("the switch column has no routes for the cancelling rows of a tgate")
        floorplan(self)

    def caps(self):
        """The capacitor array: each group is named by its bottom plate, top plates on the cmc side."""
        return cap_array.CapArrayParams(unit=self.unit, groups=(
            cap_array.Group("outp", self.sense_units, "cmc"),
            cap_array.Group("outn", self.sense_units, "cmc"),
            cap_array.Group("sbp", self.switched_units, "stp"),
            cap_array.Group("sbn", self.switched_units, "stn"),
        ))


def netlist(params, name="cmfb"):
    """The network as an Hdl21 module of tgate and cap_array instances."""
    module = h.Module(name=name)
    for port in PORTS:
        module.add(h.Port(name=port))
    for net in ("stp", "stn", "sbp", "sbn"):
        module.add(h.Signal(name=net))

    switch = tgate.netlist(params.switch, f"{name}_switch")
    for one in SWITCHES:
        enable, enable_bar = CLOCKS[one.phase]
        nets = dict(a=one.plate, b=one.other, en=enable, enb=enable_bar, vdd="vdd", vss="vss")
        module.add(switch(**{port: getattr(module, net) for port, net in nets.items()}), name=one.name)

    caps = params.caps()
    array = cap_array.netlist(caps, f"{name}_caps")
    nets = {port: port for port in caps.ports} | {cap_array.DUMMY: "vss"}
    module.add(array(**{port: getattr(module, net) for port, net in nets.items()}), name="caps")
    return module


SIDE = 400      # nm, via stacks
PAD = 620       # nm, met3 of a via stack in the column, long enough for m3.6's area
PITCH = 700     # nm, met4 trunks over the switch column
ROUTE = 200     # nm, met1 from a gate strap to its clock stack


class Column:
    """Where the routes of one switch meet it, in the tgate's own coordinates.

    Every net reaches a switch on a vertical met4 trunk: the clocks by a via stack at the end of
    a met1 extension of the gate strap, the a and b buses by a via stack from met2 at the
    trunk's x. Phase 1 clocks run near the left edge of each ring and phase 2 clocks near the
    right edge, with the plate trunks between the n-row's clocks and the other trunks beside them.
    """

    def __init__(self, params):
        canvas = tgate.layout(params, "switch", db.Layout())
        pins = {pin.name: pin.box for pin in canvas.pins}
        self.canvas = canvas
        self.width = pins["vss"].height
        self.n_outer = canvas.reach("met1", pins["vss"])
        self.p_outer = canvas.reach("met1", pins["vdd"])
        if (self.n_outer.bottom, self.n_outer.top) != (self.p_outer.bottom, self.p_outer.top):
            raise ValueError("the switch's two rings differ in height, so the switches cannot share ring sides")
        self.pitch = self.n_outer.height - self.width
        n_inner, p_inner = self.n_outer.grow(-self.width), self.p_outer.grow(-self.width)
        buses = {net: canvas.reach("met2", pins[net]) for net in ("a", "b")}

        # via stack centres: clocks high in the rings, the a stack over and below bus a, the b stack above bus b
        margin = rule("m1.2") + SIDE // 2
        self.clock_y = n_inner.top - margin
        self.bus_y = {"a": buses["a"].top - SIDE // 2, "b": buses["b"].bottom + SIDE // 2}
        if self.clock_y - SIDE // 2 - (self.bus_y["b"] + SIDE // 2) < rule("m3.2"):
            raise ValueError("the switch's rings leave no room for a clock stack above its b bus")
        if self.bus_y["a"] - SIDE // 2 + self.pitch - (self.clock_y + SIDE // 2) < rule("m3.2"):
            raise ValueError("the switch is too short for its clock stack clear of the next switch's a stack")
        for gate in ("en", "enb"):
            if not pins[gate].bottom < self.clock_y - SIDE // 2 - ROUTE // 2 < pins[gate].top:
                raise ValueError(f"the {gate} strap lies too far below the clock stacks for one met1 route to reach both")

        first = n_inner.left + margin
        self.x = {
            ("en", 1): first,
            ("plate", 0): first + PITCH,
            ("plate", 1): first + 2 * PITCH,
            ("en", 2): n_inner.right - margin,
        }
        self.x[("other", 0)] = self.x[("en", 2)] + PITCH
        self.x[("other", 1)] = self.x[("en", 2)] + 2 * PITCH
        self.x[("enb", 1)] = max(p_inner.left + margin, self.x[("other", 1)] + PITCH)
        self.x[("other", 2)] = self.x[("enb", 1)] + PITCH
        self.x[("enb", 2)] = p_inner.right - margin
        self.x = {key: snap(value) for key, value in self.x.items()}
        if self.x[("en", 2)] - self.x[("plate", 1)] < PITCH or self.x[("enb", 2)] - self.x[("other", 2)] < PITCH:
            raise ValueError(f"the switch's rows are too narrow for the {len(self.x)} met4 trunks of the column")
        for (kind, index), x in self.x.items():
            bus = "a" if kind == "plate" else "b"
            if kind in ("plate", "other") and not buses[bus].left + SIDE // 2 <= x <= buses[bus].right - SIDE // 2:
                raise ValueError(f"the {kind} trunk {index} at x {x} nm lies off the switch's {bus} bus")


# trunk of each net that reaches the column's a and b buses
PLATE_TRUNKS = {"stp": 0, "sbp": 0, "stn": 1, "sbn": 1}
OTHER_TRUNKS = {"cmc": 0, "outp": 0, "outn": 1, "vcm": 2}
TOP_NETS = ("cmc", "stp", "stn")
BOTTOM_NETS = ("outp", "outn", "sbp", "sbn")


def floorplan(params):
    """The switch column, the drawn array and the column's lowest switch's y, centred between the array's bus rows."""
    column = Column(params.switch)
    caps = cap_array.layout(params.caps(), "caps", db.Layout())
    buses = {pin.name: pin.box for pin in caps.pins}
    space = rule("m3.2") + SIDE // 2
    lowest = max(buses[net].top for net in BOTTOM_NETS) + space - column.bus_y["a"]
    highest = min(buses[net].bottom for net in TOP_NETS) - space - column.clock_y - (len(SWITCHES) - 1) * column.pitch
    if highest < lowest:
        raise ValueError(f"the switch column is {(lowest - highest) / 1000:.3f} um too tall for the room between the array's bus rows")
    return column, caps, snap((lowest + highest) // 2)


def layout(params, name="cmfb", library=None):
    """The capacitor array with the switch column against its right side, their p-tap rings touching.

    The switches are stacked with shared ring sides, the top-plate switches above the
    bottom-plate ones. The array's top plate buses leave it on met3 at its top, its bottom plate
    buses by via stacks at their right ends, and each runs to its trunk over the column.
    """
    library = library or db.Layout()
    library.dbu = tech.DBU
    canvas = Canvas(library, name)
    column, caps, base = floorplan(params)
    buses = canvas.insert(caps, 0, 0)
    ring = caps.extent
    dx = ring.right - column.n_outer.left
    half = SIDE // 2

    # switches, top first
    stacks = {}
    placed = []
    for k, one in enumerate(SWITCHES):
        dy = base + (len(SWITCHES) - 1 - k) * column.pitch
        pins = canvas.insert(column.canvas, dx, dy)
        placed.append((dx, dy))
        for gate, strap in (("en", pins["en"]), ("enb", pins["enb"])):
            x, y = column.x[gate, one.phase] + dx, column.clock_y + dy
            # the met1 meets the stack on its lower edge, since a route just under it leaves a notch below m1.2
            route(canvas, "met1", [(strap.center_x // 10 * 10, strap.center_y // 10 * 10),
                                   (strap.center_x // 10 * 10, y - half), (x, y - half)], ROUTE)
            via_point(canvas, x, y, "met1", "met4", SIDE)
            canvas.rect("met3", Box(x - PAD // 2, y - half, x + PAD // 2, y + half))
            stacks.setdefault(CLOCKS[one.phase][gate == "enb"], []).append((x, y))
        for bus, net, trunk in (("a", one.plate, ("plate", PLATE_TRUNKS[one.plate])),
                                ("b", one.other, ("other", OTHER_TRUNKS[one.other]))):
            x, y = column.x[trunk] + dx, column.bus_y[bus] + dy
            via_point(canvas, x, y, "met2", "met4", SIDE)
            canvas.rect("met3", Box(x - PAD // 2, y - half, x + PAD // 2, y + half))
            stacks.setdefault(net, []).append((x, y))

    # array buses out to their trunks
    lines = {}
    for net in TOP_NETS:
        bus = buses[net]
        x, y = stacks[net][0][0], bus.center_y // 10 * 10
        lines[net] = route(canvas, "met3", [(bus.right - half, y), (x, y)], bus.height // 10 * 10)[0]
        via_point(canvas, x, y, "met3", "met4", SIDE)
        stacks[net].append((x, y))
    for net in BOTTOM_NETS:
        bus = buses[net]
        x, y = stacks[net][0][0], bus.center_y // 10 * 10
        via_point(canvas, bus.right - half, y, "met1", "met3", SIDE)
        lines[net] = route(canvas, "met3", [(bus.right - half, y), (x, y)])[0]
        via_point(canvas, x, y, "met3", "met4", SIDE)
        stacks[net].append((x, y))

    # trunks
    trunks = {}
    for net, points in stacks.items():
        xs = {x for x, _ in points}
        if len(xs) != 1:
            raise ValueError(f"net {net} has stacks off its trunk: {sorted(xs)}")
        x = xs.pop()
        ys = sorted(y for _, y in points)
        trunks[net] = route(canvas, "met4", [(x, ys[0]), (x, ys[-1])])[0]

    dx, dy = placed[-1]
    n_body = Box(column.n_outer.left, column.n_outer.bottom, column.n_outer.right, column.n_outer.bottom + column.width)
    p_body = Box(column.p_outer.left, column.p_outer.bottom, column.p_outer.right, column.p_outer.bottom + column.width)
    for port in PORTS:
        if port in lines:
            canvas.pin(port, "met3", Box(ring.right, lines[port].bottom, lines[port].right, lines[port].top))
        elif port in trunks:
            canvas.pin(port, "met4", trunks[port])
        elif port == "vdd":
            canvas.pin(port, "met1", p_body.moved(dx, dy))
        else:
            canvas.pin(port, "met1", n_body.moved(dx, dy))
    return canvas
