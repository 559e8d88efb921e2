import pytest

from oroprim.primitives import mirror, tgate

from .conftest import too_close


def centroid(order, device):
    places = [k for k, owner in enumerate(order) if owner == device]
    return sum(places) / len(places)


@pytest.mark.parametrize("ratios", [(1, 4), (1, 10), (2, 4, 2), (4, 1), (3, 2, 6)])
def test_every_device_has_its_centroid_in_the_middle(ratios):
    order = mirror.centroid_order(ratios)
    assert [order.count(device) for device in range(len(ratios))] == list(ratios)
    middle = (len(order) - 1) / 2
    for device in range(len(ratios)):
        assert centroid(order, device) == middle


@pytest.mark.parametrize("ratios", [(1, 0), (0, 4), (1, -4), (-1, 4), (1, 2.5)])
def test_ratio_entry_that_cannot_be_placed_is_refused(ratios):
    with pytest.raises(ValueError, match="cannot be placed"):
        mirror.MirrorParams(ratios=ratios)


def test_two_odd_ratios_are_refused():
    with pytest.raises(ValueError, match="more than one odd entry"):
        mirror.MirrorParams(ratios=(1, 3))


def test_a_mirror_needs_an_output():
    with pytest.raises(ValueError, match="at least one output"):
        mirror.MirrorParams(ratios=(4,))


def test_mirror_unit_below_the_kit_minimum_is_refused():
    # a unit is two fingers, so 0.8 um gives fingers of 0.4 um
    with pytest.raises(ValueError, match="below the kit's minimum"):
        mirror.MirrorParams(w=0.8)


def test_mirror_unit_below_the_kit_minimum_names_the_unit_and_its_split():
    with pytest.raises(ValueError, match=r"unit W 0.8 um is drawn as 2 fingers of 0.4 um"):
        mirror.MirrorParams(w=0.8)


@pytest.mark.parametrize("w, finger", [(2.995, "1.4975"), (2.993, "1.4965")])
def test_mirror_unit_whose_fingers_fall_off_the_grid_names_the_unit_and_its_split(w, finger):
    with pytest.raises(ValueError, match=rf"unit W {w} um is drawn as 2 fingers of {finger} um.*0.005 um grid"):
        mirror.MirrorParams(w=w, l=0.75)


def test_mirror_unit_on_a_10_nm_step_is_drawn():
    params = mirror.MirrorParams(w=2.99, l=0.75)
    assert params.finger_w == 1.495
    mirror.layout(params)


def test_mirror_netlist_counts_units_and_dummies():
    params = mirror.MirrorParams(ratios=(1, 10))
    module = mirror.netlist(params, "mirror_tail")
    drains = [str(instance.conns["d"].name) for instance in module.instances.values() if instance.conns["g"].name != "b"]
    assert drains.count("d0") == 2 and drains.count("d1") == 20
    assert len(module.instances) == 22 + 2 * params.dummies


def test_diode_mirror_has_no_gate_port():
    assert mirror.MirrorParams().ports == ["d0", "d1", "s", "b"]
    assert mirror.MirrorParams(diode=False).ports == ["d0", "d1", "g", "s", "b"]


def test_tgate_flavours_name_the_kit_devices():
    assert (tgate.TgateParams().nfet, tgate.TgateParams().pfet) == ("nfet_01v8_lvt", "pfet_01v8_lvt")
    assert (tgate.TgateParams(flavour="std").nfet, tgate.TgateParams(flavour="std").pfet) == ("nfet_01v8", "pfet_01v8")


def test_unknown_flavour_is_refused():
    with pytest.raises(ValueError, match="neither lvt nor std"):
        tgate.TgateParams(flavour="nokit")


def test_low_threshold_pfet_below_its_model_length_is_refused():
    with pytest.raises(ValueError, match="length 0.3 um is below the kit's minimum of 0.35 um"):
        tgate.TgateParams(lp=0.3)


def test_low_threshold_nfet_below_its_model_width_is_refused():
    with pytest.raises(ValueError, match="below the kit's minimum of 0.42 um"):
        tgate.TgateParams(wn=1.6, fingers_n=4, wp=1.6, fingers_p=4)


def test_unequal_finger_widths_are_refused():
    with pytest.raises(ValueError, match="equally wide"):
        tgate.TgateParams(wn=8.0, fingers_n=2)


@pytest.mark.parametrize("fingers", [3, 4])
def test_tgate_columns_alternate_and_end_on_the_outer_net(fingers):
    params = tgate.TgateParams(wn=2.0 * fingers, fingers_n=fingers, wp=2.0 * fingers, fingers_p=fingers)
    gates, nets = params.row("n")
    assert len(nets) == len(gates) + 1
    inner = nets[params.dummies:len(nets) - params.dummies]
    assert all(inner[k] != inner[k + 1] for k in range(len(inner) - 1))
    assert nets[0] == inner[0] and nets[-1] == inner[-1]


def test_cancelling_switches_need_even_finger_counts():
    with pytest.raises(ValueError, match="even finger count"):
        tgate.TgateParams(cancel=True, wn=6.0, fingers_n=3, wp=6.0, fingers_p=3)


@pytest.mark.parametrize("kind", ["n", "p"])
def test_cancelling_row_is_half_the_switch_on_each_side(kind):
    params = tgate.TgateParams(cancel=True)
    gates, nets = params.cancel_row(kind)
    switch = params.fingers_n if kind == "n" else params.fingers_p
    clock = "enb" if kind == "n" else "en"
    assert len(nets) == len(gates) + 1
    assert gates.count(clock) == switch and gates.count("off") == 1
    off = gates.index("off")
    assert nets[off] == "a" and nets[off + 1] == "b"
    for k, gate in enumerate(gates):
        if gate == clock:
            assert nets[k] == nets[k + 1]
    assert sum(1 for k, gate in enumerate(gates) if gate == clock and nets[k] == "a") == switch // 2


def test_cancelling_netlist_adds_the_two_rows():
    plain = tgate.netlist(tgate.TgateParams(), "tgate")
    cancelled = tgate.netlist(tgate.TgateParams(cancel=True), "tgate_cancel")
    params = tgate.TgateParams()
    rows = 2 * params.dummies + 1
    assert len(cancelled.instances) - len(plain.instances) == params.fingers_n + params.fingers_p + 2 * rows


@pytest.mark.parametrize("length", [0.15, 0.165, 0.17])
def test_single_finger_switch_keeps_its_gate_bars_clear_of_the_dummies(length):
    params = tgate.TgateParams(flavour="std", wn=0.42, wp=0.42, ln=length, lp=length, fingers_n=1, fingers_p=1)
    assert too_close(tgate.layout(params).cell, "poly", "poly.2") == []


@pytest.mark.parametrize("finger", [0.42, 0.6, 1.0])
def test_cancelling_switch_keeps_its_gate_stacks_clear_of_the_columns(finger):
    params = tgate.TgateParams(wn=2 * finger, wp=2 * finger, fingers_n=2, fingers_p=2, cancel=True)
    assert too_close(tgate.layout(params).cell, "met1", "m1.2") == []
