"""The threshold ladder: Q21's taps on one res_xhigh_po string and Q22's on another, both from vrefn to vrefp."""

import dataclasses

import hdl21 as h
import klayout.db as db

from ...devices import resistor
from ...draw import Box, Canvas, channel, rule, via_stack
from ...primitives import res_array
from ...tech import sky130 as tech
from . import ota

PORTS = ["vrefp", "vrefn", "t21p", "t21m", "t22pp", "t22p", "t22m", "t22mm", "sub"]

MAX_TAP_ERROR = 1e-3        # V, at the params' Cp
MAX_THEVENIN = 5000.0       # ohm, at the nominal sheet resistance
MAX_CURRENT = 100e-6        # A, from vrefp

# the kit's res_xhigh_po at tt, without its voltage and substrate terms
SHEET = 2000.0              # ohm a square
HEAD = 188.2                # ohm um, each head over (weff + 1.41 um)

STRINGS = ("q21", "q22")
# each tap's string, and its place in the span (Q21) or in Q22 LSBs about the middle
TAPS = {
    "t21p": ("q21", 2 / 3),
    "t21m": ("q21", 1 / 3),
    "t22pp": ("q22", 1.5),
    "t22p": ("q22", 0.5),
    "t22m": ("q22", -0.5),
    "t22mm": ("q22", -1.5),
}


@dataclasses.dataclass(frozen=True)
class Tap:
    port: str
    string: str
    ideal: float        # V
    index: int          # segments from vrefn
    voltage: float      # V at that boundary of an ideal string
    thevenin: float     # ohm, at the nominal sheet resistance

    @property
    def error(self):
        return self.voltage - self.ideal


@dataclasses.dataclass(frozen=True)
class LadderParams:
    cp_ff: float = 193.0        # comparator and wiring load of one summing node, from the supply bench at tt
    unit_ff: float = 34.0       # summing capacitor unit
    ca: int = 6                 # units
    cb: int = 8
    step: float = 0.4           # one LSB at the integrator output, V differential
    vrefp: float = 1.2
    vrefn: float = 0.6
    q21_w: float = 5.73
    q21_l: float = 10.2
    q21_segments: int = 6
    q22_w: float = 5.73
    q22_l: float = 1.0
    q22_segments: int = 49
    dummies: int = 1

    def __post_init__(self):
        for name in ("cp_ff", "unit_ff", "step", "vrefp", "vrefn", "q21_w", "q21_l", "q22_w", "q22_l"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ValueError(f"{name} of {value!r} is not a number")
        for name in ("ca", "cb", "q21_segments", "q22_segments", "dummies"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise ValueError(f"{name} of {value!r}: a count of at least 1")
        if self.unit_ff <= 0 or self.step <= 0:
            raise ValueError("the capacitor unit and the LSB step must be positive")
        if self.vrefp <= self.vrefn:
            raise ValueError(f"vrefp {self.vrefp} V must lie above vrefn {self.vrefn} V")
        for string in STRINGS:
            resistor.check_size(getattr(self, f"{string}_w"), getattr(self, f"{string}_l"))

        found = taps(self)
        for tap in found:
            if abs(tap.error) > MAX_TAP_ERROR:
                raise ValueError(f"{tap.port} lands {1000 * tap.error:+.3f} mV from its ideal {tap.ideal:.4f} V at Cp "
                                 f"{self.cp_ff:g} fF, beyond the {1000 * MAX_TAP_ERROR:g} mV allowed; "
                                 f"{self.segments(tap.string)} segments of {tap.string} are too coarse")
        for tap in found:
            if tap.thevenin > MAX_THEVENIN:
                raise ValueError(f"{tap.port} presents {tap.thevenin:.0f} ohm, above the {MAX_THEVENIN:g} ohm "
                                 "that the comparators were signed off with")
        if self.current() > MAX_CURRENT:
            raise ValueError(f"the strings draw {1e6 * self.current():.1f} uA from vrefp, above {1e6 * MAX_CURRENT:g} uA")
        # res_array checks the taps' places as it is made
        self.primitives()

    @property
    def span(self):
        return self.vrefp - self.vrefn

    def lsb22(self, cp_ff=None):
        """One LSB at Q22's input (differential), V."""
        cp_ff = self.cp_ff if cp_ff is None else cp_ff
        if isinstance(cp_ff, bool) or not isinstance(cp_ff, (int, float)) or cp_ff < 0:
            raise ValueError(f"Cp of {cp_ff!r} fF: a capacitance of at least 0")
        return self.ca * self.unit_ff * self.step / ((self.ca + self.cb) * self.unit_ff + cp_ff)

    def segments(self, string):
        return getattr(self, f"{string}_segments")

    def segment(self, string):
        """One segment's resistance at the nominal sheet resistance, ohm."""
        w, l = getattr(self, f"{string}_w"), getattr(self, f"{string}_l")
        width = w - 0.056 - 0.0672 * max(0.69 - w, 0)
        return SHEET * (l - 0.0592) / width + 2 * HEAD / (width + 1.41)

    def string(self, string):
        return self.segments(string) * self.segment(string)

    def current(self):
        """Current from vrefp through both strings at the nominal sheet resistance, A."""
        return sum(self.span / self.string(string) for string in STRINGS)

    def primitives(self):
        """The two strings as res_array parameters, end a at vrefn."""
        found = taps(self)
        return {
            string: res_array.ResArrayParams(w=getattr(self, f"{string}_w"), l=getattr(self, f"{string}_l"),
                                             segments=self.segments(string),
                                             taps=tuple(sorted(tap.index for tap in found if tap.string == string)),
                                             dummies=self.dummies)
            for string in STRINGS
        }

    def connections(self):
        """How each string's ports meet the ladder's nets."""
        found = taps(self)
        return {
            string: {"a": "vrefn", **{f"t{tap.index}": tap.port for tap in found if tap.string == string},
                     "b": "vrefp", "sub": "sub"}
            for string in STRINGS
        }


def ideal(params, port, cp_ff=None):
    """A tap's ideal voltage, V."""
    string, place = TAPS[port]
    if string == "q21":
        return params.vrefn + place * params.span
    return (params.vrefp + params.vrefn) / 2 + place * params.lsb22(cp_ff) / 2


def taps(params, cp_ff=None):
    """Every tap at the segment boundary nearest its ideal voltage, at cp_ff or else at the params' Cp."""
    found = []
    for port, (string, _) in TAPS.items():
        target = ideal(params, port, cp_ff)
        count = params.segments(string)
        index = round((target - params.vrefn) / params.span * count)
        resistance = params.segment(string) * index * (count - index) / count
        found.append(Tap(port, string, target, index, params.vrefn + index / count * params.span, resistance))
    return found


def netlist(params, name="ladder"):
    """The ladder as an Hdl21 module: one res_array instance for each string."""
    module = h.Module(name=name)
    for port in PORTS:
        module.add(h.Port(name=port))
    primitives = params.primitives()
    for string, ports in params.connections().items():
        string_module = res_array.netlist(primitives[string], f"{name}_{string}")
        module.add(string_module(**{port: getattr(module, net) for port, net in ports.items()}), name=f"x{string}")
    return module


GAP = 2000          # nm between the strings
REFERENCES = ("vrefn", "vrefp")
BUS = 4000          # nm, each reference bus on met4
INSET = 300         # nm, a reference riser inside its head's edges


def floorplan(params):
    """Both strings side by side in one line, each in its own ring."""
    primitives = params.primitives()
    ports = params.connections()
    blocks = []
    for string in STRINGS:
        block = ota.resistor_block(primitives[string], ports[string])
        block.name, block.tap = string, "p"
        blocks.append(block)
    return [blocks]


def layout(params, name="ladder", library=None):
    """The strings in a line, the taps carried on met4 to met3 trunks right of them, the references on wide met4 buses."""
    library = library or db.Layout()
    library.dbu = tech.DBU
    canvas = Canvas(library, name)
    lines = floorplan(params)
    placed = channel.place(canvas, lines, GAP)
    nets = {one.net for terminals, _ in placed for one in terminals}
    missing = set(PORTS) - nets
    if missing:
        raise ValueError(f"ports {sorted(missing)} reach no string")
    band = placed[0][1]

    # taps and rings through the channel
    quiet = [([one for one in terminals if one.net not in REFERENCES], line) for terminals, line in placed]
    order = [port for port in PORTS if port not in REFERENCES]
    trunks = channel.route_lines(canvas, quiet, band.right + GAP, order, {}, GAP // 2 - channel.TRACK_PITCH // 4)

    # The string currents flow in the reference wiring, and every ohm there moves the taps
    # by about 30 uV, so each end rises on its whole head to a bus of its own above the
    # tap tracks, over the space that the shorter string leaves.
    tracks = db.Region(canvas.cell.shapes(canvas.layer("met4"))).bbox()
    right = max(trunk.right for trunk in trunks.values()) + GAP
    bottom = tracks.top + rule("m4.5ab")
    buses = {}
    for net in REFERENCES:
        buses[net] = canvas.rect("met4", Box(band.left, bottom, right + BUS, bottom + BUS))
        bottom += BUS + rule("m4.5ab")
    for terminals, _ in placed:
        for one in terminals:
            if one.net not in REFERENCES:
                continue
            head = Box(one.box.left + INSET, one.box.bottom, one.box.right - INSET, one.box.top)
            bus = buses[one.net]
            via_stack(canvas, head, "met1", "met3")
            canvas.rect("met3", Box(head.left, head.bottom, head.right, bus.top))
            via_stack(canvas, Box(head.left, bus.bottom, head.right, bus.top), "met3", "met4")

    # pins: the references on met3 pads at the buses' right ends
    pads = {}
    for net, bus in buses.items():
        pads[net] = Box(right, bus.bottom, right + BUS, bus.top)
        via_stack(canvas, pads[net], "met3", "met4")
    for port in PORTS:
        if port in pads:
            canvas.pin(port, "met3", pads[port])
        else:
            canvas.pin(port, "met3", trunks[port])
    return canvas
