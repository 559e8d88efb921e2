import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from oroprim.checks import rings
from oroprim.devices.taps import draw_tap_ring
from oroprim.draw import Box, Canvas, write_gds
from oroprim.tech import sky130 as tech

from .conftest import ROOT


def device(canvas, box):
    canvas.rect("diff", box)
    canvas.rect("nsdm", box.grow(125))


def open_ring(canvas, inner, gap, width=410, kind="p"):
    """A tap ring with its top side cut by a gap of the given nm."""
    draw_tap_ring(canvas, kind, inner, width / 1000)
    layout, cell = canvas.layout, canvas.cell
    if gap:
        middle = inner.center_x // 5 * 5
        cut = db.Region(db.Box(middle, inner.top, middle + gap, inner.top + width))
        for name in ("tap", rings.IMPLANT[kind]):
            index = layout.layer(*tech.LAYERS[name])
            kept = db.Region(cell.shapes(index)) - cut
            cell.shapes(index).clear()
            cell.shapes(index).insert(kept)


def deep_well(canvas, deep, inner, gap=0):
    """A deep n-well with an n-tap ring on n-well whose inner edge is the given box."""
    canvas.rect("dnwell", deep)
    canvas.rect("nwell", deep.union(inner).grow(1000))
    open_ring(canvas, inner, gap, kind="n")


def write(tmp_path, name, draw):
    layout = db.Layout()
    layout.dbu = tech.DBU
    canvas = Canvas(layout, name)
    draw(canvas)
    path = tmp_path / f"{name}.gds"
    write_gds(layout, path)
    return path


def finding(path, name, group="dev"):
    layout, cell = rings.load(path, name)
    return rings.check_group(layout, cell, rings.Group(name, group, "p"))


def deep_finding(path, name):
    layout, cell = rings.load(path, name)
    return rings.check_group(layout, cell, rings.Group(name, "deep", "n", guard="dnwell"))


def test_closed_ring_at_the_distance_limit_passes(tmp_path):
    inside = Box(0, 0, 2000, 1000)
    path = write(tmp_path, "at_limit", lambda canvas: (device(canvas, inside), open_ring(canvas, inside.grow(2000), 0)))
    found = finding(path, "at_limit")
    assert found.passed and found.distance == pytest.approx(2.0)


def test_ring_just_farther_than_the_limit_fails(tmp_path):
    inside = Box(0, 0, 2000, 1000)
    path = write(tmp_path, "too_far", lambda canvas: (device(canvas, inside), open_ring(canvas, inside.grow(2005), 0)))
    found = finding(path, "too_far")
    assert not found.passed and found.distance == pytest.approx(2.005)
    assert "guard ring missing" in str(found)


def test_ring_with_a_gap_just_wider_than_the_limit_fails(tmp_path):
    inside = Box(0, 0, 2000, 1000)
    path = write(tmp_path, "gap", lambda canvas: (device(canvas, inside), open_ring(canvas, inside.grow(1000), 5)))
    found = finding(path, "gap")
    assert found.distance is None and "guard ring missing" in str(found)


def test_ring_of_four_touching_sides_is_closed(tmp_path):
    # draw_tap_ring draws four sides that meet, so a gap of 0 is the limit itself
    inside = Box(0, 0, 2000, 1000)
    path = write(tmp_path, "touching", lambda canvas: (device(canvas, inside), open_ring(canvas, inside.grow(1000), 0)))
    assert finding(path, "touching").passed


def test_n_tap_ring_does_not_guard_n_devices(tmp_path):
    inside = Box(0, 0, 2000, 1000)

    def draw(canvas):
        device(canvas, inside)
        draw_tap_ring(canvas, "n", inside.grow(1000))
    path = write(tmp_path, "wrong_tap", draw)
    assert finding(path, "wrong_tap").distance is None


@pytest.mark.parametrize("side", [-1, 1], ids=["inside", "outside"])
def test_n_tap_ring_at_the_distance_limit_from_a_deep_n_well_passes(tmp_path, side):
    deep = Box(0, 0, 6000, 5000)
    path = write(tmp_path, "deep_limit", lambda canvas: deep_well(canvas, deep, deep.grow(side * 2000)))
    found = deep_finding(path, "deep_limit")
    assert found.passed and found.distance == pytest.approx(2.0)


@pytest.mark.parametrize("side", [-1, 1], ids=["inside", "outside"])
def test_n_tap_ring_just_farther_from_a_deep_n_well_fails(tmp_path, side):
    deep = Box(0, 0, 6000, 5000)
    path = write(tmp_path, "deep_far", lambda canvas: deep_well(canvas, deep, deep.grow(side * 2005)))
    found = deep_finding(path, "deep_far")
    assert not found.passed and found.distance == pytest.approx(2.005)
    assert "guard ring missing" in str(found)


def test_deep_n_well_ring_with_a_gap_just_wider_than_the_limit_fails(tmp_path):
    deep = Box(0, 0, 6000, 5000)
    path = write(tmp_path, "deep_gap", lambda canvas: deep_well(canvas, deep, deep.grow(-500), gap=5))
    found = deep_finding(path, "deep_gap")
    assert found.distance is None and "guard ring missing" in str(found)


def test_n_tap_ring_beside_the_middle_of_a_deep_n_well_does_not_count(tmp_path):
    # each side of this small hole lies within the limit of the well's edge, but the middle is outside it
    deep = Box(0, 0, 3000, 3000)
    path = write(tmp_path, "deep_aside", lambda canvas: deep_well(canvas, deep, Box(1600, 1600, 2800, 2800)))
    assert deep_finding(path, "deep_aside").distance is None


def test_p_tap_ring_does_not_guard_a_deep_n_well(tmp_path):
    deep = Box(0, 0, 6000, 5000)

    def draw(canvas):
        canvas.rect("dnwell", deep)
        draw_tap_ring(canvas, "p", deep.grow(-500))
    path = write(tmp_path, "deep_ptap", draw)
    assert deep_finding(path, "deep_ptap").distance is None


def test_n_tap_ring_off_n_well_does_not_guard_a_deep_n_well(tmp_path):
    deep = Box(0, 0, 6000, 5000)

    def draw(canvas):
        canvas.rect("dnwell", deep)
        draw_tap_ring(canvas, "n", deep.grow(-500))
    path = write(tmp_path, "deep_nowell", draw)
    assert deep_finding(path, "deep_nowell").distance is None


@pytest.mark.parametrize("order", [("near", "far"), ("far", "near")])
def test_worse_of_two_groups_is_reported_in_either_order(tmp_path, order):
    near, far = Box(0, 0, 1000, 1000), Box(10000, 0, 11000, 1000)

    def draw(canvas):
        device(canvas, near)
        device(canvas, far)
        open_ring(canvas, near.grow(1000), 0)
        open_ring(canvas, far.grow(1500), 0)
    path = write(tmp_path, "two", draw)
    layout, cell = rings.load(path, "two")
    boxes = {"near": (-0.5, -0.5, 1.5, 1.5), "far": (9.5, -0.5, 11.5, 1.5)}
    findings = [rings.check_group(layout, cell, rings.Group("two", name, "p", boxes[name])) for name in order]
    assert rings.worst(findings).group.name == "far"
    assert rings.worst(findings).distance == pytest.approx(1.5)


@pytest.mark.parametrize("order", [("device", "deep_nwell"), ("deep_nwell", "device")])
def test_worse_of_a_device_group_and_a_deep_n_well_group_is_reported_in_either_order(built, order):
    layout, cell = rings.load(built / "gds" / "ring_dnw.gds", "ring_dnw")
    groups = {"device": rings.Group("ring_dnw", "device", "p"), "deep_nwell": rings.Group("ring_dnw", "deep_nwell", "n", guard="dnwell")}
    findings = [rings.check_group(layout, cell, groups[name]) for name in order]
    assert rings.worst(findings).group.name == "device"
    assert [finding.distance for finding in findings if finding.group.name == "deep_nwell"] == [pytest.approx(0.52)]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_farther_deep_n_well_group_is_the_worse_in_either_order(order):
    pair = [rings.Finding(rings.Group("c", "a", "p"), 1.0, 2.0, (0, 0)),
            rings.Finding(rings.Group("c", "b", "n", guard="dnwell"), 1.5, 2.0, (0, 0))]
    assert rings.worst([pair[k] for k in order]).group.name == "b"


def test_missing_ring_is_worse_than_any_distance(tmp_path):
    one = rings.Finding(rings.Group("c", "a", "p"), 1.9, 2.0, (0, 0))
    two = rings.Finding(rings.Group("c", "b", "p"), None, 2.0, (0, 0))
    assert rings.worst([one, two]) is two and rings.worst([two, one]) is two


def test_missing_gds_fails(tmp_path):
    with pytest.raises(ValueError, match="no such GDS"):
        rings.load(tmp_path / "absent.gds", "absent")


def test_gds_without_the_cell_fails(tmp_path):
    path = write(tmp_path, "other", lambda canvas: device(canvas, Box(0, 0, 1000, 1000)))
    with pytest.raises(ValueError, match="holds no cell pair_nfet"):
        rings.load(path, "pair_nfet")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream at all")
    with pytest.raises(ValueError, match="not a readable GDS"):
        rings.load(path, "garbled")


def test_cell_without_devices_fails(tmp_path):
    path = write(tmp_path, "empty", lambda canvas: draw_tap_ring(canvas, "p", Box(0, 0, 1000, 1000)))
    with pytest.raises(ValueError, match="no n-diffusion to guard"):
        finding(path, "empty")


@pytest.mark.parametrize("text", ["gds = 'x'\n", "[[group]]\ncell='a'\nname='b'\ntap='p'\n", "gds = 'x'\n[[group]]\ncell='a'\nname='b'\ntap='q'\n",
                                  "gds = 'x'\n[[group]]\ncell='a'\nname='b'\n", "gds = = 'x'\n",
                                  "gds = 'x'\n[[group]]\ncell='a'\nname='b'\ntap='n'\nguard='nwell'\n",
                                  "gds = 'x'\n[[group]]\ncell='a'\nname='b'\ntap='p'\nguard='dnwell'\n",
                                  "gds = 'x'\n[[group]]\ncell='a'\nname='b'\ntap='n'\nguards='dnwell'\n"])
def test_garbled_list_fails(tmp_path, text):
    path = tmp_path / "list.toml"
    path.write_text(text)
    with pytest.raises(ValueError):
        rings.read_list(path)


def test_command_reports_a_missing_ring_and_fails(tmp_path, capsys):
    inside = Box(0, 0, 2000, 1000)
    write(tmp_path, "bare", lambda canvas: device(canvas, inside))
    listing = tmp_path / "list.toml"
    listing.write_text('gds = "{cell}.gds"\n[[group]]\ncell = "bare"\nname = "dev"\ntap = "p"\n')
    assert rings.main([str(listing), "--root", str(tmp_path)]) == 1
    assert "guard ring missing: bare/dev" in capsys.readouterr().out


def test_command_fails_to_run_on_a_deep_n_well_group_without_a_deep_n_well(tmp_path, capsys):
    inside = Box(0, 0, 2000, 1000)
    write(tmp_path, "shallow", lambda canvas: (device(canvas, inside), open_ring(canvas, inside.grow(1000), 0)))
    listing = tmp_path / "list.toml"
    listing.write_text('gds = "{cell}.gds"\n[[group]]\ncell = "shallow"\nname = "deep"\ntap = "n"\nguard = "dnwell"\n')
    assert rings.main([str(listing), "--root", str(tmp_path)]) == 2
    assert "failed to run: shallow/deep: no deep n-well to guard" in capsys.readouterr().out


def test_command_fails_to_run_on_a_missing_list(tmp_path, capsys):
    assert rings.main([str(tmp_path / "absent.toml")]) == 2
    assert "failed to run" in capsys.readouterr().out


def test_reference_cells_are_guarded(built):
    pattern, groups = rings.read_list(ROOT / "signoff" / "rings.toml")
    findings = rings.check("gds/{cell}.gds", groups, built)
    assert all(finding.passed for finding in findings), [str(finding) for finding in findings if not finding.passed]


def test_gap_in_the_n_tap_ring_of_ring_dnw_fails(built, tmp_path, capsys):
    shutil.copytree(built / "gds", tmp_path / "build" / "gds")
    copy = tmp_path / "build" / "gds" / "ring_dnw.gds"
    cut = subprocess.run([sys.executable, ROOT / "tests" / "faults" / "cut_dnw_ring.py", copy], capture_output=True, text=True)
    assert cut.returncode == 0, cut.stderr
    assert rings.main([str(ROOT / "signoff" / "rings.toml"), "--root", str(tmp_path)]) == 1
    assert "guard ring missing: ring_dnw/" in capsys.readouterr().out
