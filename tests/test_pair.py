import pytest

from oroprim.primitives import pair


def centroid(order, letter):
    places = [k for k, gate in enumerate(order) if gate == letter]
    return sum(places) / len(places)


@pytest.mark.parametrize("fingers", [4, 8, 12])
def test_abba_shares_one_centroid(fingers):
    order = pair.PairParams(w=2.0 * fingers, fingers=fingers, pattern="ABBA").gate_order()
    assert centroid(order, "A") == centroid(order, "B")


def test_abab_centroids_differ_by_one_unit():
    order = pair.PairParams(fingers=8, pattern="ABAB").gate_order()
    assert centroid(order, "B") - centroid(order, "A") == 2


@pytest.mark.parametrize("pattern", ["ABBA", "ABAB"])
def test_every_drain_lies_between_two_gates_of_its_own_device(pattern):
    params = pair.PairParams(fingers=8, pattern=pattern, dummies=2)
    gates, nets = params.gate_order(), params.diffusion_order()
    assert len(nets) == len(gates) + 1
    for k, net in enumerate(nets):
        if net.startswith("d"):
            assert gates[k - 1] == gates[k] == net[1].upper()
    assert nets[0] == nets[-1] == "s"


def test_netlist_has_one_device_for_each_finger():
    params = pair.PairParams()
    module = pair.netlist(params, "pair_nfet")
    assert len(module.instances) == 2 * params.fingers + 2 * params.dummies


def test_dummies_are_off_and_carry_no_drain():
    module = pair.netlist(pair.PairParams(dummies=2), "pair_nfet")
    for name, instance in module.instances.items():
        connections = {pin: net.name for pin, net in instance.conns.items()}
        if connections["g"] == "b":
            assert connections["d"] == connections["s"] == "s"


def test_width_whose_fingers_fall_off_the_grid_is_refused_by_the_given_width():
    with pytest.raises(ValueError, match=r"W 3.37 um is drawn as 8 fingers of 0.42125 um, off the 0.005 um grid; a W on a 0.04 um step"):
        pair.PairParams(w=3.37, l=0.15, fingers=8)


def test_width_on_the_finger_step_is_drawn():
    assert pair.PairParams(w=3.44, l=0.15, fingers=8).finger_w == 0.43
