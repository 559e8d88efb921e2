import klayout.db as db
import pytest

from oroprim.devices import mos
from oroprim.draw import Canvas
from oroprim.primitives import ring, ring_dnw
from oroprim.tech import sky130 as tech

LEAST_AREA = round(tech.rule("m1.6") * 1e6)  # nm2


def small_met1(canvas):
    """Merged met1 pieces of a cell that are smaller than m1.6, as (left, bottom, area in um2)."""
    found = db.Region(canvas.cell.begin_shapes_rec(canvas.layer("met1"))).merged()
    return [(piece.bbox().left / 1000, piece.bbox().bottom / 1000, piece.area() / 1e6)
            for piece in found.each() if piece.area() < LEAST_AREA]


def met1_too_close(canvas):
    found = db.Region(canvas.cell.begin_shapes_rec(canvas.layer("met1"))).merged()
    return found.space_check(round(tech.rule("m1.2") * 1000)).count()


def test_narrow_device_in_the_dnw_ring_meets_the_met1_area():
    params = ring_dnw.DnwRingParams(width=0.41, clearance=1.11, device="nfet_01v8", w=0.43, l=1.87)
    library = db.Layout()
    library.dbu = tech.DBU
    canvas = ring_dnw.layout(params, "ring_dnw_narrow", library)
    assert small_met1(canvas) == []
    assert met1_too_close(canvas) == 0


@pytest.mark.parametrize("device", sorted(tech.DEVICES))
@pytest.mark.parametrize("fingers", [1, 2])
def test_row_at_the_kit_minimum_meets_the_met1_area(device, fingers):
    limits = tech.DEVICES[device]
    library = db.Layout()
    library.dbu = tech.DBU
    canvas = Canvas(library, "row")
    mos.draw_row(canvas, device, limits["min_w"], limits["min_l"], fingers)
    assert small_met1(canvas) == []
    assert met1_too_close(canvas) == 0


# one contact a column up to 0.625 um, two from 0.63 um
@pytest.mark.parametrize("w", [0.42, 0.43, 0.625, 0.63])
def test_ring_device_meets_the_met1_area_on_either_side_of_a_second_contact(w):
    library = db.Layout()
    library.dbu = tech.DBU
    canvas = ring.layout(ring.RingParams(w=w), "ring", library)
    assert small_met1(canvas) == []
    assert met1_too_close(canvas) == 0
