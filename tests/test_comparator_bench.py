import os
import pathlib
import re
import subprocess

import pytest

from oroprim.blocks.stage2 import comparator
from oroprim.primitives.netlist import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "comparator.sp"
IDEAL = pathlib.Path(__file__).parent / "cases" / "comparator_bench" / "ideal_comparator.spice"
DUT = "Xdut inp inn tapp tapn clk q qb ibias vdd 0 comparator"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
CONDITION = re.compile(r"^tap (\S+) V, common mode moved (\S+) V: offset (\S+) mV", re.M)
BOUNDED = re.compile(r"^tap (\S+) V, common mode moved (\S+) V: offset within \+-(\S+) mV", re.M)
# half the bench's 0.5 mV resolution
READ_MV = 0.25 + 1e-6
FIRST = (-600.0, -13.5)
LAST = (600.0, -13.5)
# Q21's taps with the common mode moved up: the bench always searches the first, and all
# four when it takes the decision time
SEARCHED = [(-600.0, 13.5), (600.0, 13.5), (-200.0, 13.5), (200.0, 13.5)]


def cell(folder):
    path = folder / "comparator.spice"
    path.write_text(spice(comparator.netlist(comparator.ComparatorParams())))
    return path


def run(folder, dut=DUT, cells=None, models=True, every=0, timing=0):
    """The bench at tt, 27 C and 1.8 V, its DUT line replaced by dut."""
    title, body = DECK.read_text().split("\n", 1)
    for name, value in (("every", every), ("timing", timing)):
        assert body.count(f".param {name}=0\n") == 1, f"the bench's {name} parameter is not found once"
        body = body.replace(f".param {name}=0\n", f".param {name}={value}\n")
    assert body.count(DUT + "\n") == 1, "the bench's DUT line is not found once"
    header = [title]
    if models:
        header.append(f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt")
    header += [".temp 27", ".param vdd=1.8"]
    if cells:
        header.append(f".include {cells}")
    deck = folder / "comparator.sp"
    deck.write_text("\n".join(header) + "\n" + body.replace(DUT + "\n", dut + "\n"))
    return subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)


def figures(result):
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}


def key(tap_mv, shift_mv):
    return round(tap_mv, 3), round(shift_mv, 3)


def conditions(result, pattern=CONDITION):
    """Offset in mV of each searched condition, or the bound of each bounded one, by (tap, common-mode shift) in mV."""
    found = {}
    for tap, shift, offset in pattern.findall(result.stdout):
        condition = key(1000 * float(tap), 1000 * float(shift))
        assert condition not in found, f"condition {condition} read twice"
        found[condition] = float(offset)
    return found


def worst(found):
    return key(found["worst_tap_mv"], found["worst_cm_mv"])


def passed(result, timing=False):
    assert result.returncode == 0, result.stderr
    assert "Error" not in result.stdout + result.stderr
    found = figures(result)
    names = ["offset_mv", "offset_signed_mv", "worst_cm_mv", "worst_tap_mv"]
    assert sorted(found) == sorted(names + (["decision_ns", "idd_ua"] if timing else []))
    # the figures and the condition lines are printed to six digits
    assert found["offset_mv"] == pytest.approx(abs(found["offset_signed_mv"]), abs=1e-4)
    offsets, bounds = conditions(result), conditions(result, BOUNDED)
    assert len(offsets) + len(bounds) == 16
    assert not set(offsets) & set(bounds)
    assert all(key(*condition) in offsets for condition in (SEARCHED if timing else SEARCHED[:1]))
    # a bound is the largest magnitude found before it plus a quarter step, so no bounded
    # condition can lie more than a resolution step beyond the figure
    assert all(bound <= found["offset_mv"] + 0.25 + 1e-4 for bound in bounds.values())
    return found, offsets


def failed(result):
    assert result.returncode != 0
    assert "Error" in result.stdout + result.stderr
    assert "offset_mv =" not in result.stdout


def series(value_mv):
    """A source in series with inp, its positive end towards the bench's Vinp."""
    return f"Vseries inp inp_dut {value_mv}m\n" + DUT.replace("Xdut inp ", "Xdut inp_dut ")


def at(condition, value_mv, elsewhere_mv):
    """A source in series with inp of value_mv at one (tap, common-mode shift) in mV, and elsewhere_mv elsewhere."""
    tap, shift = condition
    test = f"abs(v(tapp, tapn) - {tap / 1000}) < 1m && abs((v(inp) + v(inn)) / 2 - 0.9 - {shift / 1000}) < 1m"
    return f"Bseries inp inp_dut v = {test} ? {value_mv}m : {elsewhere_mv}m\n" + DUT.replace("Xdut inp ", "Xdut inp_dut ")


@pytest.fixture(scope="module")
def baseline(tmp_path_factory):
    """The cell with every condition searched, so that each offset is known."""
    folder = tmp_path_factory.mktemp("baseline")
    found, offsets = passed(run(folder, cells=cell(folder), every=1))
    assert len(offsets) == 16
    return found, offsets


# the transistor cell

def test_worst_of_the_conditions_is_printed(baseline):
    found, offsets = baseline
    assert abs(found["offset_signed_mv"]) == pytest.approx(max(abs(offset) for offset in offsets.values()), abs=1e-4)
    assert offsets[worst(found)] == pytest.approx(found["offset_signed_mv"], abs=1e-4)
    taps = sorted({tap for tap, _ in offsets})
    assert taps == pytest.approx([-600, -200, -182.960, -60.986, 60.986, 182.960, 200, 600], abs=1e-3)
    assert sorted({shift for _, shift in offsets}) == [-13.5, 13.5]


# A source on one input moves the common mode by half its value, which the cell turns
# into as much as 2 mV more offset at the outer taps, so the known offset is split
# between both inputs.
@pytest.mark.parametrize("value_mv", [12, -12])
def test_known_offset_is_read_within_1_mv(tmp_path, baseline, value_mv):
    dut = (f"Vseriesp inp inp_dut {value_mv / 2}m\nVseriesn inn_dut inn {value_mv / 2}m\n"
           + DUT.replace("Xdut inp inn ", "Xdut inp_dut inn_dut "))
    found, offsets = passed(run(tmp_path, dut, cell(tmp_path)))
    _, own = baseline
    for condition, offset in offsets.items():
        assert offset - own[condition] == pytest.approx(value_mv, abs=1), condition
    assert offsets[worst(found)] == pytest.approx(found["offset_signed_mv"], abs=1e-4)
    assert abs(found["offset_signed_mv"]) == pytest.approx(max(abs(offset) for offset in offsets.values()), abs=1e-4)
    assert found["offset_signed_mv"] - own[worst(found)] == pytest.approx(value_mv, abs=1)


def test_never_crossing_fails(tmp_path):
    result = run(tmp_path, series(100), cell(tmp_path))
    failed(result)
    assert "no crossing within 64 mV of the tap at -0.6 V with the input common mode moved by 0.0135 V" in result.stdout


def test_stuck_output_fails(tmp_path):
    # the searches read the latch's own outputs, so a stuck q fails at the decision time
    dut = DUT.replace(" q qb ", " q_cell qb ") + "\nRstuck q 0 1k"
    result = run(tmp_path, dut, cell(tmp_path), timing=1)
    failed(result)
    assert "did not both turn" in result.stdout


def test_missing_cell_fails(tmp_path):
    failed(run(tmp_path, models=False))


# the ideal stand-in

@pytest.mark.parametrize("value_mv", [12, -12, 63.5])
def test_source_on_one_input_is_read(tmp_path, value_mv):
    found, offsets = passed(run(tmp_path, series(value_mv), IDEAL, models=False))
    for offset in offsets.values():
        assert offset == pytest.approx(value_mv, abs=READ_MV)
    assert found["offset_signed_mv"] == pytest.approx(value_mv, abs=READ_MV)


def test_just_past_the_bracket_fails(tmp_path):
    result = run(tmp_path, series(64.5), IDEAL, models=False)
    failed(result)
    assert "no crossing within 64 mV of the tap at -0.6 V" in result.stdout


def test_later_condition_never_crossing_fails(tmp_path):
    result = run(tmp_path, at((200, 13.5), 100, 0), IDEAL, models=False)
    failed(result)
    assert "no crossing within 64 mV of the tap at 0.2 V with the input common mode moved by 0.0135 V" in result.stdout


def test_decision_time_and_supply_current_on_request(tmp_path):
    found, offsets = passed(run(tmp_path, series(7), IDEAL, models=False, timing=1), timing=True)
    assert all(key(*condition) in offsets for condition in SEARCHED)
    # the stand-in's outputs slew with a 10 ps time constant from the clock's edge, and its
    # bias resistor draws the bias source's current from its own supply, not from Vdd
    assert 0 < found["decision_ns"] < 0.2
    assert found["idd_ua"] == pytest.approx(0, abs=1e-3)


def test_stuck_qb_fails_at_the_decision_time(tmp_path):
    dut = DUT.replace(" q qb ", " q qb_cell ") + "\nRstuck qb 0 1k"
    result = run(tmp_path, dut, IDEAL, models=False, timing=1)
    failed(result)
    assert "q and qb did not both turn within 20 ns at the tap at -0.6 V" in result.stdout


def test_every_condition_is_searched_on_request(tmp_path):
    found, offsets = passed(run(tmp_path, series(7), IDEAL, models=False, every=1))
    assert len(offsets) == 16
    for offset in offsets.values():
        assert offset == pytest.approx(7, abs=READ_MV)


def test_bounded_conditions_cost_two_decisions_each(tmp_path):
    # off the 0.25 mV grid of the first search, so that no condition lies on its bound
    result = run(tmp_path, series(7.1), IDEAL, models=False)
    found, offsets = passed(result)
    bounds = conditions(result, BOUNDED)
    assert len(bounds) == 15
    searched = int(re.search(r"decisions in the offset searches: (\d+),", result.stdout).group(1))
    counts = [int(count) for count in re.findall(r"after (\d+) decisions", result.stdout)]
    assert counts[-1] == searched
    assert counts[-1] - counts[len(offsets) - 1] == 2 * len(bounds)


# Just past the bound, which is the largest magnitude so far plus a quarter step, a condition
# is searched and becomes the worst. Just inside it, it stays bounded, and the figure lies
# within a resolution step of it.
@pytest.mark.parametrize("condition, value_mv, elsewhere_mv, searched", [
    ((-60.986, -13.5), 5.9, 5.0, True),
    ((-60.986, -13.5), -5.9, 5.0, True),
    ((182.960, 13.5), 5.1, 5.0, False),
    ((182.960, 13.5), -5.1, 5.0, False),
])
def test_a_condition_near_the_bound(tmp_path, condition, value_mv, elsewhere_mv, searched):
    result = run(tmp_path, at(condition, value_mv, elsewhere_mv), IDEAL, models=False)
    found, offsets = passed(result)
    assert (key(*condition) in offsets) == searched
    if searched:
        assert worst(found) == key(*condition)
        assert found["offset_signed_mv"] == pytest.approx(value_mv, abs=READ_MV)
    else:
        assert key(*condition) in conditions(result, BOUNDED)
        assert found["offset_mv"] == pytest.approx(abs(value_mv), abs=2 * READ_MV)


@pytest.mark.parametrize("condition, value_mv, elsewhere_mv", [
    (FIRST, 12, -5),
    (LAST, -12, 5),
    # two resolution steps apart, so that the two readings cannot tie
    ((200, -13.5), -6.5, 5.5),
    ((-60.986, 13.5), 6.5, -5.5),
])
def test_largest_magnitude_is_picked_with_its_sign(tmp_path, condition, value_mv, elsewhere_mv):
    found, offsets = passed(run(tmp_path, at(condition, value_mv, elsewhere_mv), IDEAL, models=False))
    assert found["offset_signed_mv"] == pytest.approx(value_mv, abs=READ_MV)
    assert worst(found) == key(*condition)
    for other, offset in offsets.items():
        if other != key(*condition):
            assert offset == pytest.approx(elsewhere_mv, abs=READ_MV)
