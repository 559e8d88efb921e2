import klayout.db as db
import pytest

from oroprim.devices import mos
from oroprim.draw import Box, Canvas
from oroprim.primitives import ring, ring_dnw
from oroprim.tech import sky130 as tech

from .conftest import small_met1, too_close


def met1_too_close(canvas):
    found = db.Region(canvas.cell.begin_shapes_rec(canvas.layer("met1"))).merged()
    return found.space_check(round(tech.rule("m1.2") * 1000)).count()


def test_narrow_device_in_the_dnw_ring_meets_the_met1_area():
    params = ring_dnw.DnwRingParams(width=0.41, clearance=1.11, device="nfet_01v8", w=0.43, l=1.87)
    library = db.Layout()
    library.dbu = tech.DBU
    canvas = ring_dnw.layout(params, "ring_dnw_narrow", library)
    assert small_met1(canvas.cell) == []
    assert met1_too_close(canvas) == 0


@pytest.mark.parametrize("device", sorted(tech.DEVICES))
@pytest.mark.parametrize("fingers", [1, 2])
def test_row_at_the_kit_minimum_meets_the_met1_area(device, fingers):
    limits = tech.DEVICES[device]
    library = db.Layout()
    library.dbu = tech.DBU
    canvas = Canvas(library, "row")
    mos.draw_row(canvas, device, limits["min_w"], limits["min_l"], fingers)
    assert small_met1(canvas.cell) == []
    assert met1_too_close(canvas) == 0


# one contact a column up to 0.625 um, two from 0.63 um
@pytest.mark.parametrize("w", [0.42, 0.43, 0.625, 0.63])
def test_ring_device_meets_the_met1_area_on_either_side_of_a_second_contact(w):
    library = db.Layout()
    library.dbu = tech.DBU
    canvas = ring.layout(ring.RingParams(w=w), "ring", library)
    assert small_met1(canvas.cell) == []
    assert met1_too_close(canvas) == 0


def test_cell_without_met1_fails_the_area_check():
    library = db.Layout()
    library.dbu = tech.DBU
    canvas = Canvas(library, "bare")
    mos.draw_row(canvas, "nfet_01v8", 0.42, 0.15, 1)
    library.delete_layer(canvas.layer("met1"))
    with pytest.raises(AssertionError, match="holds no met1"):
        small_met1(canvas.cell)


def test_met1_piece_just_under_the_area_is_found():
    # 0.26 um by 0.315 um is 0.0819 um2, under m1.6; 0.26 um by 0.32 um is 0.0832 um2
    library = db.Layout()
    library.dbu = tech.DBU
    canvas = Canvas(library, "pads")
    canvas.rect("met1", Box(0, 0, 260, 315))
    canvas.rect("met1", Box(1000, 0, 1260, 320))
    assert small_met1(canvas.cell) == [(0.0, 0.0, pytest.approx(0.0819))]


def test_met1_gap_just_under_the_spacing_is_found():
    # gaps of 0.135 um and 0.14 um against m1.2 of 0.14 um
    library = db.Layout()
    library.dbu = tech.DBU
    canvas = Canvas(library, "gaps")
    canvas.rect("met1", Box(0, 0, 500, 500))
    canvas.rect("met1", Box(635, 0, 1135, 500))
    canvas.rect("met1", Box(1275, 0, 1775, 500))
    assert len(too_close(canvas.cell, "met1", "m1.2")) == 1
