import collections
import dataclasses

from ...devices import mos
from ...devices.taps import RING_WIDTH, draw_tap_ring
from ...draw import Box, channel, nm, via_point
from ...primitives.netlist import add_fingers


@dataclasses.dataclass(frozen=True)
class Unit:
    gate: str
    drain: str
    source: str


@dataclasses.dataclass(frozen=True)
class Row:
    """Fingers of several devices on one diffusion strip, as both generators draw and netlist them.

    gates names each finger's gate net ("dummy" for a dummy, whose gate is the body), and nets
    every source/drain column from left to right. The gates of net top join a poly bar above the
    diffusion, those of net bottom one below it.
    """

    name: str
    device: str
    w: float            # one finger, um
    l: float
    gates: tuple
    nets: tuple
    body: str
    top: str
    bottom: str = None
    tied_up: tuple = ()

    def __post_init__(self):
        mos.check_size(self.device, self.w, self.l)
        if len(self.nets) != len(self.gates) + 1:
            raise ValueError(f"row {self.name}: a row needs one more column than it has fingers")
        for gate in self.gates:
            if gate not in ("dummy", self.top, self.bottom):
                raise ValueError(f"row {self.name}: gate {gate} is on neither gate bar")

    @property
    def buses(self):
        """Column nets in the order of their met2 buses from the bottom."""
        return list(dict.fromkeys(self.nets))

    def terminals(self):
        return [dict(d=self.nets[k + 1], g=self.body if gate == "dummy" else gate, s=self.nets[k], b=self.body)
                for k, gate in enumerate(self.gates)]

    def add_to(self, module):
        return add_fingers(module, self.device, self.w, self.l, self.terminals(), prefix=f"m{self.name}_")


def build_row(name, device, w, l, units, body, top, bottom=None, dummies=1, tied_up=(), apart=None):
    """A row of two-finger units, each with its drain between its two gates.

    Units side by side share their source column when their sources agree. Between two that
    do not, one finger with its gate on net apart keeps them apart; apart is one of the gate
    bars, held at a level that turns the finger off.
    """
    gates, nets = [], [units[0].source]
    for unit in units:
        if nets[-1] != unit.source:
            if apart is None or apart not in (top, bottom):
                raise ValueError(f"row {name}: units with sources {nets[-1]} and {unit.source} meet, and no gate bar keeps them apart")
            gates.append(apart)
            nets.append(unit.source)
        gates += [unit.gate, unit.gate]
        nets += [unit.drain, unit.source]
    gates = ["dummy"] * dummies + gates + ["dummy"] * dummies
    nets = [nets[0]] * dummies + nets + [nets[-1]] * dummies
    return Row(name, device, w, l, tuple(gates), tuple(nets), body, top, bottom, tuple(tied_up))


def check_edges(lines, gap):
    """Refuses a plan whose blocks at the cell's edges are not all in p-tap rings, or would come too close to them."""
    left = min(block.placed.left for line in lines for block in line)
    right = max(block.placed.right for line in lines for block in line)
    for k, line in enumerate(lines):
        blocks = [block for block in line if block.tap is not None or block.terminals]
        first, last = blocks[0], line[-1]
        if first.placed.left == left and first.tap != "p":
            raise ValueError(f"line {k} starts with {first.name}, which is not in a p-tap ring")
        if last.placed.right == right and last.tap != "p":
            raise ValueError(f"line {k} ends at the cell's edge with {last.name}, which is not in a p-tap ring")
        if 0 < right - last.placed.right < gap // 2:
            raise ValueError(f"line {k} ends {right - last.placed.right} nm short of the cell's edge, too near its ring")
    for line in (lines[0], lines[-1]):
        if len({block.placed.height for block in line}) != 1 or any(block.tap != "p" for block in line):
            raise ValueError("the first and last lines must hold p-tap blocks of one height")


def draw_in_ring(canvas, lines, ports, trunk, gap, slot_pitch, quiet=(), shared_trunks=False):
    """Places lines of blocks inside one p-tap ring and carries each terminal on met4 to a met3
    trunk right of the ring; quiet nets get trunks side by side, between the ports and the rest.

    The cell's ring runs over the rings of the blocks at its edges, whose contacts serve it there.
    """
    placed = channel.place(canvas, lines, gap)
    check_edges(lines, gap)
    ring = canvas.extent
    inner = ring.grow(-nm(RING_WIDTH))
    draw_tap_ring(canvas, "p", inner, covered=[block.placed for line in lines for block in line if block.tap == "p"])

    # a net inside one block only, such as a stack's middle, needs no route
    count = collections.Counter(one.net for terminals, _ in placed for one in terminals)
    placed = [([one for one in terminals if count[one.net] > 1 or one.net in ports], band) for terminals, band in placed]
    nets = sorted({one.net for terminals, _ in placed for one in terminals})
    missing = set(ports) - set(nets)
    if missing:
        raise ValueError(f"ports {sorted(missing)} reach no block")
    order = [net for net in ports if net not in trunk and net not in quiet] + list(quiet) \
        + [net for net in nets if net not in ports and net not in quiet] + list(trunk)
    trunks = channel.route_lines(canvas, placed, ring.right + gap, order, trunk, gap // 2 - channel.TRACK_PITCH // 4,
                                 slot_pitch, shared_risers=True, shared_trunks=shared_trunks)

    # the cell's ring joins the vss trunk on met1, under the other trunks
    vss = trunks["vss"]
    y = vss.bottom + channel.PAD // 2
    canvas.rect("met1", Box(inner.right, y - channel.PAD // 2, vss.center_x + channel.PAD // 2, y + channel.PAD // 2))
    via_point(canvas, vss.center_x, y, "met1", "met3", channel.PAD)
    for port in ports:
        canvas.pin(port, "met3", trunks[port])
    return canvas
