import importlib.util
import math
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).parent / "cases" / "ota_study"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / "study" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


ota_hand = load("ota_hand")
ota_swing = load("ota_swing")
ota_bode_copy = load("ota_bode_copy")
ota_bode_plot = load("ota_bode_plot")
BenchError = ota_hand.BenchError


def case(name):
    return (CASES / name).read_text()


def devices():
    return ota_hand.ota_op.mos_devices(case("side.spice"))[0]


def bode_text(gains, phase=-90.0):
    return "".join(f"{10 ** (k / 20):.10e} {gain:.6f} {phase:.3f}\n" for k, gain in enumerate(gains))


# hand calculation

def test_groups_take_the_fingers_of_one_side():
    grouped = ota_hand.groups(devices())
    assert {name: [device.path for device in group] for name, group in grouped.items()} == {
        "pair": ["xmpair_1"],
        "cascode": ["xmload_cascodes_1", "xmload_cascodes_2"],
        "load": ["xmbias_1", "xmcontrol_1"],
        "second": ["xmsecond_1"],
        "source": ["xmsources_1"],
    }


def test_a_missing_group_fails():
    text = case("side.spice").replace("+ vdd pb outp vdd", "+ vdd pb outn vdd")
    with pytest.raises(BenchError, match="group source"):
        ota_hand.groups(ota_hand.ota_op.mos_devices(text)[0])


def test_miller_units_on_outp():
    assert ota_hand.miller_units(case("side.spice")) == 3
    with pytest.raises(BenchError, match="4 um by 4 um"):
        ota_hand.miller_units(case("side.spice").replace("+ w='4' l='4'", "+ w='4' l='5'", 1))
    with pytest.raises(BenchError, match="no MiM unit"):
        ota_hand.miller_units(case("side.spice").replace("za outp", "za outx"))


def test_hand_figures_from_the_summed_fingers():
    grouped = ota_hand.groups(devices())
    fingers = [device for group in grouped.values() for device in group]
    log = case("side_output.txt")
    found = ota_hand.hand(grouped, ota_hand.small_signal(log, fingers), ota_hand.single(log, "unit"), 3)
    load = 1e-6 * 2e-6 / 100e-6
    a1, a2 = 100e-6 / (1e-6 + load), 1e-3 / 20e-6
    assert found["load_through_cascode_us"][0] == pytest.approx(1e6 * load)
    assert found["a1"][0] == pytest.approx(a1)
    assert found["a2"][0] == pytest.approx(a2)
    assert found["hand_gain_db"][0] == pytest.approx(20 * math.log10(a1 * a2))
    assert found["hand_gain_body_db"][0] == pytest.approx(20 * math.log10(100e-6 / (1e-6 + 1e-6 * 2e-6 / 120e-6) * a2))
    assert found["hand_gbw_mhz"][0] == pytest.approx(100e-6 / (2 * math.pi * 105e-15) / 1e6)


@pytest.mark.parametrize("old, new, message", [
    ("finger xmsources_1 0.0005 1e-05 4e-05\n", "", "no small-signal values for xmsources_1"),
    ("finger xmsources_1 0.0005 1e-05 4e-05", "finger xmsources_1 0.0005 1e-05", "garbled finger line"),
    ("finger xmsources_1 0.0005 1e-05 4e-05", "finger xmsources_1 0.0005 gds 4e-05", "not a number"),
])
def test_missing_or_garbled_finger_line_fails(old, new, message):
    fingers = [device for group in ota_hand.groups(devices()).values() for device in group]
    with pytest.raises(BenchError, match=message):
        ota_hand.small_signal(case("side_output.txt").replace(old, new), fingers)


def test_a_conductance_that_is_not_positive_fails():
    grouped = ota_hand.groups(devices())
    fingers = [device for group in grouped.values() for device in group]
    log = case("side_output.txt").replace("finger xmsources_1 0.0005 1e-05", "finger xmsources_1 0.0005 0")
    with pytest.raises(BenchError, match="not positive"):
        ota_hand.hand(grouped, ota_hand.small_signal(log, fingers), 3.5e-14, 3)


def test_unit_line_must_be_there_once():
    with pytest.raises(BenchError, match="no single unit"):
        ota_hand.single(case("side_output.txt").replace("unit 3.5E-14\n", ""), "unit")
    with pytest.raises(BenchError, match="no single unit"):
        ota_hand.single(case("side_output.txt") + "unit 3.5E-14\n", "unit")


# output swing

def test_swing_takes_the_least_run_in_either_order():
    log = case("swing_output.txt")
    found, worst = ota_swing.least(ota_swing.split_runs(log), devices())
    assert worst == "plus"
    assert found["plus"][1][1] == "xmload_cascodes_1"
    assert 1000 * found["plus"][1][0] == pytest.approx(66.0)
    assert found["minus"][1][1] == "xmsources_1"
    plus, minus = log.split("run minus\n")
    _, worst = ota_swing.least(ota_swing.split_runs("run minus\n" + minus + plus), devices())
    assert worst == "plus"
    poorer = log.replace("device xmsources_1 -0.415 -0.3\n", "device xmsources_1 -0.35 -0.3\n")
    poorer = poorer.replace("device xmsources_1 -0.35 -0.3\n", "device xmsources_1 -0.415 -0.3\n", 1)
    found, worst = ota_swing.least(ota_swing.split_runs(poorer), devices())
    assert worst == "minus"
    assert 1000 * found["minus"][1][0] == pytest.approx(50.0)


@pytest.mark.parametrize("old, new, message", [
    ("run minus\n", "", "no run minus"),
    ("run minus\n", "run plus\n", "garbled run line"),
    ("level outn 0.585\n", "", "no level of outp and outn"),
    ("device xmsecond_1 0.585 0.2\n", "", "no operating point for xmsecond_1"),
])
def test_missing_or_garbled_swing_log_fails(old, new, message):
    with pytest.raises(ota_swing.BenchError, match=message):
        ota_swing.least(ota_swing.split_runs(case("swing_output.txt").replace(old, new, 1)), devices())


# open-loop data and plot

def test_bode_data_and_its_unity_crossing():
    gains = [40 - 0.25 * k for k in range(181)]
    frequency, phase = ota_bode_copy.unity(ota_bode_copy.rows(bode_text(gains)))
    assert frequency == pytest.approx(10 ** (160 / 20), rel=1e-9)
    assert phase == pytest.approx(-90)


def test_gain_just_above_0_db_has_no_crossing():
    ending_above = [0.01 + 0.1 * (180 - k) for k in range(181)]
    with pytest.raises(ota_bode_copy.BodeError, match="never falls"):
        ota_bode_copy.unity(ota_bode_copy.rows(bode_text(ending_above)))
    ending_below = [gain - 0.02 for gain in ending_above]
    frequency, _ = ota_bode_copy.unity(ota_bode_copy.rows(bode_text(ending_below)))
    assert frequency > 10 ** (179 / 20)


@pytest.mark.parametrize("text, message", [
    ("", "0 points"),
    (bode_text([0.0] * 180), "180 points"),
    (bode_text([0.0] * 181).replace(" -90.000\n", "\n", 1), "garbled"),
    (bode_text([0.0] * 181).replace("-90.000", "phase", 1), "garbled"),
    (bode_text([0.0] * 181).replace("-90.000", "nan", 1), "not a finite"),
    ("\n".join(reversed(bode_text([0.0] * 181).splitlines())), "does not rise"),
])
def test_garbled_bode_data_fails(text, message):
    with pytest.raises(ota_bode_copy.BodeError, match=message):
        ota_bode_copy.rows(text)


def test_schematic_data_keep_a_name_of_their_own():
    extracted = "* The cells of bench ota_bode\n* ota, extracted by Magic\n.subckt ota inp inn\n"
    schematic = "* The cells of bench ota_bode\n* ota\n.subckt ota_pair da db\n* extracted by magic\n"
    assert ota_bode_copy.target("tt", extracted) == pathlib.Path("build/study/ota_bode_tt.txt")
    assert ota_bode_copy.target("ss_hot", schematic) == pathlib.Path("build/study/ota_bode_ss_hot_schematic.txt")
    assert ota_bode_copy.target("tt", "") == pathlib.Path("build/study/ota_bode_tt_schematic.txt")


def test_plot_writes_the_same_bytes_twice(tmp_path):
    rows = ota_bode_copy.rows(bode_text([40 - 0.25 * k for k in range(181)]))
    curves = {"tt": rows, "ss_hot": [[f, g - 3, p] for f, g, p in rows]}
    ota_bode_plot.plot(curves, tmp_path / "one.png")
    ota_bode_plot.plot(curves, tmp_path / "two.png")
    assert (tmp_path / "one.png").read_bytes() == (tmp_path / "two.png").read_bytes()


def test_plot_without_data_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(ota_bode_plot.ota_bode_copy.BodeError, match="no build/study/ota_bode_tt.txt"):
        ota_bode_plot.main()
