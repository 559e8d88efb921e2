import dataclasses

import hdl21 as h
import klayout.db as db

from ..devices import mos
from ..devices.array import close_ring, draw_matched_row
from ..draw import Box, Canvas, nm, rule, via_stack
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
    cancel: bool = False        # half-size switches on the complementary clock at a and at b

    def __post_init__(self):
        if self.flavour not in FLAVOURS:
            raise ValueError(f"flavour {self.flavour!r} is neither lvt nor std")
        for fingers in (self.fingers_n, self.fingers_p):
            if not isinstance(fingers, int) or fingers < 1:
                raise ValueError(f"{fingers!r} fingers: each device needs at least one")
        if self.dummies < 1:
            raise ValueError("a switch needs at least one dummy finger at each end of each row")
        if self.cancel and (self.fingers_n % 2 or self.fingers_p % 2):
            raise ValueError("half-size cancelling switches need an even finger count in each row")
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

    def cancel_row(self, kind):
        """Half of the switch's fingers on the complementary clock with both sides on a, one
        finger held off by the body, and the other half with both sides on b."""
        half = (self.fingers_n if kind == "n" else self.fingers_p) // 2
        gate = "enb" if kind == "n" else "en"
        gates = ["dummy"] * self.dummies + [gate] * half + ["off"] + [gate] * half + ["dummy"] * self.dummies
        nets = ["a"] * (self.dummies + half + 1) + ["b"] * (half + 1 + self.dummies)
        return gates, nets


def netlist(params, name="tgate"):
    module = h.Module(name=name)
    for port in PORTS:
        module.add(h.Port(name=port))
    for kind, device, w, l, fingers, body in (("n", params.nfet, params.wn, params.ln, params.fingers_n, "vss"),
                                              ("p", params.pfet, params.wp, params.lp, params.fingers_p, "vdd")):
        rows = [("", params.row(kind))] + ([("c", params.cancel_row(kind))] if params.cancel else [])
        for tag, (gates, nets) in rows:
            terminals = [dict(d=nets[k + 1], g=body if gate in ("dummy", "off") else gate, s=nets[k], b=body)
                         for k, gate in enumerate(gates)]
            add_fingers(module, device, round(w / fingers, 6), l, terminals, prefix=f"m{tag}{kind}")
    return module


ROW_SPACING = 1.0   # um between a switch row and its cancelling row
STACK = 500         # nm, side of a via stack from met1 to met4, for the met3 area rule
ROUTE = 400         # nm, met4 gate routes


def extend(canvas, strap, side, reach, floor):
    """Lengthens a gate strap past its row and returns the box where a via stack fits.

    The stack is centred on the strap, but over a narrow row it is raised so that it stays m1.2
    above floor, the top of the row's met1 columns.
    """
    bottom = max(strap.center_y // 5 * 5 - STACK // 2, floor + rule("m1.2"))
    if side == "right":
        box = Box(strap.right, bottom, strap.right + reach, bottom + STACK)
        canvas.rect("met1", Box(strap.right - rule("m1.1"), strap.bottom, box.right, strap.top))
        return Box(box.right - STACK, box.bottom, box.right, box.top)
    box = Box(strap.left - reach, bottom, strap.left, bottom + STACK)
    canvas.rect("met1", Box(box.left, strap.bottom, strap.left + rule("m1.1"), strap.top))
    return Box(box.left, box.bottom, box.left + STACK, box.top)


def landing(canvas, bus, x, upward):
    """A via2 on a met2 bus at x, its met2 grown away from the neighbouring bus, and met3 over it."""
    cut, enclosure = rule("via2.1a"), rule("via2.4")
    side = rule("via2.5")
    if upward:
        cut_box = Box(x - cut // 2, bus.bottom + enclosure, x + cut // 2, bus.bottom + enclosure + cut)
    else:
        cut_box = Box(x - cut // 2, bus.top - enclosure - cut, x + cut // 2, bus.top - enclosure)
    canvas.rect("via2", cut_box)
    canvas.rect("met2", Box(cut_box.left - side, cut_box.bottom - enclosure, cut_box.right + side, cut_box.top + enclosure).union(
        Box(cut_box.left - side, bus.bottom, cut_box.right + side, bus.top)))
    return cut_box


def draw_side(canvas, params, kind, x):
    """One row of the switch, with its cancelling row below it when asked, in one ring."""
    device = params.nfet if kind == "n" else params.pfet
    w, l, fingers = (params.wn, params.ln, params.fingers_n) if kind == "n" else (params.wp, params.lp, params.fingers_p)
    finger_w = round(w / fingers, 6)
    gates, nets = params.row(kind)
    with canvas.group() as group:
        main = draw_matched_row(canvas, device, finger_w, l, gates, nets, top=gates[params.dummies],
                                buses=["a", "b"], clearance=params.clearance, x=x, ring=False)
        pads = list(main.pads)
        cancel = None
        if params.cancel:
            scratch = Canvas(db.Layout(), "cancel")
            gates, nets = params.cancel_row(kind)
            row = draw_matched_row(scratch, device, finger_w, l, gates, nets, top=gates[params.dummies], bottom="off",
                                   buses=["a", "b"], x=x, ring=False)
            shift = group.extent.bottom - nm(ROW_SPACING) - scratch.extent.top
            canvas.insert(scratch, 0, shift)
            cancel = row.moved(0, shift)
            pads += cancel.pads

            # gate stacks for the met4 routes: the switch row's at its left end, the cancelling row's at its right
            stacks = (extend(canvas, main.straps[main_gate(kind)], "left", 2 * STACK, top_column(main.row)),
                      extend(canvas, cancel.straps[cancel_gate(kind)], "right", 2 * STACK, top_column(row.row) + shift))
            for stack in stacks:
                via_stack(canvas, stack, "met1", "met4")

            # a and b of the two rows joined on met3 near the left end
            for net, column in (("a", 1), ("b", 3)):
                middle = main.row.columns[column].center_x
                upward = net == "b"
                top = landing(canvas, main.buses[net], middle, upward)
                bottom = landing(canvas, cancel.buses[net], middle, upward)
                half = rule("via2.1a") // 2 + rule("m3.4")
                canvas.rect("met3", Box(middle - half, bottom.bottom - rule("m3.4"), middle + half, top.top + rule("m3.4")))
    inner, outer = close_ring(canvas, group.extent, kind, pads, params.clearance)
    if cancel:
        off = cancel.straps["off"]
        canvas.rect("met1", Box(inner.left, off.bottom, off.left + rule("m1.1"), off.top))
        return main, stacks, inner, outer
    return main, None, inner, outer


def top_column(row):
    return max(column.top for column in row.columns)


def main_gate(kind):
    return "en" if kind == "n" else "enb"


def cancel_gate(kind):
    return "enb" if kind == "n" else "en"


def route_gates(canvas, sides):
    """met4 from each cancelling row's gate stack to the other side's switch gate stack.

    The n-side route runs right at the height of its stack and rises to the p-side's strap.
    The p-side route first drops below both stacks, runs left and rises to the n-side's strap,
    so the two never cross.
    """
    n_main, n_cancel = sides["n"][1]
    p_main, p_cancel = sides["p"][1]
    half = ROUTE // 2
    y = n_cancel.center_y // 5 * 5
    canvas.rect("met4", Box(n_cancel.left, y - half, p_main.right, y + half))
    canvas.rect("met4", Box(p_main.left, y - half, p_main.right, p_main.top))
    low = min(n_cancel.bottom, p_cancel.bottom) - nm(ROW_SPACING) - ROUTE
    canvas.rect("met4", Box(p_cancel.left, low, p_cancel.right, p_cancel.top))
    canvas.rect("met4", Box(n_main.left, low, p_cancel.right, low + ROUTE))
    canvas.rect("met4", Box(n_main.left, low, n_main.right, n_main.top))


def draw_rows(canvas, params, shift):
    sides = {}
    x = 0
    for kind in ("n", "p"):
        sides[kind] = draw_side(canvas, params, kind, x)
        x = sides[kind][3].right + shift
    return sides


def layout(params, name="tgate", library=None):
    """The n-row in its p-tap ring beside the p-row in its n-well, joined by the a and b buses on met2.

    With cancel, each ring also holds a cancelling row below the switch row, and met4 carries
    each cancelling row's gate to the other side's gate strap.
    """
    library = library or db.Layout()
    library.dbu = tech.DBU

    # a first drawing finds how far the p-row's ring and well reach left of its origin
    trial = draw_rows(Canvas(db.Layout(), "trial"), params, 0)
    shift = trial["n"][3].right - trial["p"][3].left + rule("difftap.10") + nm(params.spacing)

    canvas = Canvas(library, name)
    sides = draw_rows(canvas, params, shift)
    rows = {kind: side[0] for kind, side in sides.items()}
    for net in ("a", "b"):
        left, right = rows["n"].buses[net], rows["p"].buses[net]
        canvas.rect("met2", Box(left.right - rule("m2.1"), left.bottom, right.left + rule("m2.1"), left.top))
    if params.cancel:
        route_gates(canvas, sides)

    canvas.pin("a", "met2", rows["n"].buses["a"])
    canvas.pin("b", "met2", rows["n"].buses["b"])
    canvas.pin("en", "met1", rows["n"].straps["en"])
    canvas.pin("enb", "met1", rows["p"].straps["enb"])
    canvas.pin("vdd", "met1", Box(sides["p"][3].left, sides["p"][3].bottom, sides["p"][3].right, sides["p"][2].bottom))
    canvas.pin("vss", "met1", Box(sides["n"][3].left, sides["n"][3].bottom, sides["n"][3].right, sides["n"][2].bottom))
    return canvas
