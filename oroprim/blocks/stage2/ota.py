import dataclasses

import hdl21 as h
import klayout.db as db

from ...devices import mim, mos
from ...devices.array import draw_matched_row
from ...draw import Box, Canvas, channel, rule, via_point
from ...draw.channel import Block, Terminal
from ...tech import sky130 as tech
from ...primitives import mirror, pair, res_array
from ...primitives.netlist import mim_device
from .rows import Unit, build_row

PORTS = ["inp", "inn", "outp", "outn", "cmc", "vcm", "vcmi", "ibias", "vdd", "vss"]


@dataclasses.dataclass(frozen=True)
class OtaParams:
    pair_w: float = 60.0          # each input device, um
    pair_l: float = 0.75
    pair_fingers: int = 8
    replica_w: float = 12.0       # at the input devices' current density, from one reference unit
    replica_fingers: int = 2
    mirror_w: float = 12.0        # pmos reference finger; a unit is two fingers, 10 uA
    mirror_l: float = 0.5
    tail_ratio: int = 10          # tail units against the reference unit
    source_w: float = 24.0        # second-stage pmos finger
    source_units: int = 10        # of two fingers, each side
    second_w: float = 40.0        # second-stage nmos, each side
    second_l: float = 0.5
    second_fingers: int = 8
    bias_w: float = 2.0           # nmos reference finger; a unit is two fingers, 10 uA
    bias_l: float = 2.0
    load_units: int = 4           # fixed part of each first-stage load
    cascode_w: float = 2.0        # cascode finger
    cascode_l: float = 0.5
    load_cascode_units: int = 5
    control_w: float = 0.5        # cmfb-controlled load finger
    control_l: float = 0.5
    cascode_bias_w: float = 0.5   # diode that sets the cascode gates
    cascode_bias_l: float = 4.0
    cmfb_w: float = 16.0          # cmfb pair, each device
    cmfb_l: float = 1.0
    cmfb_fingers: int = 8
    cmfb_mirror_w: float = 8.0    # one unit of the cmfb pmos mirror, two of them a side
    cmfb_mirror_l: float = 0.5
    miller_units: int = 12        # MiM units of 4 um, each side
    unit: float = 4.0
    zero_w: float = 1.41          # series resistor of each Miller capacitor
    zero_l: float = 1.0

    def __post_init__(self):
        if self.pair_l < 0.5 - 1e-9:
            raise ValueError(f"input pair L of {self.pair_l} um: the pair needs at least 0.5 um")
        for name in ("tail_ratio", "source_units", "load_units", "load_cascode_units", "replica_fingers", "miller_units"):
            value = getattr(self, name)
            if not isinstance(value, int) or value < 1:
                raise ValueError(f"{name} of {value!r}: a count of at least 1")
        if self.pair_fingers % 2 or self.second_fingers % 2 or self.cmfb_fingers % 2:
            raise ValueError("the input, second-stage and cmfb pairs need an even finger count")
        if self.replica_fingers % 2:
            raise ValueError(f"{self.replica_fingers} replica fingers: the replica is drawn in units of two")
        mos.check_size("pfet_01v8", self.pair_finger_w, self.pair_l)
        # each row and primitive checks its own sizes as it is made
        self.rows()
        self.primitives()

    @property
    def pair_finger_w(self):
        return round(self.pair_w / self.pair_fingers, 6)

    def primitives(self):
        """Parameters of the primitives that the OTA places whole."""
        pmos_pair = pair.PairParams(device="pfet_01v8", w=self.pair_w, l=self.pair_l, fingers=self.pair_fingers)
        return {
            "pair": pmos_pair,
            "second": pair.PairParams(device="nfet_01v8", w=self.second_w, l=self.second_l, fingers=self.second_fingers),
            "cmfb_pair": pair.PairParams(device="nfet_01v8_lvt", w=self.cmfb_w, l=self.cmfb_l, fingers=self.cmfb_fingers),
            "cmfb_mirror": mirror.MirrorParams(device="pfet_01v8", w=self.cmfb_mirror_w, l=self.cmfb_mirror_l, ratios=(2, 2)),
            "zero": res_array.ResArrayParams(w=self.zero_w, l=self.zero_l, segments=1, taps=()),
        }

    def rows(self):
        """The rows that the OTA draws from its own units."""
        left = self.tail_ratio // 2
        tail = [Unit("pb", "vs", "vdd")] * left + [Unit("pb", "r1", "vdd"), Unit("pb", "pb", "vdd"), Unit("pb", "vbc", "vdd")] \
            + [Unit("pb", "vs", "vdd")] * (self.tail_ratio - left)
        source_a, source_b = Unit("pb", "outp", "vdd"), Unit("pb", "outn", "vdd")
        sources = []
        for k in range(self.source_units // 2):
            sources += [source_a, source_b, source_b, source_a]
        if self.source_units % 2:
            sources.insert(len(sources) // 2, source_b)
            sources.insert(len(sources) // 2, source_a)

        load_a, load_b = Unit("nr", "y1a", "vss"), Unit("nr", "y1b", "vss")
        half = [load_a if k % 4 in (0, 3) else load_b for k in range(self.load_units)]
        bias = half + [Unit("ibias", "nb0", "vss"), Unit("nr", "cs", "vss"), Unit("nr", "nr0", "vss"),
                       Unit("nr", "cs", "vss"), Unit("ibias", "pb", "vss")] + half[::-1]
        bias_cascodes = [Unit("vbc", "ibias", "nb0"), Unit("vbc", "nr", "nr0"), Unit("vbc", "vcd", "ncd")]
        load_cascodes = [Unit("vbc", "x1a", "y1a")] * self.load_cascode_units + [Unit("vbc", "x1b", "y1b")] * self.load_cascode_units
        return {
            "tail": build_row("tail", "pfet_01v8", self.mirror_w, self.mirror_l, tail, "vdd", "pb", tied_up=["pb"]),
            "sources": build_row("sources", "pfet_01v8", self.source_w, self.mirror_l, sources, "vdd", "pb"),
            "replica": build_row("replica", "pfet_01v8", round(self.replica_w / self.replica_fingers, 6), self.pair_l,
                                 [Unit("vcmi", "nr", "r1")] * (self.replica_fingers // 2), "r1", "vcmi"),
            "bias": build_row("bias", "nfet_01v8", self.bias_w, self.bias_l, bias, "vss", "ibias", "nr"),
            "load_cascodes": build_row("load_cascodes", "nfet_01v8", self.cascode_w, self.cascode_l, load_cascodes, "vss", "vbc",
                                       "vss", apart="vss"),
            "bias_cascodes": build_row("bias_cascodes", "nfet_01v8", self.cascode_w, self.cascode_l, bias_cascodes, "vss", "vbc",
                                       "vss", apart="vss"),
            "control": build_row("control", "nfet_01v8", self.control_w, self.control_l,
                                 [Unit("vcd", "y1a", "vss"), Unit("vcd", "ncd", "vss"), Unit("vcd", "y1b", "vss")], "vss", "vcd"),
            "cmfb_load": build_row("cmfb_load", "pfet_01v8", round(self.cmfb_mirror_w / 2, 6), self.cmfb_mirror_l,
                                   [Unit("pcx", "pcx", "vdd")] * 2, "vdd", "pcx", tied_up=["pcx"]),
            "cascode_bias": build_row("cascode_bias", "nfet_01v8", self.cascode_bias_w, self.cascode_bias_l,
                                      [Unit("vbc", "vbc", "vss")], "vss", "vbc", tied_up=["vbc"]),
        }

    def connections(self):
        """How each whole primitive's ports meet the OTA's nets."""
        return {
            "pair": dict(da="x1a", db="x1b", ga="inp", gb="inn", s="vs", b="vs"),
            "second": dict(da="outp", db="outn", ga="x1a", gb="x1b", s="vss", b="vss"),
            "cmfb_pair": dict(da="pcx", db="pcd", ga="cmc", gb="vcm", s="cs", b="vss"),
            "cmfb_mirror": dict(d0="pcd", d1="vcd", s="vdd", b="vdd"),
            "zero_a": dict(a="x1a", b="za", sub="vss"),
            "zero_b": dict(a="x1b", b="zb", sub="vss"),
        }


GENERATORS = {"pair": pair, "second": pair, "cmfb_pair": pair, "cmfb_mirror": mirror, "zero_a": res_array, "zero_b": res_array}
MILLER = {"miller_a": ("za", "outp"), "miller_b": ("zb", "outn")}   # top plate, bottom plate


def netlist(params, name="ota"):
    """The OTA as an Hdl21 module: its own rows finger by finger, and the primitives it places as instances."""
    module = h.Module(name=name)
    for port in PORTS:
        module.add(h.Port(name=port))
    rows = params.rows()
    primitives = params.primitives()
    connections = params.connections()
    nets = {net for row in rows.values() for net in row.nets + row.gates + (row.body,)} - {"dummy"}
    nets |= {net for ports in connections.values() for net in ports.values()}
    nets |= {net for pair_of_plates in MILLER.values() for net in pair_of_plates}
    for net in sorted(nets - set(PORTS)):
        module.add(h.Signal(name=net))

    for row in rows.values():
        row.add_to(module)
    modules = {kind: GENERATORS[kind if kind in GENERATORS else f"{kind}_a"].netlist(params, f"{name}_{kind}")
               for kind, params in primitives.items()}
    for instance, ports in connections.items():
        kind = instance if instance in modules else instance.rsplit("_", 1)[0]
        module.add(modules[kind]()(**{port: getattr(module, net) for port, net in ports.items()}), name=f"x{instance}")
    for side, (top, bottom) in MILLER.items():
        for k in range(params.miller_units):
            unit = mim_device(params.unit, params.unit)
            module.add(unit(c0=getattr(module, top), c1=getattr(module, bottom)), name=f"c{side}_{k}")
    return module


BUS = 300           # nm, bus width of the OTA's rows, wide enough for a via2 anywhere along it
GAP = 2000          # nm between blocks
CONTACT_PITCH = 1000
TRUNK = {"vdd": 1200, "vss": 1200}


def row_block(name, device, w, l, gates, nets, top, bottom, buses, body, names, tied_up=(), wide_straps=False, body_bus=False):
    """One matched row in its ring on a canvas of its own, with its terminals named by the OTA's nets.

    With wide_straps, every gate strap runs on met1 across the ring's inside, so that a short row
    still offers the router several places to lift it, and a bus of the body's net is tied to the
    ring inside the block. With body_bus, that bus stays a terminal as well, so the router lifts
    it on its own and the row's supply current need not pass the ring.
    """
    canvas = Canvas(db.Layout(), "row", CONTACT_PITCH)
    canvas.layout.dbu = tech.DBU
    drawn = draw_matched_row(canvas, device, w, l, gates, nets, top=top, bottom=bottom, buses=buses, tied_up=tied_up,
                             bus_width=BUS)
    buses_out = dict(drawn.buses)
    if wide_straps:
        for net, strap in drawn.straps.items():
            drawn.straps[net] = canvas.rect("met1", Box(drawn.inner.left + rule("m1.2"), strap.bottom,
                                                        drawn.inner.right - rule("m1.2"), strap.top))
        # a body bus reaches the ring through its first column, so it needs no riser of its own
        first = drawn.row.columns[0]
        if nets[0] == body and body in buses_out:
            canvas.rect("met1", Box(drawn.inner.left, first.bottom, first.right, first.top))
            if not body_bus:
                del buses_out[body]
    terminals = [Terminal(names.get(net, net), "met1", strap) for net, strap in drawn.straps.items() if net != body]
    if bottom == body:
        # the fingers that keep units apart are tied to the ring on met1
        strap = drawn.straps[bottom]
        canvas.rect("met1", Box(drawn.inner.left, strap.bottom, strap.left + rule("m1.1"), strap.top))
    terminals += [Terminal(names.get(net, net), "met2", bus) for net, bus in buses_out.items()]
    terminals.append(Terminal(body, "met1", drawn.body))
    return Block(canvas, terminals, name=name, tap="p" if tech.DEVICES[device]["kind"] == "n" else "n")


def own_row(row, wide_straps=False, body_bus=False):
    return row_block(row.name, row.device, row.w, row.l, list(row.gates), list(row.nets), row.top, row.bottom, row.buses, row.body, {},
                     row.tied_up, wide_straps, body_bus)


def pair_row(name, params, ports, wide_straps=False):
    gates = ["g" + gate.lower() if gate != "dummy" else gate for gate in params.gate_order()]
    body = ports["b"]
    return row_block(name, params.device, params.finger_w, params.l, gates, params.diffusion_order(), "ga", "gb",
                     ["da", "s", "db"], body, ports, wide_straps=wide_straps)


def mirror_row(name, params, ports):
    gates = ["dummy" if owner is None else params.gate for owner in params.finger_order()]
    buses = [params.drains[0], "s"] + params.drains[1:]
    return row_block(name, params.device, params.finger_w, params.l, gates, params.diffusion_order(), params.gate, None, buses,
                     ports["b"], ports, tied_up=["d0"] if params.diode else [])


def resistor_block(params, ports):
    drawn = res_array.layout(params, "zero", db.Layout(), CONTACT_PITCH)
    return Block(drawn, [Terminal(ports[pin.name], pin.layer, pin.box) for pin in drawn.pins])


def miller_block(params, top_net, bottom_net):
    """The Miller capacitor of one side, with its bottom plate reaching out under a met4 pad beyond the top plate."""
    canvas = Canvas(db.Layout(), "miller")
    canvas.layout.dbu = tech.DBU
    columns = -(-params.miller_units // 2)
    if 2 * columns != params.miller_units:
        raise ValueError(f"{params.miller_units} Miller units do not fill two rows")
    plate, top = mim.draw_block(canvas, params.unit, 2, columns)
    reach = top.right + 1200
    canvas.rect("met3", Box(plate.right - rule("capm.3"), plate.bottom, reach, plate.bottom + channel.PAD + 400))
    pad_x, pad_y = reach - channel.PAD // 2 - 200, plate.bottom + channel.PAD // 2 + 200
    via_point(canvas, pad_x, pad_y, "met3", "met4", channel.PAD)
    point = Box(top.right - 300, top.top - 500, top.right - 300, top.top - 500)
    return Block(canvas, [Terminal(top_net, "met4", point), Terminal(bottom_net, "met4", Box(pad_x, pad_y, pad_x, pad_y))])


def floorplan(params):
    """The OTA's blocks in lines from the bottom."""
    rows = params.rows()
    primitives = params.primitives()
    ports = params.connections()
    return [
        [miller_block(params, *MILLER["miller_a"])],
        [miller_block(params, *MILLER["miller_b"])],
        [resistor_block(primitives["zero"], ports["zero_a"]), resistor_block(primitives["zero"], ports["zero_b"]),
         pair_row("second", primitives["second"], ports["second"])],
        [pair_row("cmfb_pair", primitives["cmfb_pair"], ports["cmfb_pair"])],
        [own_row(rows["bias"])],
        [own_row(rows["load_cascodes"]), own_row(rows["control"])],
        [own_row(rows["bias_cascodes"]), own_row(rows["cascode_bias"])],
        [pair_row("pair", primitives["pair"], ports["pair"]), own_row(rows["replica"]),
         mirror_row("cmfb_mirror", primitives["cmfb_mirror"], ports["cmfb_mirror"]), own_row(rows["cmfb_load"])],
        [own_row(rows["tail"])],
        [own_row(rows["sources"])],
    ]


def layout(params, name="ota", library=None):
    """Every block of the OTA in its ring, placed in lines, each terminal carried on met4 to a met3 trunk at the right."""
    library = library or db.Layout()
    library.dbu = tech.DBU
    canvas = Canvas(library, name)
    lines = floorplan(params)
    placed = channel.place(canvas, lines, GAP)
    nets = sorted({one.net for terminals, _ in placed for one in terminals})
    missing = set(PORTS) - set(nets)
    if missing:
        raise ValueError(f"ports {sorted(missing)} reach no block")
    order = [net for net in PORTS if net not in TRUNK] + [net for net in nets if net not in PORTS] + list(TRUNK)
    trunks = channel.route_lines(canvas, placed, canvas.extent.right + GAP, order, TRUNK, GAP // 2 - channel.TRACK_PITCH // 4)
    for port in PORTS:
        canvas.pin(port, "met3", trunks[port])
    return canvas


def guarded_groups(params):
    """Every device row of the OTA as the ring list names it: (name, the ring's tap, its box in um)."""
    return channel.guarded(floorplan(params), GAP)
