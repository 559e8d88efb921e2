"""The quantizers' comparator: a static preamplifier with own-side tap pairing, a StrongARM latch and an SR latch.

The preamplifier's tails carry a constant current, so the tap devices' common sources stand
still when the latch fires and the ladder taps see no kickback from them.
"""

import dataclasses

import hdl21 as h
import klayout.db as db

from ...draw import Box, Canvas, channel, nm
from ...primitives import pair, res_array
from ...tech import sky130 as tech
from . import ota
from .rows import Row, Unit, build_row, draw_in_ring

PORTS = ["inp", "inn", "tapp", "tapn", "clk", "q", "qb", "ibias", "vdd", "vss"]

LEAST_PAIR_AREA = 4.0       # um2, each input and tap device
LEAST_LATCH_AREA = 0.5      # um2, each latch device


@dataclasses.dataclass(frozen=True)
class ComparatorParams:
    pre_device: str = "nfet_01v8_lvt"
    pre_w: float = 16.0           # each input and tap device, um
    pre_l: float = 0.5
    pre_fingers: int = 4
    load_w: float = 0.35          # poly load segment
    load_l: float = 5.0
    load_segments: int = 2        # segments of each load
    bias_w: float = 2.0           # tail finger; a unit of two fingers mirrors ibias
    bias_l: float = 0.5
    tail_units: int = 2           # units of each preamplifier tail
    latch_w: float = 4.0          # latch input device, drawn as two fingers
    latch_l: float = 0.15
    cross_w: float = 2.0          # cross-coupled nmos finger, two a device
    cross_l: float = 0.15
    cross_p_w: float = 4.0        # cross-coupled pmos device, two fingers
    cross_p_l: float = 0.15
    clock_tail_w: float = 2.0     # clocked tail finger, four fingers
    clock_tail_l: float = 0.25
    reset_w: float = 1.0          # reset pmos finger, two a device
    reset_l: float = 0.25
    logic_n_w: float = 0.84       # gates of the SR latch, the output and clock inverters
    logic_p_w: float = 1.26
    logic_l: float = 0.15

    def __post_init__(self):
        for name, w, l, least in (("input and tap", self.pre_w, self.pre_l, LEAST_PAIR_AREA),
                                  ("latch input", self.latch_w, self.latch_l, LEAST_LATCH_AREA),
                                  ("cross-coupled nmos", 2 * self.cross_w, self.cross_l, LEAST_LATCH_AREA),
                                  ("cross-coupled pmos", self.cross_p_w, self.cross_p_l, LEAST_LATCH_AREA),
                                  ("clocked tail", 4 * self.clock_tail_w, self.clock_tail_l, LEAST_LATCH_AREA),
                                  ("reset pmos", 2 * self.reset_w, self.reset_l, LEAST_LATCH_AREA)):
            area = round(w * l, 6)
            if area < least - 1e-9:
                raise ValueError(f"{name} device of {w:g} um by {l:g} um: {area:g} um2 is below the {least:g} um2 "
                                 "that its mismatch allows")
        for name in ("load_segments", "tail_units"):
            value = getattr(self, name)
            if not isinstance(value, int) or value < 1:
                raise ValueError(f"{name} of {value!r}: a count of at least 1")
        # each row and primitive checks its own sizes as it is made
        self.rows()
        self.primitives()

    def primitives(self):
        """Parameters of the primitives that the comparator places whole."""
        preamp = pair.PairParams(device=self.pre_device, w=self.pre_w, l=self.pre_l, fingers=self.pre_fingers)
        return {
            "pre_a": preamp,
            "pre_b": preamp,
            "latch_in": pair.PairParams(device="nfet_01v8_lvt", w=self.latch_w, l=self.latch_l, fingers=2),
            "cross_p": pair.PairParams(device="pfet_01v8", w=self.cross_p_w, l=self.cross_p_l, fingers=2),
            "loads": res_array.ResArrayParams(w=self.load_w, l=self.load_l, segments=2 * self.load_segments,
                                              taps=(self.load_segments,)),
        }

    def connections(self):
        """How each whole primitive's ports meet the comparator's nets."""
        return {
            # own-side pairing: each input shares a tail with the tap of its side, and the drains cross
            "pre_a": dict(da="pn", db="pp", ga="inp", gb="tapp", s="ta", b="vss"),
            "pre_b": dict(da="pp", db="pn", ga="inn", gb="tapn", s="tb", b="vss"),
            "loads": {"a": "pn", f"t{self.load_segments}": "vdd", "b": "pp", "sub": "vss"},
            "latch_in": dict(da="d1", db="d2", ga="pp", gb="pn", s="tl", b="vss"),
            "cross_p": dict(da="o1", db="o2", ga="o2", gb="o1", s="vdd", b="vdd"),
        }

    def rows(self):
        """The rows that the comparator draws from its own units."""
        tail = [Unit("ibias", "ta", "vss")] * self.tail_units
        other = [Unit("ibias", "tb", "vss")] * self.tail_units
        bias = tail[: self.tail_units // 2] + other + [Unit("ibias", "ibias", "vss")] + tail[self.tail_units // 2:]
        if self.tail_units % 2:
            bias = tail[: self.tail_units // 2] + other[:-1] + [Unit("ibias", "ibias", "vss")] + other[-1:] + tail[self.tail_units // 2:]
        n, p, l = self.logic_n_w, self.logic_p_w, self.logic_l
        return {
            "bias": build_row("bias", "nfet_01v8", self.bias_w, self.bias_l, bias, "vss", "ibias", tied_up=["ibias"]),
            "clock_tail": build_row("clock_tail", "nfet_01v8", self.clock_tail_w, self.clock_tail_l,
                                    [Unit("clki", "tl", "vss")] * 2, "vss", "clki"),
            "cross_n1": build_row("cross_n1", "nfet_01v8", self.cross_w, self.cross_l, [Unit("o2", "o1", "d1")], "vss", "o2"),
            "cross_n2": build_row("cross_n2", "nfet_01v8", self.cross_w, self.cross_l, [Unit("o1", "o2", "d2")], "vss", "o1"),
            "reset": build_row("reset", "pfet_01v8", self.reset_w, self.reset_l,
                               [Unit("clki", "d1", "vdd"), Unit("clki", "o1", "vdd"), Unit("clki", "o2", "vdd"),
                                Unit("clki", "d2", "vdd")], "vdd", "clki"),
            # the clock buffer: clk to clkb to clki
            "clock_n": build_row("clock_n", "nfet_01v8", n, l, [Unit("clk", "clkb", "vss"), Unit("clkb", "clki", "vss")],
                                 "vss", "clk", "clkb"),
            "clock_p": build_row("clock_p", "pfet_01v8", p, l, [Unit("clk", "clkb", "vdd"), Unit("clkb", "clki", "vdd")],
                                 "vdd", "clk", "clkb"),
            # an inverter on each latch output
            "out_n": build_row("out_n", "nfet_01v8", n, l, [Unit("o1", "s", "vss"), Unit("o2", "r", "vss")], "vss", "o1", "o2"),
            "out_p": build_row("out_p", "pfet_01v8", p, l, [Unit("o1", "s", "vdd"), Unit("o2", "r", "vdd")], "vdd", "o1", "o2"),
            # the SR latch: q = NOR(r, qb), qb = NOR(s, q)
            "nor_q_n": build_row("nor_q_n", "nfet_01v8", n, l, [Unit("r", "q", "vss"), Unit("qb", "q", "vss")], "vss", "r", "qb"),
            "nor_qb_n": build_row("nor_qb_n", "nfet_01v8", n, l, [Unit("s", "qb", "vss"), Unit("q", "qb", "vss")], "vss", "s", "q"),
            # two dummies at each end give the short stacks room for their routes
            "nor_q_p": Row("nor_q_p", "pfet_01v8", p, l, ("dummy", "dummy", "r", "qb", "dummy", "dummy"),
                           ("vdd", "vdd", "vdd", "mq", "q", "q", "q"), "vdd", "r", "qb"),
            "nor_qb_p": Row("nor_qb_p", "pfet_01v8", p, l, ("dummy", "dummy", "s", "q", "dummy", "dummy"),
                            ("vdd", "vdd", "vdd", "mqb", "qb", "qb", "qb"), "vdd", "s", "q"),
        }


GENERATORS = {"pre_a": pair, "pre_b": pair, "latch_in": pair, "cross_p": pair, "loads": res_array}


def netlist(params, name="comparator"):
    """The comparator as an Hdl21 module: its own rows finger by finger, and the primitives it places as instances."""
    module = h.Module(name=name)
    for port in PORTS:
        module.add(h.Port(name=port))
    rows = params.rows()
    primitives = params.primitives()
    connections = params.connections()
    nets = {net for row in rows.values() for net in row.nets + row.gates + (row.body,)} - {"dummy"}
    nets |= {net for ports in connections.values() for net in ports.values()}
    for net in sorted(nets - set(PORTS)):
        module.add(h.Signal(name=net))
    for row in rows.values():
        row.add_to(module)
    modules = {}
    for instance, kind_params in primitives.items():
        key = (GENERATORS[instance].__name__, kind_params)
        if key not in modules:
            modules[key] = GENERATORS[instance].netlist(kind_params, f"{name}_{instance}")
        module.add(modules[key]()(**{port: getattr(module, net) for port, net in connections[instance].items()}),
                   name=f"x{instance}")
    return module


GAP = 2000          # nm between blocks
TRUNK = {"vdd": 800, "vss": 800}
# met3 risers of 500 nm pads keep m3.2 at this pitch
SLOT_PITCH = 800


def spacer(width):
    """An empty block that keeps a line's first row off the cell's ring."""
    canvas = Canvas(db.Layout(), "spacer")
    canvas.layout.dbu = tech.DBU
    return channel.Block(canvas, [], extent=Box(0, 0, width, 10))


def floorplan(params):
    """The comparator's blocks in lines from the bottom.

    The cell's ring runs over the rings of the blocks at its edges. So every line starts with a
    block in a p-tap ring, the widest line ends with one, and the first and last lines hold
    p-tap blocks of one height.
    """
    rows = params.rows()
    primitives = params.primitives()
    ports = params.connections()
    own = {name: ota.own_row(row, wide_straps=True) for name, row in rows.items()}

    def whole(name):
        return ota.pair_row(name, primitives[name], ports[name], wide_straps=True)

    loads = ota.resistor_block(primitives["loads"], ports["loads"])
    loads.name, loads.tap = "loads", "p"

    return [
        [whole("pre_a"), whole("pre_b")],
        [loads, own["bias"]],
        [whole("latch_in")],
        [own["cross_n1"], own["reset"], whole("cross_p"), own["cross_n2"], own["clock_tail"]],
        [own["out_n"], own["out_p"]],
        [own["clock_n"], own["clock_p"]],
        [spacer(GAP), own["nor_q_p"], own["nor_qb_p"]],
        [own["nor_q_n"], own["nor_qb_n"]],
    ]


def layout(params, name="comparator", library=None):
    """The blocks in lines inside one p-tap ring, each terminal carried on met4 to a met3 trunk right of the ring."""
    library = library or db.Layout()
    library.dbu = tech.DBU
    canvas = Canvas(library, name)
    # the preamplifier's outputs run between quiet trunks, so the latch's swinging nets
    # couple into neither of them
    return draw_in_ring(canvas, floorplan(params), PORTS, TRUNK, GAP, SLOT_PITCH, quiet=["ta", "pn", "tb", "pp", "ibias"])


def guarded_groups(params):
    """The input and tap pairs as the ring list names them: (name, the ring's tap, its box in um)."""
    return [group for group in channel.guarded(floorplan(params), GAP) if group[0] in ("pre_a", "pre_b")]
