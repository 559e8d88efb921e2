import re

import pytest

from oroprim.blocks.stage2 import bias, stage2, switches
from oroprim.primitives import tgate
from oroprim.primitives.netlist import merge_parallel, spice

from .conftest import subckt_ports


@pytest.fixture(scope="module")
def text():
    return spice(stage2.netlist(stage2.Stage2Params()))


def instances(text, name):
    """{instance: [nets..., module]} of one subcircuit."""
    body = re.search(rf"^\.SUBCKT {name} [^\n]*\n(.*?)^\.ENDS", text.replace("\n+", " "), re.S | re.M).group(1)
    found = {}
    for line in body.splitlines():
        words = [word for word in line.split() if "=" not in word]
        if words and words[0].lower().startswith("x"):
            found[words[0][1:]] = words[1:]
    return found


def test_ports_in_order(text):
    assert subckt_ports(text, "stage2") == stage2.PORTS


def test_probed_nets_are_named(text):
    nets = {net for nets in instances(text, "stage2").values() for net in nets}
    assert set(stage2.PROBES) <= nets


def test_integrator_feedback_crosses(text):
    ota = dict(zip(subckt_ports(text, "stage2_ota"), instances(text, "stage2")["ota"]))
    assert (ota["inp"], ota["inn"], ota["outp"], ota["outn"]) == ("vgn", "vgp", "outp", "outn")
    for side in "pn":
        caps = dict(zip(subckt_ports(text, "stage2_caps"), instances(text, "stage2")[f"caps_{side}"]))
        assert (caps["vg"], caps["out"], caps["s"], caps["sub"]) == (f"vg{side}", f"out{side}", f"s{side}", "vss")


@pytest.mark.parametrize("bank,inputs,taps", [(21, ("outp", "outn"), stage2.Q21_TAPS), (22, ("sp", "sn"), stage2.Q22_TAPS)])
def test_comparator_banks(text, bank, inputs, taps):
    ports = subckt_ports(text, "stage2_comparator")
    for k, (tapp, tapn) in enumerate(taps):
        nets = dict(zip(ports, instances(text, "stage2")[f"q{bank}_{k}"]))
        assert (nets["inp"], nets["inn"], nets["tapp"], nets["tapn"]) == (*inputs, tapp, tapn)
        assert (nets["clk"], nets["q"]) == ("lclk", f"y{bank}_{k}")


def test_thresholds_rise_through_each_bank():
    order = ["vrefn", "t22mm", "t21m", "t22m", "t22p", "t21p", "t22pp", "vrefp"]
    for taps in (stage2.Q21_TAPS, stage2.Q22_TAPS):
        differences = [order.index(tapp) - order.index(tapn) for tapp, tapn in taps]
        assert differences == sorted(differences) and differences[0] < 0 < differences[-1]
        assert [-d for d in differences] == differences[::-1]


def test_dac_drive_reaches_the_bits(text):
    nets = dict(zip(subckt_ports(text, "stage2_clocks"), instances(text, "stage2")["clocks"]))
    assert [nets[f"q{k}"] for k in range(4)] == [f"y22_{k}" for k in range(4)]
    assert [nets[f"qb{k}"] for k in range(4)] == [f"y22b_{k}" for k in range(4)]


def by_name(side):
    return {one.name: one for one in switches.side_switches(side)}


@pytest.mark.parametrize("side", "pn")
def test_sampler_phases(side):
    found = by_name(side)
    for name, sample, dump in (("a", "p1", "p2"), ("b", "p2", "p1")):
        assert (found[f"{name}_top_sample_{side}"].b, found[f"{name}_top_sample_{side}"].en) == ("vcmi", sample)
        assert (found[f"{name}_top_dump_{side}"].b, found[f"{name}_top_dump_{side}"].en) == (f"vg{side}", dump)
        assert found[f"{name}_bottom_sample_{side}"].en == sample + "d"
        assert (found[f"{name}_bottom_dump_{side}"].kind, found[f"{name}_bottom_dump_{side}"].en) == ("integrate", dump + "d")
        assert found[f"{name}_bottom_sample_{side}"].b == f"vin{side}"


def test_dac_references_swap_between_sides():
    p, n = by_name("p"), by_name("n")
    for k in range(4):
        assert (p[f"dac{k}_high_p"].b, n[f"dac{k}_high_n"].b) == ("vrefp", "vrefn")
        assert (p[f"dac{k}_low_p"].b, n[f"dac{k}_low_n"].b) == ("vrefn", "vrefp")
        assert p[f"dac{k}_high_p"].en == n[f"dac{k}_high_n"].en == f"dh{k}"


def test_integration_switch_is_seven_reference_gates_wide():
    reference = tgate.TgateParams()
    params = switches.SwitchParams()
    assert params.integrate.wn >= 7 * reference.wn and params.integrate.wp >= 7 * reference.wp


def test_standard_devices_refused():
    with pytest.raises(ValueError, match="low-threshold"):
        switches.SwitchParams(sample=tgate.TgateParams(flavour="std"))


def test_top_switch_needs_a_finger():
    with pytest.raises(ValueError, match="at least one"):
        switches.SwitchParams(top_fingers=0)


@pytest.mark.parametrize("units", [1, 3])
def test_bias_units_must_be_even(units):
    with pytest.raises(ValueError, match="even"):
        bias.BiasParams(comparator_units=units)


def test_bias_sources_every_comparator():
    text = spice(bias.netlist(bias.BiasParams()))
    assert subckt_ports(text, "bias") == bias.PORTS
    source = instances(text, "bias")["source"]
    assert source[:10] == ["pb", "iota"] + [f"icmp{k}" for k in range(8)]


def cell(*fingers):
    lines = [".SUBCKT cell", "+ a b g vss"]
    for k, (d, g, s) in enumerate(fingers):
        lines += [f"xm{k}", f"+ {d} {g} {s} vss", "+ sky130_fd_pr__nfet_01v8",
                  "+ w='1' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' mult='1' m='1' "]
    return "\n".join(lines + [".ENDS"]) + "\n"


def counts(text):
    return [int(m) for m in re.findall(r" m='(\d+)'", text)]


def test_parallel_fingers_join_with_swapped_ends():
    assert counts(merge_parallel(cell(("a", "g", "b"), ("b", "g", "a"), ("a", "g", "b")))) == [3]
    assert "mult='3'" in merge_parallel(cell(("a", "g", "b"), ("b", "g", "a"), ("a", "g", "b")))


def test_other_gates_stay_apart():
    assert counts(merge_parallel(cell(("a", "g", "b"), ("a", "vss", "b")))) == [1, 1]
    assert counts(merge_parallel(cell(("a", "vss", "b"), ("a", "g", "b")))) == [1, 1]


def test_a_joined_finger_is_refused():
    with pytest.raises(ValueError, match="already"):
        merge_parallel(cell(("a", "g", "b")).replace("m='1'", "m='2'"))


def test_garbled_parameters_are_refused():
    with pytest.raises(ValueError, match="name=value"):
        merge_parallel(cell(("a", "g", "b")).replace("l='0.15'", "l='0.15"))


def test_joined_stage_keeps_every_finger(text):
    fingers = len(re.findall(r"sky130_fd_pr__[np]fet_01v8\w*\n", text))
    joined = merge_parallel(text)
    assert sum(counts(joined)) == fingers
    assert len(counts(joined)) < fingers / 2


def test_shorted_dummies_are_dropped_on_request():
    fingers = cell(("a", "vss", "a"), ("a", "g", "b"), ("b", "vss", "b"))
    assert counts(merge_parallel(fingers)) == [1, 1, 1]
    assert counts(merge_parallel(fingers, drop_shorted=True)) == [1]
    assert "+ a g b vss" in merge_parallel(fingers, drop_shorted=True)


def units(text, array):
    """MiM units of one caps array by bottom-plate net, read from the netlist."""
    found = {}
    for nets in instances(text, f"stage2_caps_{array}").values():
        if nets[-1] == "sky130_fd_pr__cap_mim_m3_1" and nets[1] != "sub":
            found[nets[1]] = found.get(nets[1], 0) + 1
    return found


def test_lsb_and_k_from_the_generators_unit_counts(text):
    # one LSB moves 2 Ce VR of differential charge, so the integrator steps 2 Ce VR / Ci for it
    sampler, dac = units(text, "sa"), units(text, "dac")
    ci = units(text, "sa")["ci"] + units(text, "sb")["ci"]
    element = dac["d0"]
    assert [dac[f"d{k}"] for k in range(4)] == [8, 8, 8, 8]
    assert 2 * element * 0.6 / ci == pytest.approx(0.4)
    cs = sampler["a"] + sampler["at2"]
    assert cs / (2 * element) == pytest.approx(2.0)
    assert cs / ci == pytest.approx(32 / 24)
    from oroprim.model import stage
    assert (stage.CS_UNITS, stage.CE_UNITS, stage.CI_UNITS) == (sampler["a"], element, ci)
    assert stage.TRIM_WEIGHTS == (sampler["at0"], sampler["at1"], sampler["at2"])
