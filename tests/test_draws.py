import random

import klayout.db as db
import pytest

from oroprim import build
from oroprim.primitives import cap_array, mirror, pair, pnp_array, res_array, ring, ring_dnw, tgate
from oroprim.tech import sky130 as tech

from .conftest import labelled_pins, small_met1, subckt_ports, too_close

SEED = 20261220
PER_PRIMITIVE = 8
N_DEVICES = [name for name, limits in tech.DEVICES.items() if limits["kind"] == "n"]
WIDTHS = [tech.rule(f"rpm.1{letter}") for letter in "bcdef"]
WITHOUT_POLY = {"cap_array", "pnp_array"}


def step(rng, low, high, grid):
    """A value from low to high on a grid, in um."""
    return round(rng.randint(round(low / grid), round(high / grid)) * grid, 6)


def finger(rng, grid=0.01):
    """A finger width in um, one time in three from the narrow end, where a column holds one contact."""
    if rng.random() < 1 / 3:
        return step(rng, 0.4, 0.7, grid)
    return step(rng, 0.4, 3.0, grid)


def draw_pair(rng):
    fingers = rng.choice([2, 4, 6, 8])
    return dict(device=rng.choice(sorted(tech.DEVICES)), w=round(finger(rng) * fingers, 6),
                l=step(rng, 0.15, 2.0, 0.05), fingers=fingers, pattern=rng.choice(["ABBA", "ABAB"]),
                dummies=rng.randint(1, 2), clearance=step(rng, 0.3, 1.0, 0.05))


def draw_mirror(rng):
    grid = rng.choice([0.01, 0.01, 0.01, 0.005])
    return dict(device=rng.choice(sorted(tech.DEVICES)), w=round(2 * finger(rng, grid / 2), 6), l=step(rng, 0.15, 4.0, 0.05),
                ratios=tuple(rng.randint(1, 6) for _ in range(rng.randint(2, 3))), dummies=rng.randint(1, 2),
                diode=rng.random() < 0.5, clearance=step(rng, 0.3, 1.0, 0.05))


def draw_tgate(rng):
    width = finger(rng)
    fingers_n, fingers_p = rng.randint(1, 4), rng.randint(1, 8)
    return dict(flavour=rng.choice(["lvt", "std"]), wn=round(width * fingers_n, 6), wp=round(width * fingers_p, 6),
                ln=step(rng, 0.15, 1.0, 0.05), lp=step(rng, 0.15, 1.0, 0.05), fingers_n=fingers_n,
                fingers_p=fingers_p, cancel=rng.random() < 0.3)


def draw_cap_array(rng):
    tops = ["ta", "tb"][:rng.randint(1, 2)]
    groups = tuple(cap_array.Group(f"g{k}", rng.randint(1, 12), rng.choice(tops)) for k in range(rng.randint(1, 5)))
    return dict(unit=step(rng, 1.0, 6.0, 0.5), groups=groups, clearance=step(rng, 0.5, 1.5, 0.1))


def draw_res_array(rng):
    segments = rng.randint(1, 10)
    taps = tuple(sorted(rng.sample(range(1, segments), min(segments - 1, rng.randint(0, 3)))))
    return dict(w=rng.choice(WIDTHS), l=step(rng, 0.5, 12.0, 0.5), segments=segments, taps=taps,
                dummies=rng.randint(1, 2), clearance=step(rng, 0.4, 1.0, 0.05))


def draw_pnp_array(rng):
    return dict(emitter=rng.choice([3.40, 3.40, 3.40, 0.68]), side=rng.choice([3, 3, 5]))


def draw_ring(rng):
    return dict(width=step(rng, 0.25, 0.8, 0.01), clearance=step(rng, 0.3, 1.5, 0.01), device=rng.choice(N_DEVICES),
                w=finger(rng), l=step(rng, 0.15, 2.0, 0.01))


PRIMITIVES = {
    "pair": (pair, pair.PairParams, draw_pair),
    "mirror": (mirror, mirror.MirrorParams, draw_mirror),
    "tgate": (tgate, tgate.TgateParams, draw_tgate),
    "cap_array": (cap_array, cap_array.CapArrayParams, draw_cap_array),
    "res_array": (res_array, res_array.ResArrayParams, draw_res_array),
    "pnp_array": (pnp_array, pnp_array.PnpArrayParams, draw_pnp_array),
    "ring": (ring, ring.RingParams, draw_ring),
    "ring_dnw": (ring_dnw, ring_dnw.DnwRingParams, draw_ring),
}


def draw(seed=SEED):
    """PER_PRIMITIVE parameter sets of every primitive, as (name, generator, parameter class, arguments)."""
    rng = random.Random(seed)
    return [(f"{primitive}_{k}", generator, params, drawer(rng))
            for primitive, (generator, params, drawer) in PRIMITIVES.items() for k in range(PER_PRIMITIVE)]


DRAWS = draw()

# every set of the draw that a parameter check refuses, with what its message must say
REFUSED = {
    "pair_7": r"pfet_01v8: finger width 0.4 um is below the kit's minimum of 0.42 um",
    "mirror_1": r"unit W 0.81 um is drawn as 2 fingers of 0.405 um: .*below the kit's minimum of 0.42 um",
    "mirror_3": r"ratios \[1, 1, 4\] have more than one odd entry",
    "mirror_7": r"ratios \[5, 5\] have more than one odd entry",
    "tgate_3": r"pfet_01v8_lvt: length 0.25 um is below the kit's minimum of 0.35 um",
    "tgate_5": r"half-size cancelling switches need an even finger count",
    "tgate_7": r"nfet_01v8_lvt: finger width 0.4 um is below the kit's minimum of 0.42 um",
    "cap_array_0": r"unit is too small for one routing track of every net",
    "res_array_0": r"length 0.5 um is below the 0.51 um",
    "res_array_1": r"clearance 0.4 um is below the 0.415 um",
    "res_array_4": r"length 0.5 um is below the 0.51 um",
    "res_array_6": r"clearance 0.4 um is below the 0.415 um",
    "pnp_array_2": r"pnp emitter of 0.68 um: this library draws the pnp_05v5 only with an emitter of 3.40 um",
    "ring_5": r"ring width 0.27 um is below the 0.29 um",
    "ring_7": r"nfet_01v8_lvt: finger width 0.41 um is below the kit's minimum of 0.42 um",
    "ring_dnw_5": r"ring width 0.27 um is below the 0.29 um",
}


@pytest.mark.parametrize("name, generator, params, arguments", DRAWS, ids=[entry[0] for entry in DRAWS])
def test_drawn_set_builds_or_is_refused_as_listed(tmp_path, monkeypatch, name, generator, params, arguments):
    if name in REFUSED:
        with pytest.raises(ValueError, match=REFUSED[name]):
            params(**arguments)
        return
    monkeypatch.setitem(build.CELLS, name, (generator, params(**arguments)))
    build.build(name, tmp_path)
    gds = tmp_path / "gds" / f"{name}.gds"
    netlist = (tmp_path / "netlist" / f"{name}.spice").read_text()
    assert subckt_ports(netlist, name) == labelled_pins(gds, name)
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    assert small_met1(cell) == []
    assert too_close(cell, "met1", "m1.2") == []
    if name.rsplit("_", 1)[0] not in WITHOUT_POLY:
        assert too_close(cell, "poly", "poly.2") == []


def test_draw_is_repeatable_and_mostly_accepted():
    assert [entry[3] for entry in draw()] == [entry[3] for entry in DRAWS]
    assert set(REFUSED) <= {entry[0] for entry in DRAWS}
    # at least three sets of every primitive are built
    for primitive in PRIMITIVES:
        refused = [name for name in REFUSED if name.rsplit("_", 1)[0] == primitive]
        assert PER_PRIMITIVE - len(refused) >= 3, primitive


def test_another_seed_draws_other_sets():
    assert [entry[3] for entry in draw(SEED + 1)] != [entry[3] for entry in DRAWS]
