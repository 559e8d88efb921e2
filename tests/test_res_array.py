import klayout.db as db
import pytest

from oroprim import build
from oroprim.devices import resistor
from oroprim.draw import Canvas
from oroprim.primitives import res_array
from oroprim.tech import sky130 as tech

from .conftest import labelled_pins, subckt_ports

# the reference cell is in build.CELLS, where test_cells checks its ports and rebuilds
VARIANTS = {
    "res_array_three_taps": res_array.ResArrayParams(w=1.41, l=4.0, segments=16, taps=(4, 8, 12), dummies=2),
    "res_array_odd": res_array.ResArrayParams(w=0.35, l=2.0, segments=5, taps=(1, 4)),
}


def build_into(folder, name, monkeypatch):
    monkeypatch.setitem(build.CELLS, name, (res_array, VARIANTS[name]))
    build.build(name, folder)
    return folder / "gds" / f"{name}.gds", folder / "netlist" / f"{name}.spice"


@pytest.mark.parametrize("name", sorted(VARIANTS))
def test_ports_follow_the_labelled_pins(tmp_path, monkeypatch, name):
    gds, netlist = build_into(tmp_path, name, monkeypatch)
    ports = subckt_ports(netlist.read_text(), name)
    assert ports == labelled_pins(gds, name)
    assert ports == VARIANTS[name].ports


def test_netlist_has_one_device_a_segment_and_shorts_the_dummies():
    params = res_array.ResArrayParams()
    module = res_array.netlist(params)
    ends = [(str(instance.conns["r0"].name), str(instance.conns["r1"].name)) for instance in module.instances.values()]
    assert len(ends) == params.segments + 2 * params.dummies
    assert ends[0] == ends[-1] == ("sub", "sub")
    assert ends[1] == ("a", "n1") and ends[8] == ("n7", "t8") and ends[16] == ("n15", "b")


@pytest.mark.parametrize("width", resistor.WIDTHS)
def test_every_kit_width_gets_its_slot_count(width):
    w = tech.rule(width)
    canvas = Canvas(db.Layout(), "segment")
    resistor.draw_segment(canvas, w, 2.0)
    licons = canvas.cell.shapes(canvas.layer("licon")).size()
    assert licons == 2 * tech.rule(resistor.WIDTHS[width])


@pytest.mark.parametrize("w", [1.0, 1.4, 6.0])
def test_width_outside_the_kit_list_is_refused(w):
    with pytest.raises(ValueError, match="is not one of the kit's widths"):
        res_array.ResArrayParams(w=w)


def test_length_below_the_body_width_rule_is_refused():
    with pytest.raises(ValueError, match="below the 0.51 um"):
        res_array.ResArrayParams(l=0.5)


@pytest.mark.parametrize("taps", [(0,), (16,), (17,), (-1,)])
def test_tap_outside_the_string_is_refused(taps):
    with pytest.raises(ValueError, match="outside the string"):
        res_array.ResArrayParams(taps=taps)


def test_taps_out_of_order_are_refused():
    with pytest.raises(ValueError, match="distinct and in increasing order"):
        res_array.ResArrayParams(taps=(8, 4))


@pytest.mark.parametrize("segments", [0, -2])
def test_no_segments_are_refused(segments):
    with pytest.raises(ValueError, match="needs at least one"):
        res_array.ResArrayParams(segments=segments, taps=())


def test_a_string_needs_dummies():
    with pytest.raises(ValueError, match="at least one dummy segment"):
        res_array.ResArrayParams(dummies=0)


def test_clearance_below_the_ring_rules_is_refused():
    with pytest.raises(ValueError, match="below the 0.415 um"):
        res_array.ResArrayParams(clearance=0.41)
    assert res_array.ResArrayParams(clearance=0.415).clearance == 0.415
