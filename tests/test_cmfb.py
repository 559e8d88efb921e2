import collections

import klayout.db as db
import pytest

from oroprim.blocks.stage2 import cmfb
from oroprim.checks import rings
from oroprim.primitives import tgate
from oroprim.primitives.netlist import spice

from .conftest import ROOT

MIM = "sky130_fd_pr__cap_mim_m3_1"


def read_spice(text):
    """{subckt: (ports, [(instance, nets, model)])} from the netlister's text, continuation lines joined."""
    circuits = {}
    current = None
    for line in text.replace("\n+", " ").split("\n"):
        words = [word for word in line.split() if "=" not in word]
        if not words or words[0].startswith("*"):
            continue
        if words[0].upper() == ".SUBCKT":
            current = circuits[words[1]] = (words[2:], [])
        elif words[0].upper() == ".ENDS":
            current = None
        elif current is not None:
            current[1].append((words[0], words[1:-1], words[-1]))
    return circuits


def flatten(circuits, name):
    """Switches as {instance: {port: net}} and MiM units as (top, bottom) of the named cell."""
    switches, units = {}, []
    for instance, nets, model in circuits[name][1]:
        ports = dict(zip(circuits[model][0], nets)) if model in circuits else None
        if model == f"{name}_switch":
            switches[instance] = ports
        elif model == f"{name}_caps":
            for _, inner, leaf in circuits[model][1]:
                assert leaf == MIM
                units.append(tuple(ports[net] for net in inner))
        else:
            raise AssertionError(f"{instance} is a {model}, neither a switch nor the array")
    return switches, units


class Nets:
    def __init__(self):
        self.parent = {}

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            net = self.parent[net]
        return net

    def join(self, one, other):
        self.parent[self.find(one)] = self.find(other)


def closed(switches, phase):
    """Nets joined when the switches of one phase are on and the others off."""
    enable, enable_bar = cmfb.CLOCKS[phase]
    nets = Nets()
    for ports in switches.values():
        assert (ports["en"], ports["enb"]) in cmfb.CLOCKS.values()
        if (ports["en"], ports["enb"]) == (enable, enable_bar):
            nets.join(ports["a"], ports["b"])
    return nets


@pytest.fixture(scope="module")
def network():
    params = cmfb.CmfbParams()
    circuits = read_spice(spice(cmfb.netlist(params, "cmfb")))
    return circuits, flatten(circuits, "cmfb")


def switched(units, ports):
    """MiM units with neither plate on a port: the switched capacitors."""
    return [unit for unit in units if not set(unit) & set(ports) and unit != ("vss", "vss")]


def test_ports_in_order(network):
    circuits, _ = network
    assert circuits["cmfb"][0] == cmfb.PORTS


def test_every_switch_is_a_tgate_on_the_rails(network):
    circuits, (switches, _) = network
    assert circuits["cmfb_switch"][0] == tgate.PORTS
    assert len(switches) == 8
    for ports in switches.values():
        assert (ports["vdd"], ports["vss"]) == ("vdd", "vss")


def test_phase_1_puts_both_plates_of_each_switched_capacitor_on_vcm(network):
    circuits, (switches, units) = network
    nets = closed(switches, 1)
    switched_units = switched(units, cmfb.PORTS)
    assert len(switched_units) == 4
    for top, bottom in switched_units:
        assert nets.find(top) == nets.find(bottom) == nets.find("vcm")
    for port in ("outp", "outn", "cmc"):
        assert nets.find(port) != nets.find("vcm")


def test_phase_2_puts_each_switched_capacitor_between_its_output_and_cmc(network):
    circuits, (switches, units) = network
    nets = closed(switches, 2)
    ends = collections.Counter((nets.find(top), nets.find(bottom)) for top, bottom in switched(units, cmfb.PORTS))
    assert ends == {(nets.find("cmc"), nets.find("outp")): 2, (nets.find("cmc"), nets.find("outn")): 2}
    assert len({nets.find(net) for net in ("cmc", "outp", "outn", "vcm")}) == 4


def test_capacitor_counts(network):
    _, (_, units) = network
    counts = collections.Counter(units)
    assert counts[("cmc", "outp")] == 2 and counts[("cmc", "outn")] == 2
    assert counts[("stp", "sbp")] == 2 and counts[("stn", "sbn")] == 2
    # the 3 by 3 grid and its dummy ring: 25 units, 8 of them used
    assert counts[("vss", "vss")] == 17 and len(units) == 25


def test_capacitor_counts_follow_the_parameters():
    params = cmfb.CmfbParams(sense_units=3, switched_units=1)
    circuits = read_spice(spice(cmfb.netlist(params, "cmfb_odd")))
    _, units = flatten(circuits, "cmfb_odd")
    counts = collections.Counter(units)
    assert counts[("cmc", "outp")] == counts[("cmc", "outn")] == 3
    assert counts[("stp", "sbp")] == counts[("stn", "sbn")] == 1


def test_one_unit_each_is_accepted():
    cmfb.CmfbParams(sense_units=1, switched_units=1)


@pytest.mark.parametrize("name", ["sense_units", "switched_units"])
def test_a_capacitor_without_units_is_refused(name):
    with pytest.raises(ValueError, match=f"{name} of 0: each capacitor needs at least one MiM unit"):
        cmfb.CmfbParams(**{name: 0})


def test_a_unit_below_the_mim_minimum_is_refused():
    with pytest.raises(ValueError, match="capm.1 needs at least 1 um"):
        cmfb.CmfbParams(unit=0.995)


def test_a_switch_too_narrow_for_the_trunks_is_refused():
    with pytest.raises(ValueError, match="rows are too narrow for the 9 met4 trunks"):
        cmfb.CmfbParams(switch=tgate.TgateParams(wn=0.42, wp=0.42, fingers_n=1, fingers_p=1))


def test_a_switch_column_taller_than_the_array_is_refused():
    with pytest.raises(ValueError, match="um too tall for the room between the array's bus rows"):
        cmfb.CmfbParams(switch=tgate.TgateParams())


def test_cancelling_switches_are_refused():
    with pytest.raises(ValueError, match="no routes for the cancelling rows"):
        cmfb.CmfbParams(switch=tgate.TgateParams(wn=1.0, wp=2.0, fingers_n=2, fingers_p=4, cancel=True))


def test_ring_list_boxes_are_the_rings_of_the_built_switches(built):
    _, groups = rings.read_list(ROOT / "signoff" / "rings.toml")
    listed = sorted(group.box for group in groups if group.cell == "cmfb")
    layout = db.Layout()
    layout.read(str(built / "gds" / "cmfb.gds"))
    cell = layout.cell("cmfb")
    holes = []
    for tap, implant in (("p", "psdm"), ("n", "nsdm")):
        taps = rings.region(layout, cell, "tap") & rings.region(layout, cell, implant)
        for polygon in taps.merged().each():
            for k in range(polygon.holes()):
                hole = db.Polygon(list(polygon.each_point_hole(k))).bbox()
                holes.append(tuple(value / 1000 for value in (hole.left, hole.bottom, hole.right, hole.top)))
    # every switch row has its own ring; the one hole left over is the array's
    assert len(listed) == 2 * len(cmfb.SWITCHES)
    assert set(listed) <= set(holes) and len(holes) == len(listed) + 1
