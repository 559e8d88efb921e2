import decimal
import io
import re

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


PARAM = re.compile(r"(\w+)=('[^']*'|[^\s']+)")
MOS_PREFIX = "sky130_fd_pr__"
MOS_KINDS = tuple(MOS_PREFIX + name for name in DEVICES)


def merge_parallel(text, drop_shorted=False):
    """Joins the kit MOS fingers of each subcircuit that share all four nets into one device.

    Drain and source may be swapped between fingers. The joined device carries m and mult at
    the finger count: m multiplies it, and the kit scales its mismatch with 1/sqrt(mult), so it
    keeps the fingers' spread. Fingers of other sizes or nets stay apart. With drop_shorted,
    fingers whose drain and source are one net (the dummies) are left out, as LVS drops them.
    """
    lines = text.splitlines()
    records = []
    for line in lines:
        if line.startswith("+") and records:
            records[-1].append(line[1:].strip())
        else:
            records.append([line])
    out = []
    merged = {}
    for record in records:
        head = record[0].split()
        if head and head[0].upper() in (".SUBCKT", ".ENDS"):
            merged = {}
        joined = " ".join(record)
        words = joined.split()
        kind = next((word for word in words if word in MOS_KINDS), None)
        if kind is None:
            out.append(("text", record))
            continue
        place = words.index(kind)
        if place != 5 or not words[0].lower().startswith("x"):
            raise ValueError(f"kit device {words[0]} does not read as name, d, g, s, b and model: {' '.join(words)}")
        d, g, s, b = words[1:5]
        tail = joined.split(kind, 1)[1]
        params = dict(PARAM.findall(tail))
        if PARAM.sub("", tail).strip():
            raise ValueError(f"kit device {words[0]}: parameters that do not read as name=value: {tail.strip()}")
        if params.get("m") != "'1'" or params.get("mult") != "'1'" or params.get("nf") != "'1'":
            raise ValueError(f"kit device {words[0]} already has m, mult or nf other than 1")
        if drop_shorted and d == s:
            continue
        key = (kind, tuple(sorted((d, s))), g, b, params["w"], params["l"])
        if key not in merged:
            merged[key] = {"words": words[:5], "kind": kind, "params": params, "count": 0}
            out.append(("device", merged[key]))
        merged[key]["count"] += 1

    text = []
    for what, item in out:
        if what == "text":
            text += [item[0]] + ["+ " + part for part in item[1:]]
            continue
        params = dict(item["params"], m=f"'{item['count']}'", mult=f"'{item['count']}'")
        name, *nets = item["words"]
        text += [name, "+ " + " ".join(nets), "+ " + item["kind"],
                 "+ " + " ".join(f"{key}={value}" for key, value in params.items()) + " "]
    # a dropped or joined device leaves its blank separator line behind
    return re.sub(r"\n{3,}", "\n\n", "\n".join(text)) + "\n"
