import decimal
import io

import hdl21 as h
import sky130_hdl21 as sky130

DEVICES = {
    "nfet_01v8": sky130.primitives.NMOS_1p8V_STD,
    "pfet_01v8": sky130.primitives.PMOS_1p8V_STD,
    "nfet_01v8_lvt": sky130.primitives.NMOS_1p8V_LOW,
    "pfet_01v8_lvt": sky130.primitives.PMOS_1p8V_LOW,
}


def kit_device(name):
    if name not in DEVICES:
        raise ValueError(f"no kit device {name!r} in the netlist generator")
    return DEVICES[name]


def finger(w, l):
    """Parameters of one drawn finger."""
    return sky130.Sky130MosParams(w=decimal.Decimal(f"{w:g}"), l=decimal.Decimal(f"{l:g}"), nf=1, m=1)


def spice(module):
    """The module as a SPICE subcircuit, the same text on every run."""
    text = io.StringIO()
    h.netlist(module, text, fmt="spice")
    return text.getvalue()
