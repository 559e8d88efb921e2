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


def add_fingers(module, device, w, l, terminals, prefix="m"):
    """One kit device for each drawn finger; terminals names each finger's d, g, s and b nets."""
    for k, nets in enumerate(terminals):
        instance = kit_device(device)(finger(w, l))
        module.add(instance(**{pin: getattr(module, net) for pin, net in nets.items()}), name=f"{prefix}{k}")
    return module


def spice(module):
    """The module as a SPICE subcircuit, the same text on every run."""
    text = io.StringIO()
    h.netlist(module, text, fmt="spice")
    return text.getvalue()


@h.paramclass
class MimParams:
    w = h.Param(dtype=h.Scalar, desc="capm width, um", default=decimal.Decimal("1"))
    l = h.Param(dtype=h.Scalar, desc="capm length, um", default=decimal.Decimal("1"))


MIM = h.ExternalModule(
    name="sky130_fd_pr__cap_mim_m3_1",
    desc="cap_mim_m3_1, c0 the top plate and c1 the bottom plate",
    port_list=[h.Inout(name="c0"), h.Inout(name="c1")],
    paramtype=MimParams,
)


def mim_device(w, l):
    return MIM(MimParams(w=decimal.Decimal(f"{w:g}"), l=decimal.Decimal(f"{l:g}")))


@h.paramclass
class PolyResParams:
    w = h.Param(dtype=h.Scalar, desc="body width, um", default=decimal.Decimal("1.41"))
    l = h.Param(dtype=h.Scalar, desc="body length under the marker, um", default=decimal.Decimal("1"))


RES_XHIGH_PO = h.ExternalModule(
    name="sky130_fd_pr__res_xhigh_po",
    desc="res_xhigh_po, with sub the body's substrate terminal",
    port_list=[h.Inout(name="r0"), h.Inout(name="r1"), h.Inout(name="sub")],
    paramtype=PolyResParams,
)


def poly_resistor(w, l):
    return RES_XHIGH_PO(PolyResParams(w=decimal.Decimal(f"{w:g}"), l=decimal.Decimal(f"{l:g}")))


PNP = h.ExternalModule(
    name="sky130_fd_pr__pnp_05v5_W3p40L3p40",
    desc="pnp_05v5 of 3.40 um by 3.40 um emitter, c the substrate",
    port_list=[h.Inout(name="c"), h.Inout(name="b"), h.Inout(name="e")],
)


def pnp_device():
    return PNP()
