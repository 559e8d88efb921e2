import dataclasses
import re

import klayout.db as db
import pytest

from oroprim.blocks.stage2 import comparator
from oroprim.checks import rings
from oroprim.primitives.netlist import spice

from .conftest import ROOT
from .test_cmfb import read_spice as read_plain

TAPS = ("inp", "inn", "tapp", "tapn")


def read_spice(text):
    """The netlister's subcircuits, with the quoted device expressions taken out first."""
    return read_plain(re.sub(r"'[^']*'", "", text))


def transistors(circuits, name, nets=None):
    """Every kit transistor under the named cell as (drain, gate, source), on the cell's own nets."""
    ports, instances = circuits[name]
    nets = nets or {port: port for port in ports}
    found = []
    for instance, nodes, model in instances:
        mapped = [nets.get(node, f"{name}.{node}") for node in nodes]
        if model in circuits:
            found += transistors(circuits, model, dict(zip(circuits[model][0], mapped)))
        elif "fet" in model:
            found.append(tuple(mapped[:3]))
    return found


def pairing(text, top="comparator"):
    """The tails and drains of the input and tap devices, checked for own-side pairing with crossed drains."""
    devices = transistors(read_spice(text), top)
    by_gate = {}
    for drain, gate, source in devices:
        if gate in TAPS:
            by_gate.setdefault(gate, set()).add((drain, source))
    for gate in TAPS:
        if len(by_gate.get(gate, ())) != 1:
            raise AssertionError(f"{gate} drives {len(by_gate.get(gate, ()))} kinds of device, not one device")
    (drain_inp, tail_inp), = by_gate["inp"]
    (drain_inn, tail_inn), = by_gate["inn"]
    (drain_tapp, tail_tapp), = by_gate["tapp"]
    (drain_tapn, tail_tapn), = by_gate["tapn"]
    if tail_inp != tail_tapp or tail_inn != tail_tapn:
        raise AssertionError("each input does not share its tail with the tap of its own side")
    if tail_inp == tail_inn:
        raise AssertionError("both own-side pairs sit on one tail")
    if not (drain_inp == drain_tapn and drain_inn == drain_tapp and drain_inp != drain_inn):
        raise AssertionError("the drains are not crossed: inp must share its drain with tapn, and inn with tapp")
    return {"tails": (tail_inp, tail_inn), "drains": (drain_inp, drain_inn)}


@pytest.fixture(scope="module")
def text():
    return spice(comparator.netlist(comparator.ComparatorParams()))


def test_own_side_pairing_with_crossed_drains(text):
    found = pairing(text)
    assert found == {"tails": ("comparator.ta", "comparator.tb"), "drains": ("comparator.pn", "comparator.pp")}


def swapped(monkeypatch, changes):
    original = comparator.ComparatorParams.connections

    def connections(self):
        ports = original(self)
        for instance, change in changes.items():
            ports[instance] = dict(ports[instance], **change)
        return ports

    monkeypatch.setattr(comparator.ComparatorParams, "connections", connections)
    return spice(comparator.netlist(comparator.ComparatorParams()))


def test_taps_paired_with_each_other_are_refused(monkeypatch):
    text = swapped(monkeypatch, {"pre_a": dict(ga="inp", gb="inn"), "pre_b": dict(ga="tapp", gb="tapn")})
    with pytest.raises(AssertionError, match="own side"):
        pairing(text)


def test_taps_on_the_other_side_are_refused(monkeypatch):
    text = swapped(monkeypatch, {"pre_a": dict(gb="tapn"), "pre_b": dict(gb="tapp")})
    with pytest.raises(AssertionError, match="own side"):
        pairing(text)


def test_drains_not_crossed_are_refused(monkeypatch):
    text = swapped(monkeypatch, {"pre_b": dict(da="pn", db="pp")})
    with pytest.raises(AssertionError, match="not crossed"):
        pairing(text)


def test_ports_in_order(text):
    assert read_spice(text)["comparator"][0] == comparator.PORTS


def test_pins_in_the_order_of_the_ports():
    library = db.Layout()
    canvas = comparator.layout(comparator.ComparatorParams(), "comparator", library)
    assert [pin.name for pin in canvas.pins] == comparator.PORTS


@pytest.mark.parametrize("change, message", [
    (dict(pre_w=3.96, pre_l=1.0), "input and tap device of 3.96 um by 1 um: 3.96 um2 is below the 4 um2"),
    (dict(pre_w=8.0, pre_l=0.49), "input and tap device of 8 um by 0.49 um: 3.92 um2 is below the 4 um2"),
    (dict(latch_w=0.96, latch_l=0.5), "latch input device of 0.96 um by 0.5 um: 0.48 um2 is below the 0.5 um2"),
    (dict(reset_w=0.48, reset_l=0.5), "reset pmos device"),
    (dict(clock_tail_w=0.48, clock_tail_l=0.25), "clocked tail device"),
    (dict(tail_units=0), "count of at least 1"),
])
def test_devices_below_their_least_area_are_refused(change, message):
    with pytest.raises(ValueError, match=message):
        comparator.ComparatorParams(**change)


@pytest.mark.parametrize("change", [dict(pre_w=4.0, pre_l=1.0), dict(latch_w=1.0, latch_l=0.5)])
def test_devices_at_their_least_area_are_accepted(change):
    params = comparator.ComparatorParams(**change)
    assert dataclasses.asdict(params)[next(iter(change))] == next(iter(change.values()))


def test_ring_list_holds_the_cell_and_both_pairs():
    _, groups = rings.read_list(ROOT / "signoff" / "rings.toml")
    listed = sorted((group.name, group.tap, list(group.box) if group.box else None) for group in groups
                    if group.cell == "comparator")
    expected = [(name, tap, box) for name, tap, box in comparator.guarded_groups(comparator.ComparatorParams())]
    assert listed == sorted(expected + [("cell", "p", None)])
