import klayout.db as db
import pytest

from oroprim import build
from oroprim.primitives import pnp_array, ring_dnw
from oroprim.primitives.netlist import spice
from oroprim.tech import sky130 as tech

from .conftest import labelled_pins, subckt_ports

# the reference cells are in build.CELLS, where test_cells checks their ports and rebuilds
CELLS = {
    "pnp_array_5": (pnp_array, pnp_array.PnpArrayParams(side=5)),
}


@pytest.fixture
def cells(monkeypatch):
    for name, entry in CELLS.items():
        monkeypatch.setitem(build.CELLS, name, entry)


def region(path, name, layer):
    layout = db.Layout()
    layout.read(str(path))
    found = db.Region()
    index = layout.find_layer(*tech.LAYERS[layer])
    # inserted rather than built from the iterator, which reads the layout only after it is gone
    if index is not None:
        found.insert(layout.cell(name).begin_shapes_rec(index))
    return found


@pytest.mark.parametrize("name", sorted(CELLS))
def test_netlist_ports_follow_the_labelled_pins(cells, tmp_path, name):
    build.build(name, tmp_path)
    netlist = (tmp_path / "netlist" / f"{name}.spice").read_text()
    assert subckt_ports(netlist, name) == labelled_pins(tmp_path / "gds" / f"{name}.gds", name)


def test_array_ports_and_devices():
    params = pnp_array.PnpArrayParams()
    assert params.ports == ["e1", "e8", "b", "c"]
    text = spice(pnp_array.netlist(params))
    lines = text.replace("\n+", " ").split("\n")
    devices = [line.split() for line in lines if line.startswith("xq")]
    assert len(devices) == 9
    assert {words[-1] for words in devices} == {"sky130_fd_pr__pnp_05v5_W3p40L3p40"}
    assert [words[1:4] for words in devices].count(["c", "b", "e1"]) == 1
    assert [words[1:4] for words in devices].count(["c", "b", "e8"]) == 8


def test_larger_array_names_its_group_by_the_ratio():
    assert pnp_array.PnpArrayParams(side=5).ports == ["e1", "e24", "b", "c"]


def test_every_emitter_has_the_area_magic_takes_for_the_model(cells, tmp_path):
    build.build("pnp_array", tmp_path)
    path = tmp_path / "gds" / "pnp_array.gds"
    marked = region(path, "pnp_array", "pnpid")
    emitters = region(path, "pnp_array", "diff").merged() & marked
    areas = [polygon.area() * 1e-6 for polygon in emitters.each()]
    assert len(areas) == 9
    assert all(11.55 < area < 11.57 for area in areas)


def test_nwell_ring_overlaps_the_deep_nwell_edge_both_ways(cells, tmp_path):
    build.build("ring_dnw", tmp_path)
    path = tmp_path / "gds" / "ring_dnw.gds"
    nwell, deep = region(path, "ring_dnw", "nwell"), region(path, "ring_dnw", "dnwell")
    outside, inside = round(tech.rule("nwell.5a") * 1000), round(tech.rule("nwell.6") * 1000)
    band = deep.sized(outside) - deep.sized(-inside)
    assert not band.is_empty()
    assert (band - nwell).is_empty()


@pytest.mark.parametrize("emitter, message", [
    (2.0, "the kit models the pnp_05v5 only with emitters of 0.68 um and 3.40 um"),
    (0.68, "this library draws the pnp_05v5 only with an emitter of 3.40 um"),
])
def test_emitter_without_a_drawn_model_is_refused(emitter, message):
    with pytest.raises(ValueError, match=message):
        pnp_array.PnpArrayParams(emitter=emitter)


@pytest.mark.parametrize("side", [4, 1, 0, 3.0])
def test_array_without_a_centre_unit_is_refused(side):
    with pytest.raises(ValueError, match="odd count of at least 3"):
        pnp_array.PnpArrayParams(side=side)


def test_p_device_in_the_isolated_pwell_is_refused():
    with pytest.raises(ValueError, match="holds n-devices, not pfet_01v8"):
        ring_dnw.DnwRingParams(device="pfet_01v8")


def test_unknown_device_in_the_isolated_pwell_is_refused():
    with pytest.raises(ValueError, match="holds n-devices, not nokit_nfet"):
        ring_dnw.DnwRingParams(device="nokit_nfet")


def test_dnw_ring_device_below_minimum_width_is_refused():
    with pytest.raises(ValueError, match="below the kit's minimum of 0.42 um"):
        ring_dnw.DnwRingParams(w=0.3)


def test_dnw_ring_too_narrow_for_a_contact_is_refused():
    with pytest.raises(ValueError, match="below the 0.29 um a tap contact needs"):
        ring_dnw.DnwRingParams(width=0.2)
