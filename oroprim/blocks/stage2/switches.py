import dataclasses

import hdl21 as h

from ...primitives import tgate
from .rows import Row

# at ss_cold a gate of the reference size (8/16 um) measured 1919 ohm at mid-supply, so the
# integration path's 300 ohm needs seven times its width
INTEGRATE = tgate.TgateParams(wn=56.0, wp=112.0, fingers_n=7, fingers_p=14)
SAMPLE = tgate.TgateParams(wn=16.0, wp=32.0, fingers_n=2, fingers_p=4)
DAC = tgate.TgateParams(wn=14.0, wp=28.0, fingers_n=2, fingers_p=4)
SMALL = tgate.TgateParams(wn=4.0, wp=8.0, fingers_n=1, fingers_p=2)
TINY = tgate.TgateParams(wn=2.0, wp=4.0, fingers_n=1, fingers_p=2)


@dataclasses.dataclass(frozen=True)
class Switch:
    name: str
    kind: str           # a key of SwitchParams.kinds(), or "top"
    a: str
    b: str
    en: str
    enb: str = None


@dataclasses.dataclass(frozen=True)
class SwitchParams:
    integrate: tgate.TgateParams = INTEGRATE     # bottom plates to vcm while their charge moves into ci
    sample: tgate.TgateParams = SAMPLE           # bottom plates to the input
    dac: tgate.TgateParams = DAC                 # one DAC element to a reference
    small: tgate.TgateParams = SMALL             # DAC reset, summing network, trim selection
    tiny: tgate.TgateParams = TINY               # an unselected trim unit held at vcm
    top_w: float = 2.0                           # nmos top-plate switch finger, um
    top_l: float = 0.15
    top_fingers: int = 4
    top_device: str = "nfet_01v8_lvt"

    def __post_init__(self):
        for kind, params in self.kinds().items():
            if not isinstance(params, tgate.TgateParams):
                raise ValueError(f"{kind} switch of {params!r}: the stage's gates are tgates, given by TgateParams")
            if params.flavour != "lvt":
                raise ValueError(f"{kind} switch: gates that pass signals near mid-supply are of low-threshold devices")
        if not isinstance(self.top_fingers, int) or self.top_fingers < 1:
            raise ValueError(f"{self.top_fingers!r} fingers: a top-plate switch needs at least one")
        self.top_row()

    def kinds(self):
        return {"integrate": self.integrate, "sample": self.sample, "dac": self.dac, "small": self.small, "tiny": self.tiny}

    def top_row(self):
        """An nmos-only switch between a and b, dummies at both ends with their gates on the body."""
        gates = ("dummy",) + ("en",) * self.top_fingers + ("dummy",)
        inner = ["a" if k % 2 == 0 else "b" for k in range(self.top_fingers + 1)]
        nets = (inner[0],) + tuple(inner) + (inner[-1],)
        return Row("top", self.top_device, self.top_w, self.top_l, gates, nets, "vss", "en")


PHASE = {1: ("p1", "p1b", "p1d", "p1db"), 2: ("p2", "p2b", "p2d", "p2db")}


def sampler(name, side, sample, trim_names):
    """A bottom-plate sampler: its top plate on vcmi in its own phase and on the virtual ground in the other."""
    early, _, late, late_b = PHASE[sample]
    other, _, other_late, other_late_b = PHASE[3 - sample]
    top, bottom = f"t{name}_{side}", f"{name}_{side}"
    switches = [
        Switch(f"{name}_top_sample_{side}", "top", top, "vcmi", early),
        Switch(f"{name}_top_dump_{side}", "top", top, f"vg{side}", other),
        Switch(f"{name}_bottom_sample_{side}", "sample", bottom, f"vin{side}", late, late_b),
        Switch(f"{name}_bottom_dump_{side}", "integrate", bottom, "vcm", other_late, other_late_b),
    ]
    for k, trim in enumerate(trim_names):
        switches += [
            Switch(f"{name}_trim{k}_on_{side}", "small", f"{trim}_{side}", bottom, f"te{k}", f"teb{k}"),
            Switch(f"{name}_trim{k}_off_{side}", "tiny", f"{trim}_{side}", "vcm", f"teb{k}", f"te{k}"),
        ]
    return switches


def side_switches(side, elements=4, trims=3):
    """Every switch of one side. Side p holds ci from outp to the OTA's inn, and samples vinp."""
    high, low = ("vrefp", "vrefn") if side == "p" else ("vrefn", "vrefp")
    switches = sampler("a", side, 1, [f"at{k}" for k in range(trims)])
    switches += sampler("b", side, 2, [f"bt{k}" for k in range(trims)])
    for k in range(elements):
        element = f"d{k}_{side}"
        switches += [
            Switch(f"dac{k}_reset_{side}", "small", element, "vcm", "p1d", "p1db"),
            Switch(f"dac{k}_high_{side}", "dac", element, high, f"dh{k}", f"dhb{k}"),
            Switch(f"dac{k}_low_{side}", "dac", element, low, f"dl{k}", f"dlb{k}"),
        ]
    switches += [
        Switch(f"ca_track_{side}", "small", f"ca_{side}", f"out{side}", "p1d", "p1db"),
        Switch(f"ca_reset_{side}", "small", f"ca_{side}", "vcm", "p2d", "p2db"),
        Switch(f"cb_track_{side}", "small", f"cb_{side}", f"vin{side}", "p1d", "p1db"),
        Switch(f"cb_reset_{side}", "small", f"cb_{side}", "vcm", "p2d", "p2db"),
        Switch(f"s_reset_{side}", "small", f"s{side}", "vcm", "p2d", "p2db"),
    ]
    return switches


def top_netlist(params, name="top_switch"):
    module = h.Module(name=name)
    for port in ("a", "b", "en", "vss"):
        module.add(h.Port(name=port))
    params.top_row().add_to(module)
    return module


def netlist(params, switches, name="switches"):
    """The given switches as one module whose ports are every net that they touch, vdd and vss."""
    nets = list(dict.fromkeys(net for one in switches for net in (one.a, one.b, one.en, one.enb) if net))
    module = h.Module(name=name)
    for net in nets + ["vdd", "vss"]:
        module.add(h.Port(name=net))
    modules = {kind: tgate.netlist(kind_params, f"{name}_{kind}") for kind, kind_params in params.kinds().items()}
    modules["top"] = top_netlist(params, f"{name}_top")
    for one in switches:
        if one.kind == "top":
            ports = dict(a=one.a, b=one.b, en=one.en, vss="vss")
        else:
            ports = dict(a=one.a, b=one.b, en=one.en, enb=one.enb, vdd="vdd", vss="vss")
        module.add(modules[one.kind](**{port: getattr(module, net) for port, net in ports.items()}), name=one.name)
    return module
