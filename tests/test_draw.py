import klayout.db as db
import pytest

from oroprim.draw import Box, Canvas, channel, route, via_point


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


def test_reach_spans_every_piece_of_one_wire():
    drawn = canvas()
    drawn.rect("met2", Box(0, 0, 1000, 200))
    drawn.rect("met2", Box(900, 0, 3000, 200))
    drawn.rect("met2", Box(0, 500, 3000, 700))
    assert drawn.reach("met2", Box(100, 50, 200, 150)) == Box(0, 0, 3000, 200)


def test_reach_refuses_a_box_on_no_metal():
    drawn = canvas()
    drawn.rect("met2", Box(0, 0, 1000, 200))
    with pytest.raises(ValueError, match="no met2 shape touches"):
        drawn.reach("met2", Box(0, 400, 100, 500))


def test_reach_refuses_a_box_across_two_wires():
    drawn = canvas()
    drawn.rect("met2", Box(0, 0, 1000, 200))
    drawn.rect("met2", Box(0, 500, 1000, 700))
    with pytest.raises(ValueError, match="2 separate met2 shapes"):
        drawn.reach("met2", Box(100, 100, 200, 600))


def test_insert_returns_the_pins_moved():
    inner = canvas()
    inner.rect("met1", Box(0, 0, 500, 500))
    inner.pin("a", "met1", Box(0, 0, 500, 500))
    outer = canvas()
    assert outer.insert(inner, 1000, -200) == {"a": Box(1000, -200, 1500, 300)}
    assert outer.pins == []
    layers = {(outer.layout.get_info(index).layer, outer.layout.get_info(index).datatype)
              for index in outer.layout.layer_indexes() if not outer.cell.shapes(index).is_empty()}
    assert layers == {(68, 20)}


def test_insert_refuses_a_layer_that_is_not_drawn():
    inner = canvas()
    inner.cell.shapes(inner.layout.layer(99, 0)).insert(db.Box(0, 0, 100, 100))
    with pytest.raises(ValueError, match="99/0 of t is no drawing layer"):
        canvas().insert(inner, 0, 0)


def lines_of(*nets_by_line):
    band = Box(0, 0, 1000, 1000)
    return [([channel.Terminal(net, "met1", band) for net in nets], band) for nets in nets_by_line]


def test_nets_on_lines_apart_share_a_trunk_column():
    placed = lines_of(["a", "c"], ["b"], ["b", "d"])
    assert channel.shared_columns(placed, ["a", "b", "c", "d"]) == [["a", "b"], ["c", "d"]]


def test_nets_whose_lines_overlap_take_separate_columns():
    # a reaches lines 0 to 2, so neither b on line 0 nor c on lines 1 and 2 may join it
    placed = lines_of(["a", "b"], ["c"], ["a", "c"])
    assert channel.shared_columns(placed, ["a", "b", "c"]) == [["a"], ["b", "c"]]


def test_a_net_on_no_line_takes_a_column_of_its_own():
    placed = lines_of(["a"], ["b"])
    assert channel.shared_columns(placed, ["ghost", "a", "b"]) == [["ghost"], ["a", "b"]]
