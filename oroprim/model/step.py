"""The largest integrator step that the loop can reach in each phase, for the settling bench."""

import argparse
import dataclasses
import math
import numbers

import numpy as np

from . import stage

GRID = 1 / 16
REFERENCE = 0.6     # VR = VREFP - VREFN, volts
LSB_VOLTS = 2 * stage.CE_UNITS * REFERENCE / stage.CI_UNITS


@dataclasses.dataclass(frozen=True)
class Step:
    phase: int
    size: float            # LSB, signed
    inputs: np.ndarray     # u from p = 0, two samples a channel period; the step is in the last period

    @property
    def volts(self):
        return self.size * LSB_VOLTS


def check_grid(grid):
    """A grid step must be 1/2^m, so that every sum of inputs and states is exact."""
    if not (isinstance(grid, numbers.Real) and math.isfinite(grid) and 0 < grid <= 1):
        raise ValueError(f"grid step {grid!r} is not a number between 0 and 1")
    mantissa, _ = math.frexp(grid)
    if mantissa != 0.5:
        raise ValueError(f"grid step {grid!r} does not divide 1 into a power of two")
    return float(grid)


def period_steps(p, a, b, coefficients=stage.Stage()):
    """(phase-2 step, phase-1 step, next p(2n)) of one channel period of the model from p(2n)."""
    run = stage.interleaved(np.array([a, b]), p, coefficients)
    phase2 = coefficients.input_gain * a - coefficients.dac_gain * run.y22_star[0]
    return float(phase2), float(run.p[1] - p - phase2), float(run.p[1])


def inputs_to(state, links):
    """The input sequence from p = 0 that reaches a state, by its predecessor links."""
    samples = []
    while links[state] is not None:
        state, a, b = links[state]
        samples[:0] = [a, b]
    return samples


def largest_steps(grid=GRID, coefficients=stage.Stage()):
    """{1: Step, 2: Step}, the largest |step| of each phase with its shortest input sequence.

    In phase 2 the integrator moves by u(2n) - y22*(n) (sampler A and the DAC), in phase 1 by
    u(2n+1) (sampler B). The states reachable from p = 0 with inputs |u| <= 1 on the grid are
    searched breadth-first over channel periods, with a link from each state to the one it
    was first reached from. The states stay on the grid while both integrator gains are 1,
    which holds at every trim code because only the weight of u at Q22 changes.
    """
    grid = check_grid(grid)
    count = round(1 / grid)
    inputs = [k * grid for k in range(-count, count + 1)]
    links = {0.0: None}
    frontier = [0.0]
    best = {}
    while frontier:
        reached = []
        for p in frontier:
            for a in inputs:
                for b in inputs:
                    phase2, phase1, following = period_steps(p, a, b, coefficients)
                    for phase, size in ((2, phase2), (1, phase1)):
                        if phase not in best or abs(size) > abs(best[phase][0]):
                            best[phase] = (size, p, a, b)
                    if following not in links:
                        links[following] = (p, a, b)
                        reached.append(following)
        frontier = reached

    found = {}
    for phase, (size, p, a, b) in best.items():
        found[phase] = Step(phase, float(size), np.array(inputs_to(p, links) + [a, b]))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m oroprim.model step")
    parser.add_argument("--grid", type=float, default=GRID, help="input grid step in LSB, 1/2^m")
    parser.add_argument("--code", type=int, default=4, help="trim code, 0 to 7")
    args = parser.parse_args(argv)

    found = largest_steps(args.grid, stage.Stage.at_code(args.code))
    print(f"largest reachable integrator steps at trim code {args.code}, inputs |u| <= 1 on a grid "
          f"of {args.grid:g} LSB, one LSB is {LSB_VOLTS:.3f} V differential at the integrator output")
    for phase in (2, 1):
        step = found[phase]
        periods = step.inputs.size // 2
        sequence = " ".join(f"{value:+g}" for value in step.inputs)
        print(f"phase {phase}: {step.size:+g} LSB, {step.volts:+.3f} V, u from p = 0 over "
              f"{periods} period{'s' if periods > 1 else ''}: {sequence}")
    return 0
