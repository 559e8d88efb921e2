import numpy as np
import pytest

from oroprim.model import stage, step


@pytest.fixture(scope="module")
def found():
    return step.largest_steps()


def moves(inputs, coefficients=stage.Stage()):
    """(phase-2 step, phase-1 step) of the last channel period of a run from p = 0."""
    run = stage.interleaved(inputs, 0.0, coefficients)
    half = run.p[-2] + inputs[-2] - run.y22_star[-1]
    return half - run.p[-2], run.p[-1] - half


@pytest.mark.parametrize("phase", [1, 2])
def test_step_is_reproduced_by_the_stage(found, phase):
    largest = found[phase]
    assert moves(largest.inputs)[2 - phase] == largest.size
    assert not stage.saturates(largest.inputs)


def test_phase_1_step_is_one_lsb(found):
    assert abs(found[1].size) == 1
    assert found[1].inputs.size == 2


def test_phase_2_step_lies_between_one_and_two_lsb(found):
    # the step is the Q22 error (under 1/2) less p(2n), which lies in [-3/2, 3/2), so it stays under 2
    assert 1 < abs(found[2].size) < 2
    assert found[2].volts == pytest.approx(found[2].size * 0.4)


def test_phase_2_step_needs_two_periods(found):
    assert found[2].inputs.size == 4
    grid = np.arange(-16, 17) / 16
    assert max(abs(moves(np.array([a, b]))[0]) for a in grid for b in grid[::8]) <= 0.5


@pytest.mark.parametrize("phase", [1, 2])
def test_sequence_stays_in_range_on_the_grid(found, phase):
    inputs = found[phase].inputs
    assert np.all(np.abs(inputs) <= 1)
    assert np.array_equal(inputs * 16, np.round(inputs * 16))


@pytest.mark.parametrize("grid", [1 / 2, 1 / 4, 1 / 8])
def test_phase_2_step_approaches_two_lsb_as_the_grid_shrinks(grid):
    assert abs(step.largest_steps(grid)[2].size) == 2 - grid


def test_phase_2_step_is_two_lsb_less_one_grid_step(found):
    assert abs(found[2].size) == 2 - step.GRID


def test_lsb_at_the_integrator_output_is_0_4_volt():
    assert step.LSB_VOLTS == pytest.approx(16 * 0.6 / 24)


@pytest.mark.parametrize("grid", [0.1, 3 / 16, 0.0, -1 / 16, 2.0, float("nan"), "1/16"])
def test_grid_that_does_not_halve_down_from_one_is_refused(grid):
    with pytest.raises(ValueError, match="grid step"):
        step.largest_steps(grid)


@pytest.mark.parametrize("code", [0, 7])
def test_end_codes_stay_within_two_and_a_half_lsb(code):
    # the untrimmed Cb lets p(2n) pass 3/2, so the end codes reach a larger step than code 4
    coefficients = stage.Stage.at_code(code)
    largest = step.largest_steps(1 / 8, coefficients)[2]
    assert moves(largest.inputs, coefficients)[0] == largest.size
    assert abs(step.largest_steps(1 / 8)[2].size) < abs(largest.size) <= 2.5
