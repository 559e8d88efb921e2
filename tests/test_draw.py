import klayout.db as db
import pytest

from oroprim.draw import Box, Canvas, route, via_point


def canvas():
    layout = db.Layout()
    layout.dbu = 0.001
    return Canvas(layout, "t")


def test_route_covers_each_segment_and_its_corner():
    drawn = canvas()
    boxes = route(drawn, "met2", [(0, 0), (1000, 0), (1000, 2000)], 200)
    assert boxes == [Box(-100, -100, 1100, 100), Box(900, -100, 1100, 2100)]


def test_route_refuses_a_diagonal_segment():
    with pytest.raises(ValueError, match="neither horizontal nor vertical"):
        route(canvas(), "met2", [(0, 0), (1000, 10)])


def test_route_refuses_a_width_off_the_grid():
    with pytest.raises(ValueError, match="even multiple"):
        route(canvas(), "met2", [(0, 0), (1000, 0)], 205)


def test_route_refuses_a_single_point():
    with pytest.raises(ValueError, match="at least two points"):
        route(canvas(), "met2", [(0, 0)])


def test_via_point_stacks_every_cut_between_the_metals():
    drawn = canvas()
    via_point(drawn, 1000, 1000, "met1", "met3")
    layers = {drawn.layout.get_info(index).layer for index in drawn.layout.layer_indexes()
              if not drawn.cell.shapes(index).is_empty()}
    assert layers == {68, 69, 70}


def test_via_point_off_the_grid_is_refused():
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        via_point(canvas(), 1002, 1000, "met1", "met2")
