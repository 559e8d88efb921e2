import dataclasses

from ...devices import mos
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
