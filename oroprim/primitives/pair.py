import dataclasses

import hdl21 as h
import klayout.db as db

from ..devices import mos
from ..devices.array import draw_matched_row
from ..draw import GRID_NM, Canvas
from ..tech import sky130 as tech
from .netlist import add_fingers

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
        step = self.fingers * GRID_NM
        if round(self.w * 1000, 6) % step:
            raise ValueError(f"{self.device}: W {self.w} um is drawn as {self.fingers} fingers of {self.finger_w} um, "
                             f"off the {tech.GRID} um grid; a W on a {step / 1000:g} um step keeps every finger on it")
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
    nets = params.diffusion_order()
    terminals = []
    for k, gate in enumerate(params.gate_order()):
        if gate == "dummy":
            terminals.append(dict(d=nets[k + 1], g="b", s=nets[k], b="b"))
        else:
            drain = nets[k + 1] if nets[k + 1] != "s" else nets[k]
            terminals.append(dict(d=drain, g="g" + gate.lower(), s="s", b="b"))
    add_fingers(module, params.device, params.finger_w, params.l, terminals)
    return module


def layout(params, name="pair", library=None):
    """Draws the pair in its ring: p-tap around n-devices, n-tap in an n-well around p-devices."""
    library = library or db.Layout()
    library.dbu = tech.DBU
    canvas = Canvas(library, name)
    gates = ["g" + gate.lower() if gate != "dummy" else gate for gate in params.gate_order()]
    drawn = draw_matched_row(canvas, params.device, params.finger_w, params.l, gates, params.diffusion_order(),
                             top="ga", bottom="gb", buses=["da", "s", "db"], clearance=params.clearance)

    # pins in the order of the .subckt line
    canvas.pin("da", "met2", drawn.buses["da"])
    canvas.pin("db", "met2", drawn.buses["db"])
    canvas.pin("ga", "met1", drawn.straps["ga"])
    canvas.pin("gb", "met1", drawn.straps["gb"])
    canvas.pin("s", "met2", drawn.buses["s"])
    canvas.pin("b", "met1", drawn.body)
    return canvas
