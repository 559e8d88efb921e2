import numpy as np
import pytest

from oroprim.model import cascade

SHORT = 2 ** 12


def delayed(x, samples):
    return np.concatenate((np.zeros(samples), np.asarray(x, dtype=float)[:-samples]))


def difference(x, order):
    return np.diff(np.concatenate((np.zeros(order), np.asarray(x, dtype=float))), order)


def test_first_stage_has_stf_z2_and_ntf_second_difference():
    x = np.random.default_rng(3).uniform(-1.0, 1.0, SHORT)
    run = cascade.first_stage(x)
    assert np.max(np.abs(run.e1)) <= 0.5
    assert np.allclose(run.v - delayed(x, 2), difference(run.e1, 2), rtol=0, atol=1e-9)


def test_perturbed_first_stage_follows_its_denominator():
    first = cascade.FirstStage().perturbed((0.1, -0.15, 0.05))
    x = cascade.sine(-10.0, SHORT)
    run = cascade.first_stage(x, first)
    _, d1, d2 = first.denominator()
    left = run.v + d1 * delayed(run.v, 1) + d2 * delayed(run.v, 2)
    right = first.a1 * first.a2 * delayed(x, 2) + difference(run.e1, 2)
    assert np.allclose(left, right, rtol=0, atol=1e-9)
    assert not np.allclose(run.v - delayed(x, 2), difference(run.e1, 2), rtol=0, atol=1e-9)


def test_stability_of_the_first_stage_loop():
    assert cascade.FirstStage().stable
    # b2 above 2 + a1 a2 / 2 puts a pole outside the unit circle
    assert not cascade.FirstStage(0.8, 0.8, 2.4).stable
    assert cascade.FirstStage(0.8, 0.8, 2.3).stable


def test_noise_shaper_leaves_only_the_shaped_second_error():
    x = cascade.sine(cascade.CHOSEN, SHORT)
    run = cascade.cascade(x)
    assert not run.second_clips
    assert np.max(np.abs(run.e2)) <= 0.5
    assert np.allclose(run.y - delayed(x, 4), difference(run.e2, 3) / cascade.K, rtol=0, atol=1e-9)


def test_second_stage_input_is_the_delayed_first_error():
    run = cascade.cascade(cascade.sine(-3.0, SHORT))
    assert run.u[0] == 0.0
    assert np.array_equal(run.u[1:], -cascade.K * run.first.e1[:-1])


def test_textbook_sqnr_by_hand():
    # 1.5 x 16 x 7 x 20^7 / pi^6 = 2.237e8, 83.50 dB, then 6.02 dB for k = 2 and -6 dB of amplitude
    assert cascade.textbook_sqnr(3, 5, 20) == pytest.approx(83.50, abs=0.01)
    assert cascade.textbook_sqnr(3, 5, 20, 2.0, -6.0) == pytest.approx(83.52, abs=0.01)


def test_ideal_sndr_lies_within_three_db_of_the_textbook():
    hand = cascade.textbook_sqnr(3, 5, cascade.OSR, cascade.K, cascade.CHOSEN)
    run = cascade.cascade(cascade.sine(cascade.CHOSEN))
    assert np.max(np.abs(run.first.x2)) <= cascade.REACH
    assert cascade.agrees(cascade.sndr(run), hand)


@pytest.mark.parametrize("simulated, hand, expected", [
    (80.0, 82.99, True),
    (82.99, 80.0, True),
    (80.0, 83.01, False),
    (83.01, 80.0, False),
])
def test_agreement_limit(simulated, hand, expected):
    assert cascade.agrees(simulated, hand) is expected


def test_agreement_refuses_a_value_that_is_not_a_number():
    with pytest.raises(ValueError, match="finite"):
        cascade.agrees(float("nan"), 80.0)


def test_worst_is_the_least_in_either_order():
    assert cascade.median_and_worst([70.0, 60.0, 80.0]) == (70.0, 60.0)
    assert cascade.median_and_worst([80.0, 70.0, 60.0]) == (70.0, 60.0)
    assert cascade.median_and_worst([60.0, 80.0, 70.0]) == (70.0, 60.0)
    with pytest.raises(ValueError, match="no values"):
        cascade.median_and_worst([])


def test_mismatch_lowers_the_median_sndr():
    rows = cascade.mismatch_sweep((0.0, 0.20), cascade.draws(3))
    ideal = rows[0]["all_ct"][0]
    assert np.median(rows[1]["mixed"]) < ideal
    assert np.median(rows[1]["all_ct"]) < ideal


@pytest.mark.parametrize("bad, message", [
    ([], "non-empty"),
    ([0.1, float("nan")], "not a finite number"),
    ([0.1, float("inf")], "not a finite number"),
    ("abc", "sequence of numbers"),
    (["0.1", "half"], "sequence of numbers"),
    ([0.1, 0.2, 0.3], "even number"),
])
def test_garbled_input_is_refused(bad, message):
    with pytest.raises(ValueError, match=message):
        cascade.cascade(bad)


@pytest.mark.parametrize("k", [0.0, -2.0, float("nan")])
def test_inter_stage_gain_must_be_positive(k):
    with pytest.raises(ValueError, match="inter-stage gain"):
        cascade.cascade(np.zeros(64), k=k)


def test_figures_are_the_same_bytes_on_a_second_run(tmp_path):
    ideal = cascade.cascade(cascade.sine(cascade.CHOSEN, SHORT))
    amplitude_rows = [{"amplitude": cascade.CHOSEN, "ideal": ideal, "mixed": ideal, "all_ct": ideal}]
    mismatch_rows = [{"bound": 0.0, "mixed": [80.0, 81.0], "all_ct": [80.5]}, {"bound": 0.2, "mixed": [70.0], "all_ct": [65.0]}]
    first = cascade.write_figures(tmp_path / "first", ideal, amplitude_rows, mismatch_rows)
    second = cascade.write_figures(tmp_path / "second", ideal, amplitude_rows, mismatch_rows)
    assert [path.name for path in first] == ["cascade_spectrum.png", "cascade_sndr_amplitude.png", "cascade_sndr_mismatch.png"]
    for one, other in zip(first, second):
        assert one.read_bytes() == other.read_bytes()
