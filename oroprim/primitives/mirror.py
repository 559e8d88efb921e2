import dataclasses

import hdl21 as h
import klayout.db as db

from ..devices import mos
from ..devices.array import draw_matched_row
from ..draw import GRID_NM, Canvas
from ..tech import sky130 as tech
from .netlist import add_fingers


def centroid_order(counts):
    """A symmetric order of units, so every device has its centroid in the middle of the row.

    Each device's units are split in two equal halves mirrored about the centre; a device with
    an odd count puts its last unit in the middle, so at most one count may be odd.
    """
    odd = [k for k, count in enumerate(counts) if count % 2]
    if len(odd) > 1:
        raise ValueError(f"ratios {list(counts)} have more than one odd entry, so no row puts every centroid in the middle")
    halves = [count // 2 for count in counts]
    total = sum(halves)
    placed = [0] * len(counts)
    left = []
    for t in range(total):
        behind = [halves[k] * (t + 1) / total - placed[k] if placed[k] < halves[k] else float("-inf") for k in range(len(counts))]
        pick = behind.index(max(behind))
        placed[pick] += 1
        left.append(pick)
    return left + odd + left[::-1]


@dataclasses.dataclass(frozen=True)
class MirrorParams:
    device: str = "nfet_01v8"
    w: float = 4.0              # one unit, um
    l: float = 4.0
    ratios: tuple = (1, 4)      # units of the input device first
    dummies: int = 1            # dummy fingers at each end
    diode: bool = True          # the input device's drain drives the gates
    clearance: float = 0.5      # from the drawn devices to the ring, um

    def __post_init__(self):
        if len(self.ratios) < 2:
            raise ValueError("a mirror needs an input and at least one output")
        for ratio in self.ratios:
            if not isinstance(ratio, int) or ratio < 1:
                raise ValueError(f"ratio entry {ratio!r} cannot be placed: every entry is a whole number of units, at least 1")
        if self.dummies < 1:
            raise ValueError("a mirror needs at least one dummy finger at each end")
        split = f"unit W {self.w} um is drawn as 2 fingers of {self.finger_w} um"
        if round(self.w * 1000, 6) % (2 * GRID_NM):
            raise ValueError(f"{self.device}: {split}, off the {tech.GRID} um grid; "
                             f"a unit W on a {2 * tech.GRID:g} um step keeps both fingers on it")
        try:
            mos.check_size(self.device, self.finger_w, self.l)
        except ValueError as error:
            raise ValueError(f"{split}: {error}") from None
        centroid_order(self.ratios)

    @property
    def finger_w(self):
        """Each unit is two fingers on either side of its drain."""
        return round(self.w / 2, 6)

    @property
    def drains(self):
        return [f"d{k}" for k in range(len(self.ratios))]

    @property
    def gate(self):
        return "d0" if self.diode else "g"

    @property
    def ports(self):
        return self.drains + ([] if self.diode else ["g"]) + ["s", "b"]

    def finger_order(self):
        """The device of every finger from left to right, None for a dummy."""
        order = []
        for unit in centroid_order(self.ratios):
            order += [unit, unit]
        return [None] * self.dummies + order + [None] * self.dummies

    def diffusion_order(self):
        nets = ["s"]
        for k, device in enumerate(self.finger_order()):
            first_of_unit = device is not None and (k - self.dummies) % 2 == 0
            nets.append(f"d{device}" if first_of_unit else "s")
        return nets


def netlist(params, name="mirror"):
    """The mirror as an Hdl21 module, one kit device for each drawn finger."""
    module = h.Module(name=name)
    for port in params.ports:
        module.add(h.Port(name=port))
    nets = params.diffusion_order()
    terminals = []
    for k, owner in enumerate(params.finger_order()):
        if owner is None:
            terminals.append(dict(d=nets[k + 1], g="b", s=nets[k], b="b"))
        else:
            terminals.append(dict(d=f"d{owner}", g=params.gate, s="s", b="b"))
    add_fingers(module, params.device, params.finger_w, params.l, terminals)
    return module


def layout(params, name="mirror", library=None):
    library = library or db.Layout()
    library.dbu = tech.DBU
    canvas = Canvas(library, name)
    gates = ["dummy" if owner is None else params.gate for owner in params.finger_order()]
    buses = [params.drains[0], "s"] + params.drains[1:]
    drawn = draw_matched_row(canvas, params.device, params.finger_w, params.l, gates, params.diffusion_order(),
                             top=params.gate, buses=buses, tied_up=["d0"] if params.diode else [],
                             clearance=params.clearance)
    for drain in params.drains:
        canvas.pin(drain, "met2", drawn.buses[drain])
    if not params.diode:
        canvas.pin("g", "met1", drawn.straps["g"])
    canvas.pin("s", "met2", drawn.buses["s"])
    canvas.pin("b", "met1", drawn.body)
    return canvas
