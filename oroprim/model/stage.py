"""The second stage in quantizer steps (LSB): the conventional first-order loop of eq. (4) and
its two-channel time-interleaved form of eqs. (6), (8) and (10), after "Mixed CT/DT Cascaded
Sigma-Delta Modulator" (Kye-Shin Lee), section II.1.
"""

import dataclasses

import numpy as np

LEVELS = 5
THRESHOLDS = (-1.5, -0.5, 0.5, 1.5)

# unit counts of one side, from the capacitor table of the plan
CS_UNITS = 28
TRIM_WEIGHTS = (1, 2, 4)
CE_UNITS = 8
DAC_ELEMENTS = 4
CI_UNITS = 24
CA_UNITS = 6
CB_UNITS = 8


def quantize(x, levels=LEVELS, scale=1.0):
    """Mid-tread quantizer with outputs -2 to 2 for five levels.

    A value on a threshold goes up, so Q(x - m) = Q(x) - m for every integer m inside the
    range. scale divides the thresholds (scaled ladder taps); 1 gives +-0.5 and +-1.5.
    """
    top = (levels - 1) // 2
    return np.clip(np.floor(np.asarray(x, dtype=float) / scale + 0.5), -top, top).astype(int)


def k_of_code(code):
    """Inter-stage gain k = Cs/(2 Ce) at a trim code, from the unit counts."""
    if not 0 <= code <= 7 or int(code) != code:
        raise ValueError(f"trim code {code!r} is not 0 to 7")
    cs = CS_UNITS + sum(weight for bit, weight in enumerate(TRIM_WEIGHTS) if code >> bit & 1)
    return cs / (2 * CE_UNITS)


def q22_weight(code):
    """Weight of u at Q22 against the integrator's: Cb is not trimmed, so it is (Cb/Ca)/(Cs/Ci)."""
    cs = 2 * CE_UNITS * k_of_code(code)
    return (CB_UNITS / CA_UNITS) / (cs / CI_UNITS)


@dataclasses.dataclass(frozen=True)
class Stage:
    """Coefficients of the stage. The defaults are the ideal stage at trim code 4."""

    input_gain: float = 1.0      # integrator step per LSB of u
    dac_gain: float = 1.0        # integrator step per LSB of y22*
    q22_weight: float = 1.0      # weight of u at Q22
    q22_scale: float = 1.0       # Q22 thresholds, as a multiple of the nominal ones
    levels: int = LEVELS

    @classmethod
    def at_code(cls, code):
        return cls(q22_weight=q22_weight(code))


def as_input(u):
    u = np.asarray(u, dtype=float)
    if u.ndim != 1 or u.size == 0:
        raise ValueError("the input must be a non-empty sequence of numbers")
    if not np.all(np.isfinite(u)):
        raise ValueError("the input holds a value that is not a finite number")
    return u


def conventional(u, p0=0.0, stage=Stage()):
    """Eq. (4): p(n) = p(n-1) + u(n-1) - y2(n-1) with y2(n) = Q[p(n)]. Returns (y2, p)."""
    u = as_input(u)
    y = np.zeros(u.size, dtype=int)
    p = np.zeros(u.size + 1)
    p[0] = p0
    for n in range(u.size):
        y[n] = quantize(p[n], stage.levels)
        p[n + 1] = p[n] + stage.input_gain * u[n] - stage.dac_gain * y[n]
    return y, p


@dataclasses.dataclass
class Interleaved:
    y21: np.ndarray        # Q21[p(2n)]
    y22_star: np.ndarray   # Q22[p(2n) + u(2n)], fed back whole
    p: np.ndarray          # p(2n) at each Q21 instant, one more than the periods

    @property
    def y22(self):
        return self.y22_star - self.y21

    @property
    def y2(self):
        """The multiplexed stream: y2(2n) = y21(n), y2(2n+1) = y22(n)."""
        out = np.empty(2 * self.y21.size, dtype=int)
        out[0::2] = self.y21
        out[1::2] = self.y22
        return out


def interleaved(u, p0=0.0, stage=Stage()):
    """Eqs. (6), (8) and (10), one channel period at a time.

    phi1 ends: both banks latch, y21 = Q21[p(2n)], y22* = Q22[p(2n) + u(2n)].
    phi2: sampler A and the DAC dump, p(2n+1)' = p(2n) + u(2n) - y22*.
    phi1: sampler B dumps, p(2n+2) = p(2n+1)' + u(2n+1).
    """
    u = as_input(u)
    if u.size % 2:
        raise ValueError("the interleaved stage takes an even number of samples, two a channel period")
    periods = u.size // 2
    y21 = np.zeros(periods, dtype=int)
    y22_star = np.zeros(periods, dtype=int)
    p = np.zeros(periods + 1)
    p[0] = p0
    for n in range(periods):
        a, b = u[2 * n], u[2 * n + 1]
        y21[n] = quantize(p[n], stage.levels)
        y22_star[n] = quantize(p[n] + stage.q22_weight * a, stage.levels, stage.q22_scale)
        half = p[n] + stage.input_gain * a - stage.dac_gain * y22_star[n]
        p[n + 1] = half + stage.input_gain * b
    return Interleaved(y21, y22_star, p)


def first_parting(u, p0=0.0):
    """The first output sample where the two forms differ, or None where they agree throughout."""
    conventional_y, _ = conventional(u, p0)
    interleaved_y = interleaved(u, p0).y2
    differ = np.nonzero(conventional_y != interleaved_y)[0]
    return int(differ[0]) if differ.size else None


def beyond_range(x, levels=LEVELS):
    """Whether a quantizer input lies past the outer thresholds' reach, where the output clips."""
    top = (levels - 1) // 2
    x = np.asarray(x, dtype=float)
    return (x >= top + 0.5) | (x < -top - 0.5)


def saturates(u, p0=0.0):
    """Whether either bank of the interleaved form clips at any channel period."""
    u = as_input(u)
    run = interleaved(u, p0)
    return bool(np.any(beyond_range(run.p[:-1])) or np.any(beyond_range(run.p[:-1] + u[0::2])))
