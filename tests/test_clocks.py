import dataclasses
import itertools

import klayout.db as db
import pytest

from oroprim.blocks.stage2 import clocks, ota
from oroprim.primitives.netlist import spice

from .test_comparator import read_spice

INPUTS = ["phi1", "phi2", "q0", "q1", "q2", "q3", "qb0", "qb1", "qb2", "qb3", "tr0", "tr1", "tr2"]


def devices(text, name="clocks"):
    """Every finger of the cell as (kind, drain, gate, source), the dummies left out."""
    found = []
    for _, nodes, model in read_spice(text)[name][1]:
        kind = "n" if "nfet" in model else "p" if "pfet" in model else None
        if kind is None:
            raise AssertionError(f"{model} is no transistor")
        drain, gate, source, body = nodes
        if gate != body:
            found.append((kind, drain, gate, source))
    return found


def gates(text):
    """The gate that drives each net, as (kind, inputs), read from the fingers that reach it."""
    fingers = devices(text)

    def touching(kind, net):
        return [(gate, source if drain == net else drain) for kind_, drain, gate, source in fingers
                if kind_ == kind and net in (drain, source)]

    driven = {}
    outputs = {drain for _, drain, _, _ in fingers} | {source for _, _, _, source in fingers}
    for net in sorted(outputs - {"vdd", "vss"}):
        down, up = touching("n", net), touching("p", net)
        if not up:
            continue      # a stack's middle
        if {far for _, far in up} != {"vdd"}:
            raise AssertionError(f"the pmos on {net} do not all reach vdd")
        pull_up = {gate for gate, _ in up}
        if {far for _, far in down} == {"vss"} and len(pull_up) == 1 and {gate for gate, _ in down} == pull_up:
            driven[net] = ("inv", tuple(pull_up))
            continue
        middles = {far for _, far in down}
        if len(middles) != 1 or "vss" in middles:
            raise AssertionError(f"the nmos on {net} form neither an inverter nor one stack")
        middle = middles.pop()
        lower = [(gate, far) for gate, far in touching("n", middle) if far != net]
        if {far for _, far in lower} != {"vss"}:
            raise AssertionError(f"the stack under {net} does not end on vss")
        stack = {gate for gate, _ in down} | {gate for gate, _ in lower}
        if len(stack) != 2 or stack != pull_up:
            raise AssertionError(f"the stack under {net} and the pmos above it do not share two inputs")
        driven[net] = ("nand", tuple(sorted(stack)))
    return driven


def evaluate(driven, values, nets):
    """The levels of nets for the input levels given."""
    levels = dict(values)

    def level(net):
        if net not in levels:
            if net not in driven:
                raise AssertionError(f"no gate drives {net}")
            kind, inputs = driven[net]
            levels[net] = not all(level(one) for one in inputs)
        return levels[net]

    return {net: level(net) for net in nets}


def wanted(values):
    """Each output's level from the block's logic."""
    phi1, phi2 = values["phi1"], values["phi2"]
    out = {"p1": phi1, "p1b": not phi1, "p1d": phi1, "p1db": not phi1, "lclk": not phi1,
           "p2": phi2, "p2b": not phi2, "p2d": phi2, "p2db": not phi2}
    for j in range(clocks.ELEMENTS):
        out[f"dh{j}"] = phi2 and values[f"q{j}"]
        out[f"dl{j}"] = phi2 and values[f"qb{j}"]
        out[f"dhb{j}"] = not out[f"dh{j}"]
        out[f"dlb{j}"] = not out[f"dl{j}"]
    for k in range(clocks.TRIMS):
        out[f"te{k}"] = values[f"tr{k}"]
        out[f"teb{k}"] = not values[f"tr{k}"]
    return out


def check_logic(text):
    """Refuses a netlist whose outputs do not follow the block's logic for some input, naming the first."""
    driven = gates(text)
    for bits in itertools.product((False, True), repeat=len(INPUTS)):
        values = dict(zip(INPUTS, bits))
        expected = wanted(values)
        levels = evaluate(driven, values, expected)
        for net, level in expected.items():
            if levels[net] != level:
                raise AssertionError(f"{net} is {int(levels[net])} with {values}")


@pytest.fixture(scope="module")
def text():
    return spice(clocks.netlist(clocks.ClocksParams()))


def test_ports_in_order(text):
    assert read_spice(text)["clocks"][0] == clocks.PORTS


def test_each_output_has_its_gate(text):
    driven = gates(text)
    expected = {"n1": ("inv", ("phi1",)), "p1": ("inv", ("n1",)), "p1b": ("inv", ("phi1",)), "a1": ("inv", ("p1",)),
                "p1d": ("inv", ("a1",)), "p1db": ("inv", ("p1d",)), "lclk": ("inv", ("p1",)),
                "n2": ("inv", ("phi2",)), "p2": ("inv", ("n2",)), "p2b": ("inv", ("phi2",)), "a2": ("inv", ("p2",)),
                "p2d": ("inv", ("a2",)), "p2db": ("inv", ("p2d",))}
    for j in range(clocks.ELEMENTS):
        expected |= {f"dhb{j}": ("nand", ("p2d", f"q{j}")), f"dh{j}": ("inv", (f"dhb{j}",)),
                     f"dlb{j}": ("nand", ("p2d", f"qb{j}")), f"dl{j}": ("inv", (f"dlb{j}",))}
    for k in range(clocks.TRIMS):
        expected |= {f"teb{k}": ("inv", (f"tr{k}",)), f"te{k}": ("inv", (f"teb{k}",))}
    assert driven == expected


def test_outputs_follow_the_logic_for_every_input(text):
    check_logic(text)


def rewired(monkeypatch, change):
    original = clocks.ClocksParams.rows

    def rows(self):
        return change(original(self))

    monkeypatch.setattr(clocks.ClocksParams, "rows", rows)
    return spice(clocks.netlist(clocks.ClocksParams()))


def test_dl_gated_by_q_is_refused(monkeypatch):
    def change(rows):
        for side in ("n", "p"):
            row = rows[f"nand_l1_{side}"]
            rows[f"nand_l1_{side}"] = dataclasses.replace(row, gates=tuple("q1" if gate == "qb1" else gate for gate in row.gates),
                                                          bottom="q1")
        return rows

    with pytest.raises(AssertionError, match="dl1 is"):
        check_logic(rewired(monkeypatch, change))


def test_missing_driver_is_refused(monkeypatch):
    def change(rows):
        del rows["trim2_n"], rows["trim2_p"]
        return rows

    with pytest.raises(AssertionError, match="no gate drives"):
        check_logic(rewired(monkeypatch, change))


def test_pmos_to_the_wrong_rail_is_refused(monkeypatch):
    def change(rows):
        row = rows["trim1_p"]
        rows["trim1_p"] = dataclasses.replace(row, nets=tuple("vss" if net == "vdd" else net for net in row.nets))
        return rows

    with pytest.raises(AssertionError, match="do not all reach vdd"):
        gates(rewired(monkeypatch, change))


@pytest.mark.parametrize("change, message", [
    (dict(phase_units=0), "phase_units of 0: a count of at least 1"),
    (dict(latch_units=0), "latch_units of 0"),
    (dict(delayed_units=0), "delayed_units of 0"),
    (dict(delayed_b_units=0), "delayed_b_units of 0"),
    (dict(delayed_b_units=2.0), "delayed_b_units of 2.0"),
    (dict(l=0.2, delay_l=0.195), "delay_l of 0.195 um is shorter than the logic's 0.2 um"),
    (dict(l=0.145), "length 0.145 um is below"),
    (dict(trim_n_w=0.415), "finger width 0.415 um is below the kit's minimum of 0.42 um"),
    (dict(drive_p_w=0.415), "finger width 0.415 um is below"),
    (dict(nand_n_w=0.415), "finger width 0.415 um is below"),
])
def test_parameters_past_a_check_are_refused(change, message):
    with pytest.raises(ValueError, match=message):
        clocks.ClocksParams(**change)


@pytest.mark.parametrize("change", [dict(phase_units=1), dict(l=0.2, delay_l=0.2), dict(trim_n_w=0.42)])
def test_parameters_at_a_check_are_accepted(change):
    params = clocks.ClocksParams(**change)
    assert all(getattr(params, key) == value for key, value in change.items())


def test_floorplan_refuses_a_row_it_does_not_place(monkeypatch):
    def change(rows):
        rows["spare_n"] = dataclasses.replace(rows["trim0_n"], name="spare_n")
        return rows

    rewired(monkeypatch, change)
    with pytest.raises(ValueError, match="spare_n"):
        clocks.floorplan(clocks.ClocksParams())


def test_pins_in_the_order_of_the_ports_on_met3():
    library = db.Layout()
    canvas = clocks.layout(clocks.ClocksParams(), "clocks", library)
    assert [pin.name for pin in canvas.pins] == clocks.PORTS
    assert {pin.layer for pin in canvas.pins} == {"met3"}


@pytest.mark.parametrize("body_bus, layers", [(False, ["met1"]), (True, ["met1", "met2"])])
def test_a_driver_row_lifts_its_supply_bus_only_when_asked(body_bus, layers):
    row = clocks.ClocksParams().rows()["drive1_n"]
    block = ota.own_row(row, wide_straps=True, body_bus=body_bus)
    assert sorted(one.layer for one in block.terminals if one.net == "vss") == layers
