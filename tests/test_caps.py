import collections

import klayout.db as db
import pytest

from oroprim.blocks.stage2 import caps
from oroprim.primitives import cap_array
from oroprim.primitives.cap_array import CapArrayParams, Group
from oroprim.primitives.netlist import spice
from oroprim.tech import sky130 as tech

from .conftest import labelled_pins, subckt_ports
from .test_cmfb import MIM, read_spice


def units_by_net(circuits, name):
    """MiM units of the cell as a count of (top, bottom) nets of the cell."""
    counts = collections.Counter()
    for instance, nets, model in circuits[name][1]:
        ports = dict(zip(circuits[model][0], nets))
        for _, inner, leaf in circuits[model][1]:
            assert leaf == MIM, f"{instance} holds a {leaf}"
            counts[tuple(ports[net] for net in inner)] += 1
    return counts


def placement(circuits, model, groups):
    """{(row, column): bottom net} of the named groups, read from the array's unit names."""
    placed = {}
    for instance, (top, bottom), _ in circuits[model][1]:
        row, column = (int(value) for value in instance.lstrip("xX")[1:].split("_"))
        if bottom in groups:
            placed[row - 1, column - 1] = bottom
    return placed


@pytest.fixture(scope="module")
def circuits():
    return read_spice(spice(caps.netlist(caps.CapsParams(), "caps")))


def test_ports_in_order(circuits):
    assert caps.CapsParams().ports == caps.PORTS
    assert circuits["caps"][0] == caps.PORTS


def test_arrays_follow_the_contract():
    arrays = caps.CapsParams().arrays()
    assert arrays == {
        "sa": CapArrayParams(groups=(Group("a", 28, "ta"), Group("at0", 1, "ta"), Group("at1", 2, "ta"),
                                     Group("at2", 4, "ta"), Group("ci", 12, "vg"))),
        "sb": CapArrayParams(groups=(Group("b", 28, "tb"), Group("bt0", 1, "tb"), Group("bt1", 2, "tb"),
                                     Group("bt2", 4, "tb"), Group("ci", 12, "vg"))),
        "dac": CapArrayParams(groups=(Group("d0", 8, "ta"), Group("d1", 8, "ta"), Group("d2", 8, "ta"),
                                      Group("d3", 8, "ta")), rows=6, columns=6),
        "sum": CapArrayParams(groups=(Group("ca", 6, "s"), Group("cb", 8, "s")), rows=4, columns=4),
    }
    assert [arrays[key].grid for key in ("sa", "sb", "dac", "sum")] == [(7, 7), (7, 7), (6, 6), (4, 4)]


def test_unit_counts_per_net(circuits):
    counts = units_by_net(circuits, "caps")
    assert [counts["ta", net] for net in ("a", "at0", "at1", "at2")] == [28, 1, 2, 4]
    assert [counts["tb", net] for net in ("b", "bt0", "bt1", "bt2")] == [28, 1, 2, 4]
    assert counts["vg", "out"] == 24
    assert [counts["ta", f"d{k}"] for k in range(4)] == [8] * 4
    assert (counts["s", "ca"], counts["s", "cb"]) == (6, 8)

    # the rest are dummies: every grid with its ring, less the units in use
    used = 2 * (35 + 12) + 32 + 14
    assert counts["sub", "sub"] == 2 * 81 + 64 + 36 - used
    assert sum(counts.values()) == 2 * 81 + 64 + 36


def test_each_array_instance_joins_the_cell_nets(circuits):
    instances = {name.lstrip("xX"): dict(zip(circuits[model][0], nets)) for name, nets, model in circuits["caps"][1]}
    assert instances["sa"]["ci"] == instances["sb"]["ci"] == "out"
    assert instances["sa"]["vg"] == instances["sb"]["vg"] == "vg"
    assert instances["dac"]["ta"] == instances["sa"]["ta"] == "ta"
    assert {nets["sub"] for nets in instances.values()} == {"sub"}


@pytest.mark.parametrize("model, main", [("caps_sa", "a"), ("caps_sb", "b")])
def test_main_and_ci_centroids_lie_at_the_array_centre(circuits, model, main):
    rows, columns = caps.CapsParams().arrays()[model[len("caps_"):]].grid
    for group in (main, "ci"):
        placed = placement(circuits, model, {group})
        assert len(placed) == {main: 28, "ci": 12}[group]
        cap_array.check_centroids(placed, rows, columns)


def test_other_sizes_keep_ports_and_counts():
    params = caps.CapsParams(trims=(1, 2), dac_elements=3, dac_units=7, ci=26, ca=5, cb=9)
    assert params.ports == ["vg", "out", "ta", "a", "at0", "at1", "tb", "b", "bt0", "bt1",
                            "d0", "d1", "d2", "s", "ca", "cb", "sub"]
    circuits = read_spice(spice(caps.netlist(params, "caps_other")))
    assert circuits["caps_other"][0] == params.ports
    counts = units_by_net(circuits, "caps_other")
    assert counts["vg", "out"] == 26 and counts["ta", "d2"] == 7 and counts["s", "cb"] == 9
    assert caps.layout(params, "caps_other").ports == params.ports
    for array in params.arrays().values():
        cap_array.check_centroids(array.placement(), *array.grid)


@pytest.mark.parametrize("change, message", [
    (dict(ci=23), "even number of units"),
    (dict(ci=0), "even number of units"),
    (dict(ci=24.0), "even number of units"),
    (dict(sampler=0), "sampler of 0"),
    (dict(sampler=True), "sampler of True"),
    (dict(dac_units=0), "dac_units of 0"),
    (dict(ca=0), "ca of 0"),
    (dict(cb=0), "cb of 0"),
    (dict(cb="8"), "cb of '8'"),
    (dict(trims=(1, 0, 4)), "each at least one"),
    (dict(trims=(1, 2.5, 4)), "each at least one"),
    (dict(trims=[1, 2, 4]), "a tuple of unit counts"),
    (dict(trims=(1, 2, 4, 8)), "at most 3 trims"),
    (dict(dac_elements=0), "1 to 5 elements"),
    (dict(dac_elements=6), "1 to 5 elements"),
    (dict(unit=0.995), "capm.1 needs at least 1 um"),
    (dict(unit=3.515), "too small for one routing track"),
], ids=lambda value: str(value) if isinstance(value, dict) else "")
def test_a_parameter_past_its_limit_is_refused(change, message):
    with pytest.raises(ValueError, match=message):
        caps.CapsParams(**change)


@pytest.mark.parametrize("change", [
    dict(ci=2), dict(sampler=1), dict(dac_units=1), dict(ca=1), dict(cb=1), dict(trims=()), dict(trims=(1, 1, 1)),
    dict(dac_elements=1), dict(dac_elements=5), dict(unit=3.52),
], ids=str)
def test_a_parameter_at_its_limit_is_accepted(change):
    caps.CapsParams(**change)


def test_every_port_is_labelled_on_metal(built):
    path = built / "gds" / "caps.gds"
    assert labelled_pins(path, "caps") == caps.PORTS
    assert subckt_ports((built / "netlist" / "caps.spice").read_text(), "caps") == caps.PORTS

    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell("caps")
    metals = {tech.LABELS[name]: name for name in ("met1", "met2", "met3", "met4")}
    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each():
            if shape.is_text():
                assert (info.layer, info.datatype) in metals, f"{shape.text.string} is labelled off metal"
                drawn = db.Region(cell.shapes(layout.find_layer(*tech.LAYERS[metals[info.layer, info.datatype]])))
                assert drawn.interacting(db.Region(db.Box(shape.text.x, shape.text.y, shape.text.x + 1, shape.text.y + 1))).count() == 1
                labels[shape.text.string] = metals[info.layer, info.datatype]
    assert sorted(labels) == sorted(caps.PORTS)
    assert labels["vg"] == labels["ta"] == "met3"
