import dataclasses

import hdl21 as h

from ...primitives import mirror

PORTS = ["ibias", "iota"] + [f"icmp{k}" for k in range(8)] + ["vdd", "vss"]


@dataclasses.dataclass(frozen=True)
class BiasParams:
    """IBIAS into an nmos mirror, whose output feeds a pmos mirror that sources each cell's bias."""

    n_w: float = 2.0            # unit, um; 5 uA a unit at 10 uA in
    n_l: float = 4.0
    p_w: float = 2.0            # unit, um; 2.5 uA a unit
    p_l: float = 4.0
    ota_units: int = 4
    comparator_units: int = 2
    comparators: int = 8

    def __post_init__(self):
        if self.comparators != 8:
            raise ValueError(f"{self.comparators} comparators: the stage has two banks of four")
        for name in ("ota_units", "comparator_units"):
            value = getattr(self, name)
            if not isinstance(value, int) or value < 2 or value % 2:
                raise ValueError(f"{name} of {value!r}: an even count of at least 2, so every centroid lies in the middle")
        self.mirrors()

    def mirrors(self):
        return {
            "sink": mirror.MirrorParams(device="nfet_01v8", w=self.n_w, l=self.n_l, ratios=(2, 2)),
            "source": mirror.MirrorParams(device="pfet_01v8", w=self.p_w, l=self.p_l,
                                          ratios=(4, self.ota_units) + (self.comparator_units,) * self.comparators),
        }


def netlist(params, name="bias"):
    module = h.Module(name=name)
    for port in PORTS:
        module.add(h.Port(name=port))
    module.add(h.Signal(name="pb"))
    mirrors = params.mirrors()
    sink = mirror.netlist(mirrors["sink"], f"{name}_sink")
    module.add(sink(d0=module.ibias, d1=module.pb, s=module.vss, b=module.vss), name="sink")
    source = mirror.netlist(mirrors["source"], f"{name}_source")
    outputs = ["pb", "iota"] + [f"icmp{k}" for k in range(params.comparators)]
    ports = {f"d{k}": getattr(module, net) for k, net in enumerate(outputs)}
    module.add(source(**ports, s=module.vdd, b=module.vdd), name="source")
    return module
