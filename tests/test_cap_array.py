import pathlib

import pytest

from oroprim.primitives import cap_array
from oroprim.primitives.cap_array import CapArrayParams, Group

CASES = pathlib.Path(__file__).parent / "cases" / "cap_array"


def grid(name):
    return cap_array.read_grid((CASES / f"{name}.txt").read_text())


@pytest.mark.parametrize("params", [
    CapArrayParams(),
    CapArrayParams(groups=(Group("s", 28, "top"), Group("t0", 1, "top"), Group("t1", 2, "top"), Group("t2", 4, "top"),
                           Group("i", 24, "vg"))),
    CapArrayParams(groups=(Group("ca", 6, "q"), Group("cb", 8, "q"))),
    CapArrayParams(groups=(Group("x", 3, "p"), Group("y", 5, "p"), Group("z", 7, "n"))),
], ids=["reference", "sampler_and_integrator", "summing", "three_odd"])
def test_every_group_has_its_centroid_at_the_centre(params):
    placement = params.placement()
    rows, columns = params.grid
    for group in params.groups:
        assert sum(1 for name in placement.values() if name == group.name) == group.units
    cap_array.check_centroids(placement, rows, columns)


def test_lopsided_placement_fails_the_check():
    with pytest.raises(ValueError, match="group b has its centroid 1.500 grid steps"):
        cap_array.check_centroids(*grid("lopsided"))


def test_centroid_one_step_away_passes():
    worst, offset = cap_array.check_centroids(*grid("one_step"))
    assert offset == pytest.approx(1.0)


def test_centroid_just_past_one_step_fails():
    with pytest.raises(ValueError, match="1.100 grid steps"):
        cap_array.check_centroids(*grid("just_past"))


def test_worse_group_is_named_in_either_order():
    # p lies 1.414 steps out and q 1.0 steps, then the other way round
    placement = {(0, 0): "p", (2, 1): "q"}
    assert cap_array.check_centroids(placement, 3, 3, limit=2)[0] == "p"
    assert cap_array.check_centroids(dict(reversed(list(placement.items()))), 3, 3, limit=2)[0] == "p"
    placement = {(2, 2): "q", (1, 0): "p"}
    assert cap_array.check_centroids(placement, 3, 3, limit=2)[0] == "q"
    assert cap_array.check_centroids(dict(reversed(list(placement.items()))), 3, 3, limit=2)[0] == "q"


@pytest.mark.parametrize("text", ["", "# nothing\n", "a a\nb\n"])
def test_garbled_grid_text_fails(text):
    with pytest.raises(ValueError):
        cap_array.read_grid(text)


def test_unit_outside_the_grid_fails():
    with pytest.raises(ValueError, match="outside"):
        cap_array.centroid_offsets({(3, 0): "a"}, 3, 3)


def test_empty_placement_fails():
    with pytest.raises(ValueError, match="no unit"):
        cap_array.centroid_offsets({}, 3, 3)


def test_groups_that_do_not_fit_the_grid_are_refused():
    with pytest.raises(ValueError, match="39 units do not fit a grid of 5 by 5"):
        CapArrayParams(rows=5, columns=5)


def test_too_many_nets_for_the_tracks_are_refused():
    groups = tuple(Group(f"g{k}", 2, "top") for k in range(7))
    with pytest.raises(ValueError, match="too small for one routing track"):
        CapArrayParams(groups=groups)


@pytest.mark.parametrize("units", [0, -2, 1.5])
def test_group_with_impossible_units_is_refused(units):
    with pytest.raises(ValueError, match="cannot be placed"):
        CapArrayParams(groups=(Group("a", units, "ta"),))


def test_unit_below_the_capm_width_is_refused():
    with pytest.raises(ValueError, match="capm.1"):
        CapArrayParams(unit=0.9)


THREE_ODD_IN_25 = [
    CapArrayParams(unit=6.0, groups=(Group("g0", 9, "ta"), Group("g1", 9, "tb"), Group("g2", 7, "ta"))),
    CapArrayParams(unit=5.0, groups=(Group("a", 9, "ta"), Group("b", 9, "tb"), Group("t0", 1, "ta"),
                                     Group("t1", 2, "ta"), Group("t2", 4, "ta"))),
]


@pytest.mark.parametrize("params", THREE_ODD_IN_25, ids=["three_groups", "trim_groups"])
def test_chosen_grid_holds_three_odd_groups_of_25_units(params):
    canvas = cap_array.layout(params)
    assert canvas.ports == params.ports
    module = cap_array.netlist(params)

    # three odd units leave the 5 by 5 square short of mirrored pairs, so 7 by 7 is chosen
    assert params.grid == (7, 7)
    assert len(module.instances) == 9 * 9
    placement = params.placement()
    for group in params.groups:
        assert sum(1 for name in placement.values() if name == group.name) == group.units
    cap_array.check_centroids(placement, *params.grid)


def test_chosen_grid_keeps_the_smallest_square_when_one_group_is_odd():
    # 25 units with one odd group fill the 5 by 5 square exactly: the centre and 12 pairs
    params = CapArrayParams(unit=6.0, groups=(Group("g0", 13, "ta"), Group("g1", 12, "tb")))
    assert params.grid == (5, 5)
    assert len(params.placement()) == 25
    cap_array.layout(params)


def test_given_grid_short_of_mirrored_pairs_is_refused_with_the_square_that_fits():
    with pytest.raises(ValueError, match="too few mirrored pairs.*smallest odd square that holds them is 7 by 7"):
        CapArrayParams(unit=6.0, groups=THREE_ODD_IN_25[0].groups, rows=5, columns=5)
