import filecmp

import pytest

from oroprim import build
from oroprim.primitives import pair, ring

from .conftest import labelled_pins, subckt_ports


@pytest.mark.parametrize("name", sorted(build.CELLS))
def test_netlist_ports_follow_the_labelled_pins(built, name):
    netlist = (built / "netlist" / f"{name}.spice").read_text()
    assert subckt_ports(netlist, name) == labelled_pins(built / "gds" / f"{name}.gds", name)


@pytest.mark.parametrize("name", sorted(build.CELLS))
def test_rebuild_is_byte_identical(built, tmp_path, name):
    build.build(name, tmp_path)
    assert filecmp.cmp(built / "gds" / f"{name}.gds", tmp_path / "gds" / f"{name}.gds", shallow=False)
    assert filecmp.cmp(built / "netlist" / f"{name}.spice", tmp_path / "netlist" / f"{name}.spice", shallow=False)


def test_finger_below_minimum_width_is_refused_and_nothing_is_written(tmp_path, monkeypatch):
    # 16 fingers of 0.4 um: each finger lies just under the kit's 0.42 um
    with pytest.raises(ValueError, match="below the kit's minimum of 0.42 um"):
        monkeypatch.setitem(build.CELLS, "pair_narrow", (pair, pair.PairParams(w=6.4, l=1.0, fingers=16)))
        build.build("pair_narrow", tmp_path)
    assert not any(tmp_path.iterdir())


def test_finger_at_minimum_width_is_drawn(tmp_path, monkeypatch):
    monkeypatch.setitem(build.CELLS, "pair_minimum", (pair, pair.PairParams(w=6.72, l=1.0, fingers=16)))
    build.build("pair_minimum", tmp_path)
    assert (tmp_path / "gds" / "pair_minimum.gds").stat().st_size > 0


def test_length_below_minimum_is_refused():
    with pytest.raises(ValueError, match="length 0.1 um is below"):
        pair.PairParams(l=0.1)


def test_ring_device_below_minimum_width_is_refused():
    with pytest.raises(ValueError, match="below the kit's minimum"):
        ring.RingParams(w=0.3)


def test_unknown_device_is_refused():
    with pytest.raises(ValueError, match="not drawn by this library"):
        pair.PairParams(device="nokit_nfet")


@pytest.mark.parametrize("fingers", [3, 0])
def test_odd_or_no_fingers_are_refused(fingers):
    with pytest.raises(ValueError, match="even count"):
        pair.PairParams(fingers=fingers)


def test_unknown_pattern_is_refused():
    with pytest.raises(ValueError, match="neither ABBA nor ABAB"):
        pair.PairParams(pattern="AABB")
