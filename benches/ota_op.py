import bisect
import cmath
import dataclasses
import math
import os
import pathlib
import re
import subprocess
import sys

TOP = "ota"
PORTS = ["inp", "inn", "outp", "outn", "cmc", "vcm", "vcmi", "ibias", "vdd", "vss"]
MOS = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8_lvt",
       "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_hvt"}
UNIT = "sky130_fd_pr__cap_mim_m3_1 w=4 l=4"

# the phi2 configuration, each side, in MiM units
CI_UNITS = 24
SUMMING_UNITS = 64          # cs + ce, bottom plates at vcm
LOAD_UNITS = 10             # ca and the cmfb capacitors
COMPARATOR_LOAD = "140f"    # four comparator inputs

# 0.15 V on each bottom plate steps the differential output by 0.8 V, the largest step of the stage
STEP = 0.15
STEP_AT = 5e-9
TRAN_STOP = 30e-9
TRAN_MAX_STEP = 20e-12
AC_POINTS = 20
SLEW_WINDOW = 0.5e-9

DATA = ("differential.txt", "common.txt", "step.txt")

# the supplies of every OTA deck; the bias comes from its own supply, so that i(Vdd) is the OTA's alone
SUPPLIES = """Vdd vdd 0 {vdd}
Vcm vcm 0 0.9
Vcmi vcmi 0 0.25
Vbias bias 0 {vdd}
Ibias bias ibias 10u"""


class BenchError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    path: str
    master: str
    nets: dict

    @property
    def probe(self):
        return f"@m.xdut.{self.path}.m{self.master}"

    def in_use(self):
        """False for a finger that its wiring keeps off: gate on its body (dummies, spacers) or drain on its source."""
        base = {pin: net.split("__")[0] for pin, net in self.nets.items()}
        return base["g"] != base["b"] and base["d"] != base["s"]


def cards(text):
    """The netlist's lines in lower case, continuations joined, comments dropped."""
    joined = []
    for line in text.lower().splitlines():
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise BenchError("the netlist opens with a continuation line")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line.strip())
    return joined


def words(card):
    """Names and nodes of a card, without its parameters."""
    card = re.sub(r"'[^']*'|\{[^}]*\}", "0", card)
    card = re.sub(r"\s*=\s*", "=", card)
    return [word for word in card.split() if "=" not in word and word != "params:"]


def subcircuits(text):
    found, current = {}, None
    for card in cards(text):
        if card.startswith(".subckt"):
            name, *ports = words(card)[1:]
            current = found[name] = (ports, [])
        elif card.startswith(".ends"):
            current = None
        elif current is not None and card[0] in "xm":
            current[1].append(words(card))
    return found


def mos_devices(text, top=TOP):
    """Every MOS finger under the top cell, with its instance path and the top cell's nets on d, g, s and b."""
    cells = subcircuits(text)
    if top not in cells:
        raise BenchError(f"no subcircuit {top} in the netlist")
    devices = []

    def walk(cell, prefix, nets, depth):
        if depth > 20:
            raise BenchError(f"subcircuit {cell} nests too deep")
        ports, instances = cells[cell]
        local = dict(zip(ports, nets))
        for name, *nodes, master in instances:
            outer = [node if node == "0" else local.get(node, prefix + node) for node in nodes]
            if name.startswith("m"):
                raise BenchError(f"{prefix}{name} is a bare MOS card, and the kit's devices are subcircuits")
            if master in MOS:
                if len(outer) != 4:
                    raise BenchError(f"{prefix}{name} has {len(outer)} nodes, and a MOS has four")
                devices.append(Device(prefix + name, master, dict(zip("dgsb", outer))))
            elif master in cells:
                if len(nodes) != len(cells[master][0]):
                    raise BenchError(f"{prefix}{name} has {len(nodes)} nodes, and {master} has {len(cells[master][0])} ports")
                walk(master, f"{prefix}{name}.", outer, depth + 1)
            elif "fet" in master:
                raise BenchError(f"{prefix}{name} is a {master}, which the bench cannot probe")

    walk(top, "", cells[top][0], 0)
    if not devices:
        raise BenchError(f"no MOS device in {top}")
    return devices, cells[top][0]


def circuit(header, netlist, ports):
    """The phi2 configuration around the OTA, shared by both decks."""
    missing = [port for port in PORTS if port not in ports]
    if missing:
        raise BenchError(f"the {TOP} subcircuit lacks ports {' '.join(missing)}")
    nodes = " ".join("0" if port == "vss" else port for port in ports)
    return f"""OTA operating point, loop gain and slew in the phi2 configuration
.include {header}
.include {netlist}

{SUPPLIES}

* ideal common-mode sense, after the injection
Ecm cmc 0 vol='(v(fp) + v(fn)) / 2'

* each output: current sense, the node of the current injection, then the voltage injection
Vsp outp xp 0
Vsn outn xn 0
Ijp 0 xp dc 0 ac 0
Ijn 0 xn dc 0 ac 0
Vjp fp xp dc 0 ac 0
Vjn fn xn dc 0 ac 0

* ci to the opposite summing node, cs and ce on each summing node
Xcip inn fp {UNIT} m={CI_UNITS}
Xcin inp fn {UNIT} m={CI_UNITS}
Xcsp inp bp {UNIT} m={SUMMING_UNITS}
Xcsn inn bn {UNIT} m={SUMMING_UNITS}
Vbp bp vcm dc 0 pwl(0 0 {STEP_AT} 0 {STEP_AT + 100e-12} {STEP})
Vbn bn vcm dc 0 pwl(0 0 {STEP_AT} 0 {STEP_AT + 100e-12} {-STEP})

* ca, the cmfb capacitors and four comparator inputs on each output
Xclp outp vcm {UNIT} m={LOAD_UNITS}
Xcln outn vcm {UNIT} m={LOAD_UNITS}
Ckp outp 0 {COMPARATOR_LOAD}
Ckn outn 0 {COMPARATOR_LOAD}

* the DC loop holds the summing nodes about vcmi through resistors far above the capacitors' reactance
Edp dp vcmi vol='(v(fn) - v(fp)) / 2'
Edn dn vcmi vol='(v(fp) - v(fn)) / 2'
Rdp dp inp 1e13
Rdn dn inn 1e13

Xdut {nodes} {TOP}

* the extracted netlist's wiring makes a matrix that KLU factors several times faster than the default solver
.options klu
"""


def deck(header, netlist, devices, ports):
    """The operating point: the supply current, VDS and VDSAT of every finger, and every node's level."""
    probes = "\n".join(f"echo device {device.path} $&{device.probe}[vds] $&{device.probe}[vdsat]" for device in devices)
    return circuit(header, netlist, ports) + f"""
.control
set num_threads=1
op
print all
let idd = -i(Vdd)
echo idd $&idd
{probes}
.endc
.end
"""


def levels(log):
    """The operating point's node levels inside the OTA, from the log of deck's print all.

    Nodes of the test bench and nodes inside the kit's device models are left out: a
    .nodeset on a node that a source drives stopped ngspice with 'out of memory'.
    """
    found = {}
    for line in log.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[1] == "=" and parts[0].startswith("xdut.") and parts[0].count(".") == 1:
            found[parts[0]] = number(parts[2])
    return found


def response_deck(header, netlist, ports, nodesets):
    """Loop gains by AC injection and the step, each analysis's operating point started from nodesets.

    Direct Newton does not reach the extracted OTA's operating point from zero, and gmin
    stepping took some 1,900 iterations for each of the five analyses; from the levels of
    the first deck's operating point it takes about ten.
    """
    cards, line = [], ".nodeset"
    for node, value in sorted(nodesets.items()):
        item = f" v({node})={value:.6g}"
        if len(line) + len(item) > 200:
            cards.append(line)
            line = "+"
        line += item
    if nodesets:
        cards.append(line)
    nodeset = "\n".join(cards)
    return circuit(header, netlist, ports) + f"""
{nodeset}

.control
set num_threads=1
set wr_singlescale

* differential loop by voltage and current injection, combined by Tian's formula
alter @Vjp[acmag] = 0.5
alter @Vjn[acmag] = 0.5
alter @Vjn[acphase] = 180
ac dec {AC_POINTS} 10k 10g
let tv = -(v(xp) - v(xn)) / (v(fp) - v(fn))
let gain = (v(xp) - v(xn)) / (v(inp) - v(inn))
alter @Vjp[acmag] = 0
alter @Vjn[acmag] = 0
alter @Ijp[acmag] = 0.5
alter @Ijn[acmag] = 0.5
alter @Ijn[acphase] = 180
ac dec {AC_POINTS} 10k 10g
let ti = (i(Vsp) - i(Vsn)) / (i(Vjp) - i(Vjn))
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let gain = ac1.gain
wrdata differential.txt loop gain

* common-mode loop, the same with a common injection
alter @Ijp[acmag] = 0
alter @Ijn[acmag] = 0
alter @Vjp[acmag] = 1
alter @Vjn[acmag] = 1
alter @Vjn[acphase] = 0
ac dec {AC_POINTS} 10k 10g
let tv = -(v(xp) + v(xn)) / (v(fp) + v(fn))
alter @Vjp[acmag] = 0
alter @Vjn[acmag] = 0
alter @Ijp[acmag] = 1
alter @Ijn[acmag] = 1
alter @Ijn[acphase] = 0
ac dec {AC_POINTS} 10k 10g
let ti = (i(Vsp) + i(Vsn)) / (i(Vjp) + i(Vjn))
let loop = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
wrdata common.txt loop

* step on the bottom plates of the summing-node capacitors
alter @Ijp[acmag] = 0
alter @Ijn[acmag] = 0
tran {TRAN_MAX_STEP} {TRAN_STOP} 0 {TRAN_MAX_STEP}
let vod = v(outp) - v(outn)
wrdata step.txt vod
.endc
.end
"""


def number(text):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{text!r} is not a number")
    if not math.isfinite(value):
        raise BenchError(f"{text} is not a finite number")
    return value


def headroom(log, devices):
    """The least |VDS| - |VDSAT| of the fingers in use, in V, with the finger's path, VDS and VDSAT."""
    found = {}
    for line in log.splitlines():
        parts = line.split()
        if parts[:1] == ["device"]:
            if len(parts) != 4:
                raise BenchError(f"garbled device line: {line}")
            found[parts[1]] = (number(parts[2]), number(parts[3]))
    least = None
    for device in devices:
        if device.path not in found:
            raise BenchError(f"no operating point for {device.path}")
        if not device.in_use():
            continue
        vds, vdsat = found[device.path]
        margin = abs(vds) - abs(vdsat)
        if least is None or margin < least[0]:
            least = (margin, device.path, vds, vdsat)
    if least is None:
        raise BenchError("no finger is in use")
    return least


def supply(log):
    values = [line.split()[1:] for line in log.splitlines() if line.split()[:1] == ["idd"]]
    if len(values) != 1 or len(values[0]) != 1:
        raise BenchError("the log holds no single supply current")
    return number(values[0][0])


def table(text, columns):
    rows = []
    for line in text.splitlines():
        parts = line.split()
        if not parts:
            continue
        if len(parts) != columns:
            raise BenchError(f"garbled data line: {line}")
        rows.append([number(part) for part in parts])
    if len(rows) < 2:
        raise BenchError("too few data lines")
    if any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise BenchError("the scale does not rise")
    return rows


def complex_table(text, vectors):
    """Rows of frequency and complex vectors, as wrdata writes them with a single scale."""
    return [[row[0]] + [complex(row[1 + 2 * k], row[2 + 2 * k]) for k in range(vectors)]
            for row in table(text, 1 + 2 * vectors)]


def unwrapped_phase(values):
    phases = []
    for value in values:
        phase = math.degrees(cmath.phase(value))
        if phases:
            phase += 360 * round((phases[-1] - phase) / 360)
        phases.append(phase)
    return phases


def crossings(rows):
    """Each fall of |loop| through 1: frequency, phase margin and the magnitude of the other vectors, interpolated on log f."""
    loops = [row[1] for row in rows]
    phases = unwrapped_phase(loops)
    if abs(loops[0]) <= 1:
        raise BenchError("the loop gain is not above 1 at the lowest frequency")
    found = []
    for k in range(len(rows) - 1):
        high, low = abs(loops[k]), abs(loops[k + 1])
        if high > 1 >= low:
            share = math.log(high) / (math.log(high) - math.log(low))
            frequency = rows[k][0] * (rows[k + 1][0] / rows[k][0]) ** share
            phase = phases[k] + share * (phases[k + 1] - phases[k])
            others = [abs(this) ** (1 - share) * abs(that) ** share for this, that in zip(rows[k][2:], rows[k + 1][2:])]
            found.append((frequency, 180 + phase, others))
    if not found:
        raise BenchError("the loop gain never falls through 1")
    return found


def loop_figures(rows):
    """Crossover in Hz, the least phase margin of all crossings in degrees, and fc |A(fc)| in Hz."""
    found = crossings(rows)
    frequency, _, others = found[0]
    if not others:
        raise BenchError("no open-loop gain beside the loop gain")
    return frequency, min(crossing[1] for crossing in found), frequency * others[0]


def slew(rows, start=STEP_AT, window=SLEW_WINDOW):
    """Steepest slope of the step over a window that lies between 20 % and 80 % of its swing, in V/us."""
    before = [value for time, value in rows if time <= start]
    if not before:
        raise BenchError("no sample before the step")
    initial = before[-1]
    tail = [value for time, value in rows if time >= rows[-1][0] - 5e-9]
    swing = sum(tail) / len(tail) - initial
    if abs(swing) < 0.1:
        raise BenchError(f"the output moved {swing:.3f} V, which is no step")

    times = [time for time, _ in rows]

    def value_at(time):
        k = min(max(bisect.bisect_left(times, time), 1), len(rows) - 1)
        (t0, v0), (t1, v1) = rows[k - 1], rows[k]
        return v0 + (time - t0) / (t1 - t0) * (v1 - v0)

    def in_band(value):
        return 0.2 <= (value - initial) / swing <= 0.8

    slopes = [(value_at(time + window) - value) / window for time, value in rows
              if start <= time and time + window <= rows[-1][0] and in_band(value) and in_band(value_at(time + window))]
    if not slopes:
        raise BenchError("no window of the step lies between 20 % and 80 % of its swing")
    return max(slope * math.copysign(1, swing) for slope in slopes) * 1e-6


def figures(folder, devices):
    """The bench's figures from the logs and data files in folder, and a line on the least headroom."""
    log = (folder / "ota_op.log").read_text()
    check_log(log)
    check_log((folder / "ota_response.log").read_text())
    for name in DATA:
        if not (folder / name).exists():
            raise BenchError(f"ngspice wrote no {name}")

    margin, path, vds, vdsat = headroom(log, devices)
    fc, pm, gbw = loop_figures(complex_table((folder / "differential.txt").read_text(), 2))
    common = crossings(complex_table((folder / "common.txt").read_text(), 1))
    in_use = sum(device.in_use() for device in devices)
    found = {
        "headroom_mv": (1000 * margin, 2),
        "fc_mhz": (fc / 1e6, 3),
        "pm_deg": (pm, 2),
        "gbw_mhz": (gbw / 1e6, 2),
        "cm_fc_mhz": (common[0][0] / 1e6, 3),
        "cm_pm_deg": (min(crossing[1] for crossing in common), 2),
        "slew_v_us": (slew([tuple(row) for row in table((folder / "step.txt").read_text(), 2)]), 1),
        "idd_ma": (1000 * supply(log), 4),
    }
    note = f"{in_use} of {len(devices)} fingers in use; least headroom in {path}, vds {vds:.4f} V, vdsat {vdsat:.4f} V"
    return found, note


def check_log(log):
    """Fails on the first line where ngspice reports an error or an aborted analysis."""
    errors = [line for line in log.splitlines() if re.search(r"\berror\b|aborted", line, re.IGNORECASE)]
    if errors:
        raise BenchError(f"ngspice: {errors[0].strip()}")


def environment():
    """The kit header, the netlist and the run folder that sign-off hands a command bench."""
    try:
        return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], pathlib.Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise BenchError(f"{missing} is not set")


def run_deck(folder, name, text):
    """Writes and runs one deck in folder with one thread, keeps its log as name.log and returns it."""
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / f"{name}.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0:
        raise BenchError(f"ngspice exited with {run.returncode}")
    return log


def main():
    header, netlist, folder = environment()
    devices, ports = mos_devices(pathlib.Path(netlist).read_text())
    for name in DATA:
        (folder / name).unlink(missing_ok=True)
    log = run_deck(folder, "ota_op", deck(header, netlist, devices, ports))
    check_log(log)
    run_deck(folder, "ota_response", response_deck(header, netlist, ports, levels(log)))

    found, note = figures(folder, devices)
    print(note)
    for name, (value, digits) in found.items():
        print(f"{name} = {value:.{digits}f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"ota_op: {error}", file=sys.stderr)
        sys.exit(1)
