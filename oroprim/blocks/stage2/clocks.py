"""The stage's clock block: buffered and delayed phases, the latch clock, the DAC drive and the trim drive."""

import dataclasses

import hdl21 as h
import klayout.db as db

from ...draw import Canvas, nm
from ...tech import sky130 as tech
from . import ota
from .rows import Row, Unit, build_row, draw_in_ring

PORTS = ["phi1", "phi2", "q0", "q1", "q2", "q3", "qb0", "qb1", "qb2", "qb3", "tr0", "tr1", "tr2",
         "p1", "p1b", "p1d", "p1db", "p2", "p2b", "p2d", "p2db", "lclk",
         "dh0", "dh1", "dh2", "dh3", "dhb0", "dhb1", "dhb2", "dhb3",
         "dl0", "dl1", "dl2", "dl3", "dlb0", "dlb1", "dlb2", "dlb3",
         "te0", "te1", "te2", "teb0", "teb1", "teb2", "vdd", "vss"]

ELEMENTS = 4
TRIMS = 3


@dataclasses.dataclass(frozen=True)
class ClocksParams:
    l: float = 0.18               # every gate but the delay inverters
    # finger widths in um, nmos then pmos, stage by stage
    phase_n_w: float = 2.4        # input inverters and the p, pb drivers
    phase_p_w: float = 4.8
    phase_units: int = 1          # units of two fingers in each p and pb driver
    delay_n_w: float = 0.84       # the inverter that delays pd and pdb, and the lclk inverter beside it
    delay_p_w: float = 2.8
    delay_l: float = 0.18
    latch_units: int = 1          # lclk inverter
    drive_n_w: float = 3.5        # pd and pdb drivers
    drive_p_w: float = 7.0
    delayed_units: int = 6        # pd driver
    delayed_b_units: int = 5      # pdb driver
    nand_n_w: float = 2.4         # stacked fingers
    nand_p_w: float = 3.0
    nand_units: int = 2           # pairs of stacks, and units of each pmos
    dac_n_w: float = 0.9          # dh and dl inverters
    dac_p_w: float = 1.9
    trim_n_w: float = 0.42
    trim_p_w: float = 0.84

    def __post_init__(self):
        for name in ("phase_units", "latch_units", "delayed_units", "delayed_b_units", "nand_units"):
            value = getattr(self, name)
            if not isinstance(value, int) or isinstance(value, bool) or value < 1:
                raise ValueError(f"{name} of {value!r}: a count of at least 1")
        if self.delay_l < self.l - 1e-9:
            raise ValueError(f"delay_l of {self.delay_l:g} um is shorter than the logic's {self.l:g} um")
        # each row checks its own sizes as it is made
        self.rows()

    def rows(self):
        """Every row of the block by name; a pmos row's name ends in _p, an nmos row's in _n."""
        rows = {}

        def pair(name, n_w, p_w, l, units, top, bottom=None):
            # inverters as (gate, output, units)
            rows[f"{name}_n"] = build_row(f"{name}_n", "nfet_01v8", n_w, l,
                                          [Unit(gate, out, "vss") for gate, out, count in units for _ in range(count)],
                                          "vss", top, bottom)
            rows[f"{name}_p"] = build_row(f"{name}_p", "pfet_01v8", p_w, l,
                                          [Unit(gate, out, "vdd") for gate, out, count in units for _ in range(count)],
                                          "vdd", top, bottom)

        # each phase: phi to n to p, phi to pb, p through a slow inverter to a, a to pd to pdb;
        # lclk is p1 inverted beside the slow inverter of phase 1, which shares its gate
        for k in (1, 2):
            phi, n, a = f"phi{k}", f"n{k}", f"a{k}"
            p, pb, pd, pdb = f"p{k}", f"p{k}b", f"p{k}d", f"p{k}db"
            pair(f"phase{k}", self.phase_n_w, self.phase_p_w, self.l,
                 [(phi, n, 1), (phi, pb, self.phase_units), (n, p, self.phase_units)], phi, n)
            latch = [(p, "lclk", self.latch_units)] if k == 1 else []
            pair(f"delay{k}", self.delay_n_w, self.delay_p_w, self.delay_l, [(p, a, 1)] + latch, p)
            pair(f"drive{k}", self.drive_n_w, self.drive_p_w, self.l,
                 [(a, pd, self.delayed_units), (pd, pdb, self.delayed_b_units)], a, pd)

        # dh = p2d and q, dl = p2d and qb: a NAND2 drives the complement, an inverter the output
        for j in range(ELEMENTS):
            for side, data in (("h", f"q{j}"), ("l", f"qb{j}")):
                out, middle = f"d{side}b{j}", f"m{side}{j}"
                # pairs of stacks mirrored about their output, p2d next to the output because it comes last
                rows[f"nand_{side}{j}_n"] = Row(f"nand_{side}{j}_n", "nfet_01v8", self.nand_n_w, self.l,
                                                ("dummy",) + (data, "p2d", "p2d", data) * self.nand_units + ("dummy",),
                                                ("vss", "vss") + (middle, out, middle, "vss") * self.nand_units + ("vss",),
                                                "vss", "p2d", data)
                rows[f"nand_{side}{j}_p"] = build_row(f"nand_{side}{j}_p", "pfet_01v8", self.nand_p_w, self.l,
                                                      [Unit(data, out, "vdd"), Unit("p2d", out, "vdd")] * self.nand_units,
                                                      "vdd", "p2d", data)
            pair(f"dac{j}", self.dac_n_w, self.dac_p_w, self.l, [(f"dhb{j}", f"dh{j}", 1), (f"dlb{j}", f"dl{j}", 1)],
                 f"dhb{j}", f"dlb{j}")

        # trim bits: tr to teb to te
        for k in range(TRIMS):
            pair(f"trim{k}", self.trim_n_w, self.trim_p_w, self.l, [(f"tr{k}", f"teb{k}", 1), (f"teb{k}", f"te{k}", 1)],
                 f"tr{k}", f"teb{k}")
        return rows


def netlist(params, name="clocks"):
    """The block as an Hdl21 module, every finger of its rows a kit device."""
    module = h.Module(name=name)
    for port in PORTS:
        module.add(h.Port(name=port))
    rows = params.rows()
    nets = {net for row in rows.values() for net in row.nets + row.gates + (row.body,)} - {"dummy"}
    for net in sorted(nets - set(PORTS)):
        module.add(h.Signal(name=net))
    for row in rows.values():
        row.add_to(module)
    return module


GAP = 2000          # nm between blocks
TRUNK = {"vdd": 800, "vss": 800}
SLOT_PITCH = 800


def floorplan(params):
    """The block's rows in lines from the bottom, each line starting with an nmos row.

    The cell's ring runs over the rings of the rows at its edges, so the first and last lines
    hold nmos rows of one height and the widest lines end with one. A line holds no more nets
    than its height gives met4 tracks. Each slow inverter sits on the line of the pd driver's
    pmos, next to its nmos, because the wiring of the node between them adds most to the delay.
    """
    # the drivers of the heavy loads also lift their supply buses, beside their rings
    own = {name: ota.own_row(row, wide_straps=True, body_bus=name.startswith(("phase", "drive", "nand")))
           for name, row in params.rows().items()}
    last = ELEMENTS - 1
    lines = [
        ["drive1_n", "drive2_n"],
        ["phase1_n", "phase1_p", "drive1_p", "delay1_p", "delay1_n"],
        ["phase2_n", "phase2_p", "drive2_p", "delay2_p", "delay2_n"],
    ]
    lines += [[f"nand_h{j}_n", f"nand_h{j}_p", f"nand_l{j}_p", f"nand_l{j}_n", f"dac{j}_p", f"dac{j}_n"]
              for j in range(last)]
    lines += [
        ["trim0_n", "trim0_p", "trim1_p", "trim1_n"],
        ["trim2_n", "trim2_p"],
        [f"nand_h{last}_n", f"nand_h{last}_p", f"nand_l{last}_p", f"dac{last}_p", f"dac{last}_n"],
        [f"nand_l{last}_n"],
    ]
    placed = [name for line in lines for name in line]
    if sorted(placed) != sorted(own):
        raise ValueError(f"the floorplan places {sorted(set(placed) ^ set(own))} not exactly once")
    return [[own[name] for name in line] for line in lines]


def layout(params, name="clocks", library=None):
    """The rows in lines inside one p-tap ring, each terminal carried on met4 to a met3 trunk right of the ring."""
    library = library or db.Layout()
    library.dbu = tech.DBU
    canvas = Canvas(library, name)
    return draw_in_ring(canvas, floorplan(params), PORTS, TRUNK, GAP, SLOT_PITCH, shared_trunks=True)
