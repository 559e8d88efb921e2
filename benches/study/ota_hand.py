import importlib.util
import math
import pathlib
import re
import sys

spec = importlib.util.spec_from_file_location("ota_op", pathlib.Path(__file__).resolve().parent.parent / "ota_op.py")
ota_op = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ota_op)
BenchError = ota_op.BenchError

MIM = "sky130_fd_pr__cap_mim_m3_1"
UNIT_FREQUENCY = 1e6


def joins(device, one, other):
    return {device.nets["d"], device.nets["s"]} == {one, other}


def groups(devices):
    """The fingers in use on the side of inp: input device, load cascode, load, second-stage nmos and its pmos source."""
    used = [device for device in devices if device.in_use()]
    found = {
        "pair": [device for device in used if device.nets["g"] == "inp" and joins(device, "x1a", "vs")],
        "cascode": [device for device in used if joins(device, "x1a", "y1a")],
        "load": [device for device in used if joins(device, "y1a", "vss")],
        "second": [device for device in used if device.nets["g"] == "x1a" and joins(device, "outp", "vss")],
        "source": [device for device in used if joins(device, "outp", "vdd")],
    }
    for name, fingers in found.items():
        if not fingers:
            raise BenchError(f"no finger of the group {name}")
    return found


def miller_units(text, top=ota_op.TOP):
    """MiM units of 4 um by 4 um in the top cell with a plate on outp."""
    count, inside = 0, False
    for card in ota_op.cards(text):
        if card.startswith(".subckt"):
            inside = ota_op.words(card)[1] == top
        elif card.startswith(".ends"):
            inside = False
        elif inside and card.startswith("x") and MIM in card:
            name, *nodes, master = ota_op.words(card)
            if "outp" not in nodes:
                continue
            size = dict(re.findall(r"\b([wl])\s*=\s*'?([0-9.e+-]+)'?", card))
            if set(size) != {"w", "l"} or float(size["w"]) != 4 or float(size["l"]) != 4:
                raise BenchError(f"{name} is not a MiM unit of 4 um by 4 um")
            count += 1
    if not count:
        raise BenchError(f"no MiM unit on outp in {top}")
    return count


def deck(header, netlist, fingers, ports):
    nodes = " ".join("0" if port == "vss" else port for port in ports)
    probes = "\n".join(f"echo finger {device.path} $&{device.probe}[gm] $&{device.probe}[gds] $&{device.probe}[gmbs]"
                       for device in fingers)
    return f"""OTA operating point for the hand calculation, in the ota_ac configuration
.include {header}
.include {netlist}

{ota_op.SUPPLIES}
Ecm cmc 0 vol='v(vcm) + ((v(outp) + v(outn)) / 2 - v(vcm))'
Edp dp vcmi vol='(v(outn) - v(outp)) / 2'
Edn dn vcmi vol='(v(outp) - v(outn)) / 2'
Rlp lpp dp 1G
Rln lpn dn 1G
Clp lpp vcmi 1
Cln lpn vcmi 1
Vinp inp lpp 0
Vinn inn lpn 0

Xdut {nodes} {ota_op.TOP}
.nodeset v(outp)=0.9 v(outn)=0.9 v(cmc)=0.9 v(inp)=0.25 v(inn)=0.25

* one Miller unit alone, its capacitance read from the current at {UNIT_FREQUENCY:g} Hz
Vunit cu 0 dc 0 ac 1
Xunit cu 0 {MIM} w=4 l=4

.control
set num_threads=1
op
echo node_outp $&v(outp)
echo node_outn $&v(outn)
echo node_inp $&v(inp)
{probes}
ac lin 1 {UNIT_FREQUENCY:g} {UNIT_FREQUENCY:g}
let unit = abs(imag(i(Vunit))) / (2 * pi * {UNIT_FREQUENCY:g})
echo unit $&unit
.endc
.end
"""


def small_signal(log, fingers):
    """gm, gds and gmbs of each finger from the log, in S."""
    found = {}
    for line in log.splitlines():
        parts = line.split()
        if parts[:1] == ["finger"]:
            if len(parts) != 5:
                raise BenchError(f"garbled finger line: {line}")
            found[parts[1]] = tuple(ota_op.number(part) for part in parts[2:])
    missing = [device.path for device in fingers if device.path not in found]
    if missing:
        raise BenchError(f"no small-signal values for {missing[0]}")
    return {device.path: found[device.path] for device in fingers}


def single(log, key):
    values = [line.split()[1:] for line in log.splitlines() if line.split()[:1] == [key]]
    if len(values) != 1 or len(values[0]) != 1:
        raise BenchError(f"the log holds no single {key} line")
    return ota_op.number(values[0][0])


def hand(grouped, values, unit, units):
    """Stage gains, DC gain and GBW by hand from the summed fingers of one side."""
    def total(name, index):
        return sum(values[device.path][index] for device in grouped[name])

    gm1, gds1 = total("pair", 0), total("pair", 1)
    gm_cascode, gds_cascode, gmb_cascode = total("cascode", 0), total("cascode", 1), total("cascode", 2)
    gds_load = total("load", 1)
    load = gds_load * gds_cascode / gm_cascode
    load_body = gds_load * gds_cascode / (gm_cascode + gmb_cascode)
    gm2, gds2, gds_source = total("second", 0), total("second", 1), total("source", 1)
    if min(gm1, gm_cascode, gm2) <= 0 or min(gds1, gds_cascode, gds_load, gds2, gds_source) <= 0:
        raise BenchError("a summed gm or gds is not positive")
    a1, a1_body = gm1 / (gds1 + load), gm1 / (gds1 + load_body)
    a2 = gm2 / (gds2 + gds_source)
    cc = units * unit
    return {
        "gm1_us": (1e6 * gm1, 2),
        "gds1_us": (1e6 * gds1, 4),
        "gm_cascode_us": (1e6 * gm_cascode, 2),
        "gmb_cascode_us": (1e6 * gmb_cascode, 2),
        "gds_cascode_us": (1e6 * gds_cascode, 4),
        "gds_load_us": (1e6 * gds_load, 4),
        "load_through_cascode_us": (1e6 * load, 5),
        "a1": (a1, 1),
        "gm2_us": (1e6 * gm2, 2),
        "gds2_us": (1e6 * gds2, 3),
        "gds_source_us": (1e6 * gds_source, 3),
        "a2": (a2, 2),
        "hand_gain_db": (20 * math.log10(a1 * a2), 2),
        "hand_gain_body_db": (20 * math.log10(a1_body * a2), 2),
        "unit_ff": (1e15 * unit, 3),
        "cc_ff": (1e15 * cc, 1),
        "hand_gbw_mhz": (gm1 / (2 * math.pi * cc) / 1e6, 2),
    }


def main():
    header, netlist, folder = ota_op.environment()
    text = pathlib.Path(netlist).read_text()
    devices, ports = ota_op.mos_devices(text)
    grouped = groups(devices)
    units = miller_units(text)
    fingers = [device for group in grouped.values() for device in group]

    log = ota_op.run_deck(folder, "ota_hand", deck(header, netlist, fingers, ports))
    ota_op.check_log(log)

    levels = {name: single(log, f"node_{name}") for name in ("outp", "outn", "inp")}
    found = hand(grouped, small_signal(log, fingers), single(log, "unit"), units)
    print("fingers on the side of inp: " + ", ".join(f"{name} {len(group)}" for name, group in grouped.items())
          + f"; {units} Miller units")
    for name, (value, digits) in found.items():
        print(f"{name} = {value:.{digits}f}")
    print(f"vout_cm_error_mv = {1000 * ((levels['outp'] + levels['outn']) / 2 - 0.9):.3f}")
    print(f"vin_error_mv = {1000 * abs(levels['inp'] - 0.25):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"ota_hand: {error}", file=sys.stderr)
        sys.exit(1)
