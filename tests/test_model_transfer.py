import functools
import itertools

import numpy as np
import pytest

from oroprim.model import stage, transfer

STARTS = transfer.STARTS[::4]


@functools.cache
def swept(true_error, warmup):
    return transfer.sweep(true_error, STARTS, warmup)


@pytest.mark.parametrize("warmup", [0, 1])
@pytest.mark.parametrize("true_error", [0.40, 0.55, 0.60])
def test_corrected_reading_is_within_0_02_percent_from_any_start(true_error, warmup):
    _, corrected = transfer.read(*swept(true_error, warmup))
    low, high = transfer.extremes(transfer.LEVELS, corrected)
    assert abs(low - true_error) < 0.02
    assert abs(high - true_error) < 0.02


@pytest.mark.parametrize("true_error", [0.40, 0.55, 0.60])
def test_corrected_reading_holds_with_a_read_error_on_p_after_the_warm_up(true_error):
    _, corrected = transfer.read(*swept(true_error, 1), read_scale=transfer.READ_SCALE,
                                 read_offset=transfer.READ_OFFSET)
    for value in transfer.extremes(transfer.LEVELS, corrected):
        assert abs(value - true_error) < 0.02


@pytest.mark.parametrize("start", [-1.4, 0.0, 1.4])
@pytest.mark.parametrize("warmup", [0, 1])
def test_corrected_reading_fails_0_55_and_passes_0_45(start, warmup):
    _, failing = transfer.gain_error(0.55, start, warmup)
    _, passing = transfer.gain_error(0.45, start, warmup)
    assert not transfer.passes(failing, 0.5)
    assert transfer.passes(passing, 0.5)


def test_plain_reading_can_pass_0_55_and_fail_0_45_after_the_warm_up():
    plain, _ = transfer.gain_error(0.55, starts=0.3, warmup=1)
    assert plain == pytest.approx(0.4232, abs=1e-3)
    assert transfer.passes(plain)
    plain, _ = transfer.gain_error(0.45, starts=-1.35, warmup=1)
    assert plain == pytest.approx(0.5534, abs=1e-3)
    assert not transfer.passes(plain)


def test_design_review_example_without_warm_up():
    plain, corrected = transfer.gain_error(0.60, [-1.4] * 5 + [-0.8] + [-1.4] * 3, warmup=0)
    assert plain == pytest.approx(0.3255, abs=1e-3)
    assert corrected == pytest.approx(0.60, abs=1e-9)
    plain, corrected = transfer.gain_error(0.40, [-1.4] * 6 + [0.1, -0.1, 0.7], warmup=0)
    assert plain == pytest.approx(0.6510, abs=1e-3)
    assert corrected == pytest.approx(0.40, abs=1e-9)


@pytest.mark.parametrize("reading, verdict", [
    (0.5, True), (0.5 + 1e-9, False), (0.5 - 1e-9, True), (0.0, True),
    (-0.5, True), (-0.5 - 1e-9, False), (-0.5 + 1e-9, True), (-0.6, False), (-0.4, True),
])
def test_passes_at_the_limit(reading, verdict):
    assert transfer.passes(reading, 0.5) is verdict


@pytest.mark.parametrize("reading, limit", [(float("nan"), 0.5), (0.1, float("nan")), (0.1, -0.5)])
def test_passes_refuses_a_garbled_figure(reading, limit):
    with pytest.raises(ValueError, match="cannot judge"):
        transfer.passes(reading, limit)


def test_plain_reading_moves_in_steps_of_1_256_lsb():
    plain, corrected = transfer.readings(0.55, starts=0.37, warmup=2)
    counts = plain * 256
    assert np.array_equal(counts, np.round(counts))
    assert not np.array_equal(corrected * 256, np.round(corrected * 256))

    # one count at the top level moves the slope by 0.8/2.4/256, 0.13 % of gain
    moved = plain.copy()
    moved[-1] += 1 / 256
    shift = transfer.slope_error(transfer.LEVELS, moved) - transfer.slope_error(transfer.LEVELS, plain)
    assert shift == pytest.approx(100 * 0.8 / 2.4 / 256)


@pytest.mark.parametrize("start", [-1.4, -0.55, 0.0, 0.9, 1.4])
@pytest.mark.parametrize("warmup", [0, 1, 3])
def test_corrected_level_is_exact_over_129_instants(start, warmup):
    level = 0.6 * 1.0055
    total, p_start, p_end = transfer.window(level, start, warmup)
    assert transfer.read(total, p_start, p_end)[1] == pytest.approx(level, abs=1e-12)

    # p taken at the last counted period's own instant is off by that period's 2u - y22*
    run = stage.interleaved(np.full(2 * (warmup + transfer.PERIODS), level), start)
    assert abs((total + run.p[-2] - p_start) / 256 - level) > 1e-4


@pytest.mark.parametrize("levels, message", [
    ([0.1, float("nan"), 0.3], "not a finite number"),
    ([], "empty"),
    ([0.4], "two different"),
    ([0.2, 0.2], "two different"),
])
def test_garbled_levels_are_refused(levels, message):
    with pytest.raises(ValueError, match=message):
        transfer.gain_error(0.5, levels=levels)


@pytest.mark.parametrize("periods", [0, -4, 2.5])
def test_empty_window_is_refused(periods):
    with pytest.raises(ValueError, match="holds no output"):
        transfer.gain_error(0.5, periods=periods)


def test_garbled_start_and_warm_up_are_refused():
    with pytest.raises(ValueError, match="one for each"):
        transfer.gain_error(0.5, starts=[0.0, 0.1])
    with pytest.raises(ValueError, match="not a finite"):
        transfer.gain_error(0.5, starts=float("nan"))
    with pytest.raises(ValueError, match="warm-up"):
        transfer.gain_error(0.5, warmup=-1)
    with pytest.raises(ValueError, match="stable range"):
        transfer.gain_error(30.0)


def test_extremes_and_reachable_match_every_choice():
    levels = [-0.8, -0.1, 0.3, 0.8]
    table = np.array([[-0.79, -0.81, -0.80], [-0.12, -0.08, -0.10], [0.31, 0.27, 0.30], [0.80, 0.83, 0.77]])
    w = transfer.weights(levels)
    every = [(w @ table[range(4), choice] - 1) * 100 for choice in itertools.product(range(3), repeat=4)]
    assert transfer.extremes(levels, table) == pytest.approx((min(every), max(every)))
    assert sorted(transfer.reachable(levels, table)) == pytest.approx(sorted(set(np.round(every, 9))))

    reading, starts = transfer.closest(levels, table, [10, 20, 30], target=max(every) - 1e-3)
    assert reading == pytest.approx(max(every))
    assert (w @ table[range(4), [int(start) // 10 - 1 for start in starts]] - 1) * 100 == pytest.approx(reading)


def test_start_state_lies_in_the_band_and_needs_no_warm_up():
    for level in transfer.LEVELS:
        start = transfer.start_state(level)
        low, high = transfer.band(level)
        assert low <= start < high
        assert transfer.shortest_warmup(level, starts=[start]) == 0


def test_warm_up_from_any_start_is_one_period():
    found = [transfer.shortest_warmup(level, transfer.STARTS[::2]) for level in transfer.LEVELS]
    assert found == [1] * len(transfer.LEVELS)


def test_warm_up_picks_the_slowest_start_in_either_order():
    starts = [0.1, 1.4]
    assert transfer.shortest_warmup(0.0, starts) == transfer.shortest_warmup(0.0, starts[::-1]) == 1


def test_a_run_keeps_its_start_phase():
    steady = stage.interleaved(np.zeros(64), 0.0).p
    shifted = stage.interleaved(np.zeros(64), 0.3).p
    assert np.all(steady == 0.0)
    assert np.allclose(shifted, 0.3)
