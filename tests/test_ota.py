import dataclasses
import pathlib

import pytest

from oroprim.blocks.stage2 import ota
from oroprim.checks import rings
from oroprim.primitives.netlist import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent


def subckts(text):
    """{subckt name: (ports, [(instance, nodes, model)])} of a SPICE text with + continuations."""
    lines = text.replace("\n+", " ").split("\n")
    found, current = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].upper() == ".SUBCKT":
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0].upper() == ".ENDS":
            current = None
        elif current and words[0][0] in "xX":
            nodes = []
            for word in words[1:]:
                if "=" in word:
                    break
                nodes.append(word)
            found[current][1].append((words[0], nodes[:-1], nodes[-1]))
    return found


def control_sign(text, top="ota"):
    """The sign of the output common mode's change for a rise of cmc, read from the wiring.

    The cmfb pair splits a fixed tail between cmc and vcm, so only the drain that is mirrored
    onward matters: a mirrored vcm-side drain loses current as cmc rises. The mirror's output
    feeds the controlled load fingers, which pull on the first-stage outputs through the
    cascodes, and the second stage inverts those outputs.
    """
    cells = subckts(text)
    ports, devices = cells[top]

    def instance(model):
        for name, nodes, kind in devices:
            if kind == f"{top}_{model}":
                return dict(zip(cells[kind][0], nodes))
        raise AssertionError(f"no {model} instance in {top}")

    pair, mirror = instance("cmfb_pair"), instance("cmfb_mirror")
    supply = {"vdd", "vss"}
    gates = {pair["ga"]: pair["da"], pair["gb"]: pair["db"]}
    if set(gates) != {"cmc", "vcm"}:
        raise AssertionError(f"the cmfb pair compares {sorted(gates)}, not cmc and vcm")
    mirrored = [gate for gate, drain in gates.items() if drain == mirror["d0"]]
    if len(mirrored) != 1:
        raise AssertionError("exactly one drain of the cmfb pair must feed the mirror")
    other = gates[next(gate for gate in gates if gate not in mirrored)]
    gated = [nodes for name, nodes, kind in devices if kind.endswith("fet_01v8") and nodes[1] == other]
    if other not in supply and not all(other in (nodes[0], nodes[2]) for nodes in gated):
        raise AssertionError(f"the other drain of the cmfb pair, {other}, drives a gate beyond its own diode")
    sign = -1 if mirrored == ["vcm"] else 1          # current mirrored onward, for a rise of cmc

    control = mirror["d1"]
    nfets = [nodes for name, nodes, kind in devices if kind.endswith("nfet_01v8")]
    loads = {node for nodes in nfets if nodes[1] == control for node in (nodes[0], nodes[2])} - supply
    cascoded = {}
    for drain, gate, source, body in nfets:
        for low, high in ((source, drain), (drain, source)):
            if low in loads and high not in loads | supply:
                cascoded[low] = high
    second = instance("second")
    if {cascoded.get("y1a"), cascoded.get("y1b")} != {second["ga"], second["gb"]}:
        raise AssertionError("the controlled loads do not reach the second stage's gates")
    # more load current pulls the first-stage outputs down, and the second stage inverts them
    return sign * (-1) * (-1)


def test_ota_netlist_lowers_the_output_common_mode_when_cmc_rises():
    assert control_sign(spice(ota.netlist(ota.OtaParams()))) == -1


def test_second_drain_that_also_drives_the_loads_is_refused():
    text = spice(ota.netlist(ota.OtaParams())).replace("pcx", "vcd")
    with pytest.raises(AssertionError, match="drives a gate beyond its own diode"):
        control_sign(text)


def test_swapped_cmfb_pair_reads_as_a_positive_loop(monkeypatch):
    connections = ota.OtaParams.connections

    def swapped(self):
        ports = connections(self)
        ports["cmfb_pair"] = dict(ports["cmfb_pair"], ga="vcm", gb="cmc")
        return ports
    monkeypatch.setattr(ota.OtaParams, "connections", swapped)
    assert control_sign(spice(ota.netlist(ota.OtaParams()))) == 1


def test_cmfb_pair_on_the_wrong_nets_is_refused():
    text = spice(ota.netlist(ota.OtaParams())).replace("vcm", "vcmx")
    with pytest.raises(AssertionError, match="not cmc and vcm"):
        control_sign(text)


@pytest.mark.parametrize("change, message", [
    (dict(pair_l=0.45), "needs at least 0.5 um"),
    (dict(tail_ratio=0), "count of at least 1"),
    (dict(pair_fingers=7), "even finger count"),
    (dict(bias_w=0.3), "below the kit's minimum"),
    (dict(replica_fingers=3), "units of two"),
])
def test_impossible_sizes_are_refused(change, message):
    with pytest.raises(ValueError, match=message):
        ota.OtaParams(**change)


def test_tail_mirror_ratio_sets_the_tail_units():
    params = ota.OtaParams(tail_ratio=2)
    tail = params.rows()["tail"]
    assert sum(1 for k, gate in enumerate(tail.gates) if gate == "pb" and "vs" in tail.nets[k:k + 2]) == 4


def test_ring_list_holds_every_device_row_of_the_ota():
    _, groups = rings.read_list(ROOT / "signoff" / "rings.toml")
    listed = sorted((group.name, group.tap, list(group.box)) for group in groups if group.cell == "ota")
    assert listed == sorted(ota.guarded_groups(ota.OtaParams()))
