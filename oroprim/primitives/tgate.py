import dataclasses

import hdl21 as h
import klayout.db as db

from ..devices import mos
from ..devices.array import draw_matched_row
from ..draw import Box, Canvas, nm, rule
from ..tech import sky130 as tech
from .netlist import add_fingers

PORTS = ["a", "b", "en", "enb", "vdd", "vss"]
FLAVOURS = {"lvt": ("nfet_01v8_lvt", "pfet_01v8_lvt"), "std": ("nfet_01v8", "pfet_01v8")}


@dataclasses.dataclass(frozen=True)
class TgateParams:
    flavour: str = "lvt"
    wn: float = 8.0             # um
    wp: float = 16.0
    ln: float = 0.15
    lp: float = 0.35
    fingers_n: int = 4
    fingers_p: int = 8
    dummies: int = 1            # dummy fingers at each end of each row
    clearance: float = 0.5      # from the devices to their ring, um
    spacing: float = 0.6        # between the two rings, um

    def __post_init__(self):
        if self.flavour not in FLAVOURS:
            raise ValueError(f"flavour {self.flavour!r} is neither lvt nor std")
        for fingers in (self.fingers_n, self.fingers_p):
            if not isinstance(fingers, int) or fingers < 1:
                raise ValueError(f"{fingers!r} fingers: each device needs at least one")
        if self.dummies < 1:
            raise ValueError("a switch needs at least one dummy finger at each end of each row")
        if nm(self.wn / self.fingers_n) != nm(self.wp / self.fingers_p):
            raise ValueError("the n and p fingers must be equally wide, so the a and b buses of the two rows line up")
        mos.check_size(self.nfet, self.wn / self.fingers_n, self.ln)
        mos.check_size(self.pfet, self.wp / self.fingers_p, self.lp)

    @property
    def nfet(self):
        return FLAVOURS[self.flavour][0]

    @property
    def pfet(self):
        return FLAVOURS[self.flavour][1]

    def columns(self, fingers):
        """Source/drain nets of one row: a and b alternate, and the dummies' outer columns take the end's net."""
        inner = ["a" if k % 2 == 0 else "b" for k in range(fingers + 1)]
        return [inner[0]] * self.dummies + inner + [inner[-1]] * self.dummies

    def row(self, kind):
        fingers = self.fingers_n if kind == "n" else self.fingers_p
        gate = "en" if kind == "n" else "enb"
        return ["dummy"] * self.dummies + [gate] * fingers + ["dummy"] * self.dummies, self.columns(fingers)


def netlist(params, name="tgate"):
    module = h.Module(name=name)
    for port in PORTS:
        module.add(h.Port(name=port))
    for kind, device, w, l, fingers, body in (("n", params.nfet, params.wn, params.ln, params.fingers_n, "vss"),
                                              ("p", params.pfet, params.wp, params.lp, params.fingers_p, "vdd")):
        gates, nets = params.row(kind)
        terminals = [dict(d=nets[k + 1], g=body if gate == "dummy" else gate, s=nets[k], b=body) for k, gate in enumerate(gates)]
        add_fingers(module, device, round(w / fingers, 6), l, terminals, prefix=f"m{kind}")
    return module


def draw_rows(canvas, params, shift):
    rows = {}
    x = 0
    for kind, device, w, l, fingers in (("n", params.nfet, params.wn, params.ln, params.fingers_n),
                                        ("p", params.pfet, params.wp, params.lp, params.fingers_p)):
        gates, nets = params.row(kind)
        rows[kind] = draw_matched_row(canvas, device, round(w / fingers, 6), l, gates, nets,
                                      top=gates[params.dummies], buses=["a", "b"], clearance=params.clearance, x=x)
        x = rows[kind].outer.right + shift
    return rows


def layout(params, name="tgate", library=None):
    """The n-row in its p-tap ring beside the p-row in its n-well, joined by the a and b buses on met2."""
    library = library or db.Layout()
    library.dbu = tech.DBU

    # a first drawing finds how far the p-row's ring and well reach left of its origin
    trial = draw_rows(Canvas(db.Layout(), "trial"), params, 0)
    reach = trial["n"].outer.right - trial["p"].outer.left + rule("difftap.10") + nm(params.spacing)

    canvas = Canvas(library, name)
    rows = draw_rows(canvas, params, reach)
    for net in ("a", "b"):
        left, right = rows["n"].buses[net], rows["p"].buses[net]
        canvas.rect("met2", Box(left.right - rule("m2.1"), left.bottom, right.left + rule("m2.1"), left.top))

    canvas.pin("a", "met2", rows["n"].buses["a"])
    canvas.pin("b", "met2", rows["n"].buses["b"])
    canvas.pin("en", "met1", rows["n"].straps["en"])
    canvas.pin("enb", "met1", rows["p"].straps["enb"])
    canvas.pin("vdd", "met1", rows["p"].body)
    canvas.pin("vss", "met1", rows["n"].body)
    return canvas
