import dataclasses

import klayout.db as db
import pytest

from oroprim.blocks.stage2 import ladder
from oroprim.draw import write_gds
from oroprim.primitives.netlist import spice
from oroprim.tech import sky130 as tech

from .conftest import labelled_pins, subckt_ports

CONTRACT = ["vrefp", "vrefn", "t21p", "t21m", "t22pp", "t22p", "t22m", "t22mm", "sub"]

# by hand: L22 = 6 x 34 x 0.4 / (14 x 34 + Cp), each tap at the nearest of 6 or 25 equal steps of 0.6 V
AT_90 = {
    # port: (ideal V, segments from vrefn, error mV)
    "t21p": (1.0, 4, 0.0),
    "t21m": (0.8, 2, 0.0),
    "t22pp": (1.0081272085, 17, -0.1272085),
    "t22p": (0.9360424028, 14, -0.0424028),
    "t22m": (0.8639575972, 11, 0.0424028),
    "t22mm": (0.7918727915, 8, 0.1272085),
}
AT_150 = {
    "t21p": (1.0, 4, 0.0),
    "t21m": (0.8, 2, 0.0),
    "t22pp": (0.9977635783, 17, 10.2364217),
    "t22p": (0.9325878594, 14, 3.4121406),
    "t22m": (0.8674121406, 11, -3.4121406),
    "t22mm": (0.8022364217, 8, -10.2364217),
}

# the parameters that the hand values below were worked for: the first Cp estimate of 90 fF
# on a string of 25 segments
REFERENCE = dict(cp_ff=90.0, q22_segments=25, q22_l=2.15)


def replaced(**changes):
    return dataclasses.replace(ladder.LadderParams(**REFERENCE), **changes)


def test_ports_follow_the_contract():
    assert ladder.PORTS == CONTRACT
    text = spice(ladder.netlist(ladder.LadderParams(**REFERENCE)))
    assert subckt_ports(text, "ladder") == CONTRACT


def test_strings_run_from_vrefn_with_the_taps_on_their_boundaries():
    module = ladder.netlist(ladder.LadderParams(**REFERENCE))
    conns = {name: {port: str(net.name) for port, net in instance.conns.items()} for name, instance in module.instances.items()}
    assert conns["xq21"] == {"a": "vrefn", "t2": "t21m", "t4": "t21p", "b": "vrefp", "sub": "sub"}
    assert conns["xq22"] == {"a": "vrefn", "t8": "t22mm", "t11": "t22m", "t14": "t22p", "t17": "t22pp", "b": "vrefp", "sub": "sub"}


@pytest.mark.parametrize("cp_ff, expected", [(90.0, AT_90), (150.0, AT_150)])
def test_tap_arithmetic_matches_the_hand_values(cp_ff, expected):
    found = {tap.port: tap for tap in ladder.taps(ladder.LadderParams(**REFERENCE), cp_ff)}
    assert set(found) == set(expected)
    for port, (ideal, index, error_mv) in expected.items():
        assert found[port].ideal == pytest.approx(ideal, abs=1e-9)
        assert found[port].index == index
        assert 1000 * found[port].error == pytest.approx(error_mv, abs=1e-6)


def test_lsb_at_q22_is_the_contract_figure():
    assert 1000 * ladder.LadderParams(**REFERENCE).lsb22() == pytest.approx(144.17, abs=0.005)


def test_thevenin_and_current_by_hand():
    # a segment of 5.73 by 2.15 um: 2000 x 2.0908 / 5.674 + 2 x 188.2 / 7.084 = 790.11 ohm
    found = {tap.port: tap.thevenin for tap in ladder.taps(ladder.LadderParams(**REFERENCE))}
    assert found["t22p"] == pytest.approx(790.11 * 14 * 11 / 25, rel=1e-5)
    assert found["t21m"] == pytest.approx(3627.61 * 2 * 4 / 6, rel=1e-5)
    assert ladder.LadderParams(**REFERENCE).current() == pytest.approx(0.6 / (6 * 3627.61) + 0.6 / (25 * 790.11), rel=1e-5)


@pytest.mark.parametrize("cp_ff", [85.47, 95.96])
def test_cp_at_the_edge_of_the_window_is_accepted(cp_ff):
    assert max(abs(tap.error) for tap in ladder.taps(replaced(cp_ff=cp_ff))) <= 1e-3


@pytest.mark.parametrize("cp_ff", [85.46, 95.97, 150.0])
def test_cp_past_the_tap_error_is_refused(cp_ff):
    with pytest.raises(ValueError, match="t22pp lands .* beyond the 1 mV allowed"):
        replaced(cp_ff=cp_ff)


def test_too_few_q22_segments_are_refused():
    with pytest.raises(ValueError, match="24 segments of q22 are too coarse"):
        replaced(q22_segments=24)


def test_q21_count_off_the_thirds_is_refused():
    with pytest.raises(ValueError, match="t21p lands .* 4 segments of q21"):
        replaced(q21_segments=4)


def test_thevenin_just_under_5_kohm_is_accepted():
    params = replaced(q22_l=2.21)
    assert max(tap.thevenin for tap in ladder.taps(params)) == pytest.approx(4997.4, abs=0.1)


@pytest.mark.parametrize("changes, port", [({"q22_l": 2.215}, "t22p"), ({"q21_l": 10.55}, "t21p")])
def test_thevenin_just_past_5_kohm_is_refused(changes, port):
    with pytest.raises(ValueError, match=f"{port} presents 50[0-9][0-9] ohm, above the 5000 ohm"):
        replaced(**changes)


def test_current_just_past_100_ua_is_refused():
    assert replaced(q21_l=3.985).current() <= 100e-6
    with pytest.raises(ValueError, match="draw 100.1 uA from vrefp, above 100 uA"):
        replaced(q21_l=3.98)


@pytest.mark.parametrize("changes, message", [
    ({"cp_ff": -0.01}, "a capacitance of at least 0"),
    ({"cp_ff": "90"}, "cp_ff of '90' is not a number"),
    ({"cp_ff": None}, "cp_ff of None is not a number"),
    ({"ca": 6.0}, "ca of 6.0: a count of at least 1"),
    ({"cb": 0}, "cb of 0: a count of at least 1"),
    ({"q22_segments": 0}, "q22_segments of 0"),
    ({"dummies": 0}, "dummies of 0"),
    ({"unit_ff": 0.0}, "must be positive"),
    ({"vrefp": 0.6}, "must lie above vrefn"),
    ({"q22_w": 5.0}, "is not one of the kit's widths"),
])
def test_garbled_parameters_are_refused(changes, message):
    with pytest.raises(ValueError, match=message):
        replaced(**changes)


@pytest.mark.parametrize("cp_ff", [-1.0, "150", True])
def test_tap_function_refuses_a_garbled_cp(cp_ff):
    with pytest.raises(ValueError, match="a capacitance of at least 0"):
        ladder.taps(ladder.LadderParams(**REFERENCE), cp_ff)


def test_layout_labels_every_port_on_metal(tmp_path):
    library = db.Layout()
    library.dbu = tech.DBU
    canvas = ladder.layout(ladder.LadderParams(), "ladder", library)
    path = tmp_path / "ladder.gds"
    write_gds(library, path)
    assert labelled_pins(path, "ladder") == CONTRACT
    cell = library.cell("ladder")
    for pin in canvas.pins:
        assert pin.layer == "met3"
        metal = db.Region(cell.shapes(canvas.layer("met3"))).merged()
        assert metal.interacting(db.Region(pin.box.to_db())).count() == 1, pin.name
        labels = [shape.text.string for shape in cell.shapes(canvas.layer(pin.layer, tech.LABELS)).each() if shape.is_text()]
        assert pin.name in labels


def test_reference_buses_are_wide():
    canvas = ladder.layout(ladder.LadderParams())
    metal = db.Region(canvas.cell.shapes(canvas.layer("met4"))).merged()
    for port in ("vrefp", "vrefn"):
        pad = next(pin.box for pin in canvas.pins if pin.name == port)
        bus = metal.interacting(db.Region(pad.to_db())).bbox()
        assert bus.height() >= ladder.BUS and bus.width() > canvas.extent.width * 0.9


def test_default_taps_at_the_schematic_cp():
    found = {tap.port: tap for tap in ladder.taps(ladder.LadderParams())}
    assert ladder.LadderParams().cp_ff == 193.0
    assert [found[port].index for port in ("t22mm", "t22m", "t22p", "t22pp")] == [17, 22, 27, 32]
    assert max(abs(found[port].error) for port in found) == pytest.approx(0.357e-3, abs=1e-6)
