from __future__ import annotations

import dataclasses

import hdl21 as h

from . import bias, caps, clocks, cmfb, comparator, ladder, ota, switches

PORTS = (["vinp", "vinn", "vrefp", "vrefn", "vcm", "vcmi", "ibias", "phi1", "phi2", "tr0", "tr1", "tr2"]
         + [f"y21_{k}" for k in range(4)] + [f"y22_{k}" for k in range(4)] + ["vdd", "vss"])

# nets that the benches probe: the integrator outputs, the OTA's inputs and the Q22 inputs
PROBES = ["outp", "outn", "vgp", "vgn", "sp", "sn"]

# thresholds from -1.5 to 1.5 LSB: each comparator's (tapp, tapn), q high above its threshold
Q21_TAPS = (("vrefn", "vrefp"), ("t21m", "t21p"), ("t21p", "t21m"), ("vrefp", "vrefn"))
Q22_TAPS = (("t22mm", "t22pp"), ("t22m", "t22p"), ("t22p", "t22m"), ("t22pp", "t22mm"))


@dataclasses.dataclass(frozen=True)
class Stage2Params:
    ota: ota.OtaParams = ota.OtaParams()
    cmfb: cmfb.CmfbParams = cmfb.CmfbParams()
    comparator: comparator.ComparatorParams = comparator.ComparatorParams()
    caps: caps.CapsParams = caps.CapsParams()
    ladder: ladder.LadderParams = ladder.LadderParams()
    clocks: clocks.ClocksParams = clocks.ClocksParams()
    switches: switches.SwitchParams = switches.SwitchParams()
    bias: bias.BiasParams = bias.BiasParams()

    def __post_init__(self):
        trims = len(self.caps.trims)
        if trims != 3:
            raise ValueError(f"{trims} trim groups: the stage has a 3-bit trim input")
        if self.caps.dac_elements != 4:
            raise ValueError(f"{self.caps.dac_elements} DAC elements: a five-level DAC has four")


def connect(module, instance, ports, name):
    module.add(instance(**{port: getattr(module, net) for port, net in ports.items()}), name=name)


def netlist(params, name="stage2"):
    """The stage as an Hdl21 module of its cells' modules."""
    module = h.Module(name=name)
    for port in PORTS:
        module.add(h.Port(name=port))

    side_nets = {side: switches.side_switches(side) for side in "pn"}
    nets = set(PROBES) | {"cmc", "iota", "lclk"} | {f"icmp{k}" for k in range(8)}
    nets |= {f"y{bank}b_{k}" for bank in (21, 22) for k in range(4)}
    nets |= set(ladder.PORTS) | set(clocks.PORTS)
    for group in side_nets.values():
        nets |= {net for one in group for net in (one.a, one.b, one.en, one.enb) if net}
    for net in sorted(nets - set(PORTS) - {"sub", "q0", "q1", "q2", "q3", "qb0", "qb1", "qb2", "qb3"}):
        module.add(h.Signal(name=net))

    # the integrator: ci from outp to the OTA's inn, so side p's virtual ground vgp is inn
    connect(module, ota.netlist(params.ota, f"{name}_ota"),
            dict(inp="vgn", inn="vgp", outp="outp", outn="outn", cmc="cmc", vcm="vcm", vcmi="vcmi", ibias="iota",
                 vdd="vdd", vss="vss"), "ota")
    connect(module, cmfb.netlist(params.cmfb, f"{name}_cmfb"),
            dict(outp="outp", outn="outn", cmc="cmc", vcm="vcm", phi1="p1", phi1b="p1b", phi2="p2", phi2b="p2b",
                 vdd="vdd", vss="vss"), "cmfb")

    array = caps.netlist(params.caps, f"{name}_caps")
    for side in "pn":
        ports = {port: f"{port}_{side}" for port in caps.PORTS}
        ports.update(vg=f"vg{side}", out=f"out{side}", s=f"s{side}", sub="vss")
        connect(module, array, ports, f"caps_{side}")
        group = side_nets[side]
        connect(module, switches.netlist(params.switches, group, f"{name}_switches_{side}"),
                {net: net for net in dict.fromkeys(n for one in group for n in (one.a, one.b, one.en, one.enb) if n)}
                | {"vdd": "vdd", "vss": "vss"}, f"switches_{side}")

    connect(module, ladder.netlist(params.ladder, f"{name}_ladder"),
            {port: port for port in ladder.PORTS} | {"sub": "vss"}, "ladder")

    latch = comparator.netlist(params.comparator, f"{name}_comparator")
    for bank, inputs, taps in ((21, ("outp", "outn"), Q21_TAPS), (22, ("sp", "sn"), Q22_TAPS)):
        for k, (tapp, tapn) in enumerate(taps):
            index = 4 * (bank - 21) + k
            connect(module, latch, dict(inp=inputs[0], inn=inputs[1], tapp=tapp, tapn=tapn, clk="lclk",
                                        q=f"y{bank}_{k}", qb=f"y{bank}b_{k}", ibias=f"icmp{index}",
                                        vdd="vdd", vss="vss"), f"q{bank}_{k}")

    ports = {port: port for port in clocks.PORTS}
    ports.update({f"q{k}": f"y22_{k}" for k in range(4)} | {f"qb{k}": f"y22b_{k}" for k in range(4)})
    connect(module, clocks.netlist(params.clocks, f"{name}_clocks"), ports, "clocks")

    connect(module, bias.netlist(params.bias, f"{name}_bias"), {port: port for port in bias.PORTS}, "bias")
    return module
