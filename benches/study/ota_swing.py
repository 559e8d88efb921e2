import importlib.util
import pathlib
import sys

spec = importlib.util.spec_from_file_location("ota_op", pathlib.Path(__file__).resolve().parent.parent / "ota_op.py")
ota_op = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ota_op)
BenchError = ota_op.BenchError

# outp - outn in each run. 20 mV beyond 0.6 V covers the few mV by which the output common mode
# lies below VCM, so each output reaches 0.6 V and 1.2 V
SWINGS = {"plus": 0.62, "minus": -0.62}


def deck(header, netlist, devices, ports):
    nodes = " ".join("0" if port == "vss" else port for port in ports)
    probes = "\n".join(f"echo device {device.path} $&{device.probe}[vds] $&{device.probe}[vdsat]" for device in devices)
    runs = []
    for name, swing in SWINGS.items():
        runs.append(f"""alter Vswing dc = {swing}
op
echo run {name}
echo level outp $&v(outp)
echo level outn $&v(outn)
{probes}""")
    body = "\n".join(runs)
    return f"""OTA operating point with its outputs held apart, in the ota_ac configuration
.include {header}
.include {netlist}

{ota_op.SUPPLIES}
Ecm cmc 0 vol='v(vcm) + ((v(outp) + v(outn)) / 2 - v(vcm))'

* the differential DC loop of ota_ac with a reference, which holds outp - outn at v(swing)
Vswing swing 0 0
Edp dp vcmi vol='(v(swing) - v(outp) + v(outn)) / 2'
Edn dn vcmi vol='(v(outp) - v(outn) - v(swing)) / 2'
Rlp lpp dp 1G
Rln lpn dn 1G
Clp lpp vcmi 1
Cln lpn vcmi 1
Vinp inp lpp 0
Vinn inn lpn 0

Xdut {nodes} {ota_op.TOP}
.nodeset v(outp)=0.9 v(outn)=0.9 v(cmc)=0.9 v(inp)=0.25 v(inn)=0.25

.control
set num_threads=1
{body}
.endc
.end
"""


def split_runs(log):
    """The log's lines after each 'run NAME' marker, by name."""
    found, current = {}, None
    for line in log.splitlines():
        parts = line.split()
        if parts[:1] == ["run"]:
            if len(parts) != 2 or parts[1] in found:
                raise BenchError(f"garbled run line: {line}")
            current = found[parts[1]] = []
        elif current is not None:
            current.append(line)
    missing = [name for name in SWINGS if name not in found]
    if missing:
        raise BenchError(f"no run {missing[0]} in the log")
    return {name: "\n".join(lines) for name, lines in found.items()}


def levels(text):
    found = {}
    for line in text.splitlines():
        parts = line.split()
        if parts[:1] == ["level"]:
            if len(parts) != 3:
                raise BenchError(f"garbled level line: {line}")
            found[parts[1]] = ota_op.number(parts[2])
    if set(found) != {"outp", "outn"}:
        raise BenchError("the run holds no level of outp and outn")
    return found


def least(runs, devices):
    """Each run's outputs and least headroom, and the name of the run with the least of all."""
    found = {name: (levels(text), ota_op.headroom(text, devices)) for name, text in runs.items()}
    worst = min(found, key=lambda name: found[name][1][0])
    return found, worst


def main():
    header, netlist, folder = ota_op.environment()
    devices, ports = ota_op.mos_devices(pathlib.Path(netlist).read_text())

    log = ota_op.run_deck(folder, "ota_swing", deck(header, netlist, devices, ports))
    ota_op.check_log(log)

    found, worst = least(split_runs(log), devices)
    for name, (outputs, (margin, path, vds, vdsat)) in found.items():
        print(f"{name}: outp {outputs['outp']:.4f} V, outn {outputs['outn']:.4f} V; least headroom in {path}, "
              f"vds {vds:.4f} V, vdsat {vdsat:.4f} V")
        print(f"headroom_{name}_mv = {1000 * margin:.2f}")
    print(f"headroom_mv = {1000 * found[worst][1][0]:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"ota_swing: {error}", file=sys.stderr)
        sys.exit(1)
