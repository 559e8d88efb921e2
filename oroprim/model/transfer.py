"""The DC transfer measurement of the stage and the gain error read from it."""

import argparse

import numpy as np

from . import stage

LEVELS = tuple(np.linspace(-0.8, 0.8, 9))
PERIODS = 128
LIMIT = 0.5                         # percent of gain
TRUE_ERRORS = (0.40, 0.45, 0.55, 0.60)
REACH = 1.4                         # largest start state, LSB
STARTS = np.linspace(-REACH, REACH, 57)
RUN = 4096
LONGEST = 16
EXAMPLES = ((0.60, 0.33), (0.40, 0.65))

# p read 1 % high and 2 mV apart at the two instants, at 0.4 V an LSB
READ_SCALE = 0.01
READ_OFFSET = 0.002 / 0.4


def as_levels(levels):
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size == 0:
        raise ValueError("no DC level to read: the level list is empty")
    if not np.all(np.isfinite(levels)):
        raise ValueError("a DC level is not a finite number")
    if np.ptp(levels) == 0:
        raise ValueError("a slope needs at least two different DC levels")
    return levels


def check_window(warmup, periods):
    if int(periods) != periods or periods < 1:
        raise ValueError(f"a window of {periods!r} channel periods holds no output")
    if int(warmup) != warmup or warmup < 0:
        raise ValueError(f"warm-up {warmup!r} is not a whole number of channel periods")


def true_levels(true_error, levels):
    if not np.isfinite(true_error):
        raise ValueError(f"true gain error {true_error!r} is not a finite number")
    driven = (1 + true_error / 100) * levels
    if np.any(np.abs(driven) > 1):
        raise ValueError("a DC level lies outside the stable range of |u| <= 1 LSB")
    return driven


def start_states(starts, count):
    starts = np.asarray(starts, dtype=float)
    if starts.ndim > 1 or starts.size not in (1, count):
        raise ValueError(f"give one start state for all levels or one for each of the {count}")
    if not np.all(np.isfinite(starts)):
        raise ValueError("a start state is not a finite number")
    return np.broadcast_to(starts.reshape(-1), (count,))


def window(level, start=0.0, warmup=0, periods=PERIODS):
    """(sum of y22*, p_start, p_end) of one DC level u, after warm-up periods from p = start."""
    check_window(warmup, periods)
    run = stage.interleaved(np.full(2 * (warmup + periods), level), start)
    return int(run.y22_star[warmup:].sum()), float(run.p[warmup]), float(run.p[-1])


def read(total, p_start, p_end, periods=PERIODS, read_scale=0.0, read_offset=0.0):
    """(plain, corrected) mean in LSB of a window, from its sum and its two states.

    The plain mean is sum(y22*)/2N and the corrected one (sum(y22*) + p_end - p_start)/2N for
    N channel periods. p_start and p_end are p(2n) at the Q21 instants that open and close the
    window, and the closing one is latched after the last counted period, so a window of N
    periods spans N + 1 instants. p is read as (1 + read_scale) p, and read_offset (LSB) is
    added at the closing instant and taken off at the opening one, because an offset common to
    both reads cancels.
    """
    p_start = (1 + read_scale) * np.asarray(p_start) - read_offset
    p_end = (1 + read_scale) * np.asarray(p_end) + read_offset

    # each period integrates u twice and y22* once, so sum(y22*) = 2 N u + p_start - p_end
    outputs = 2 * periods
    return np.asarray(total) / outputs, (total + p_end - p_start) / outputs


def level_reading(level, start=0.0, warmup=0, periods=PERIODS, read_scale=0.0, read_offset=0.0):
    """(plain, corrected) mean of one DC level u in LSB."""
    return read(*window(level, start, warmup, periods), periods, read_scale, read_offset)


def weights(levels):
    """Least-squares slope of readings r against levels x as sum(weights * r)."""
    levels = as_levels(levels)
    centred = levels - levels.mean()
    return centred / np.sum(centred ** 2)


def slope_error(levels, readings):
    """Least-squares slope of the readings against the nominal levels, minus 1, in percent."""
    readings = np.asarray(readings, dtype=float)
    if readings.shape != np.shape(levels):
        raise ValueError("there must be one reading for each level")
    return float((weights(levels) @ readings - 1) * 100)


def readings(true_error, starts=0.0, warmup=0, levels=LEVELS, periods=PERIODS,
             read_scale=0.0, read_offset=0.0):
    """(plain, corrected) readings of each level, a start state given for all or for each."""
    levels = as_levels(levels)
    check_window(warmup, periods)
    driven = true_levels(true_error, levels)
    found = [level_reading(u, start, warmup, periods, read_scale, read_offset)
             for u, start in zip(driven, start_states(starts, levels.size))]
    plain, corrected = np.array(found).T
    return plain, corrected


def gain_error(true_error, starts=0.0, warmup=0, levels=LEVELS, periods=PERIODS,
               read_scale=0.0, read_offset=0.0):
    """(plain, corrected) gain error readings in percent for a true error in percent.

    The stage is driven at u = (1 + true_error/100) u_nominal and the slope is taken against
    u_nominal.
    """
    plain, corrected = readings(true_error, starts, warmup, levels, periods, read_scale, read_offset)
    return slope_error(levels, plain), slope_error(levels, corrected)


def passes(reading, limit=LIMIT):
    if not (np.isfinite(reading) and np.isfinite(limit)) or limit < 0:
        raise ValueError(f"cannot judge reading {reading!r} against limit {limit!r}")
    return bool(abs(reading) <= limit)


def sweep(true_error, starts=STARTS, warmup=0, levels=LEVELS, periods=PERIODS):
    """Windows of each level from each start state: (sums, p_start, p_end) as level-by-start arrays.

    read() turns them into plain and corrected readings, with or without a read error on p.
    """
    levels = as_levels(levels)
    check_window(warmup, periods)
    driven = true_levels(true_error, levels)
    starts = np.asarray(starts, dtype=float)
    if starts.ndim != 1 or starts.size == 0:
        raise ValueError("no start state to sweep")
    if not np.all(np.isfinite(starts)):
        raise ValueError("a start state is not a finite number")
    found = np.array([[window(u, start, warmup, periods) for start in starts] for u in driven])
    return found[..., 0], found[..., 1], found[..., 2]


def extremes(levels, table):
    """Lowest and highest gain error readings in percent when each level may start anywhere.

    The slope is a weighted sum of the levels' readings, so each level's extreme is taken apart.
    """
    w = weights(levels)[:, None]
    table = np.asarray(table, dtype=float)
    low = np.sum(np.min(w * table, axis=1)) - 1
    high = np.sum(np.max(w * table, axis=1)) - 1
    return float(low * 100), float(high * 100)


def reachable(levels, table):
    """Every gain error reading in percent that some choice of start states gives, with the
    lowest such choice of start indices for each.
    """
    w = weights(levels)
    reached = {0: (0.0, ())}
    for i in range(len(w)):
        grown = {}
        for total, picks in reached.values():
            for j, reading in enumerate(table[i]):
                value = total + w[i] * reading

                # the key is rounded so that one sum reached by two paths is kept once
                key = round(value, 9)
                if key not in grown or picks + (j,) < grown[key][1]:
                    grown[key] = (value, picks + (j,))
        reached = grown
    return {(total - 1) * 100: picks for total, picks in reached.values()}


def closest(levels, table, starts, target):
    """(reading, start of each level): the choice of start states that reads nearest target."""
    found = reachable(levels, table)
    reading = min(found, key=lambda value: abs(value - target))
    return reading, np.asarray(starts)[list(found[reading])]


def start_state(level, run=RUN):
    """The p(2n) that the bench sets by .ic for a DC level.

    It is the model's state after a run of RUN channel periods from p = 0 at the nominal
    level, so the bench starts on a state of the steady run.
    """
    return float(stage.interleaved(np.full(2 * run, level)).p[-1])


def band(level):
    """[u - 1/2, u + 1/2), where p(2n) stays in every steady run at the level u.

    One channel period carries every unsaturated state into it, and it is never left after,
    because p(2n+2) = u(2n+1) + the Q22 error. A steady run at an irrational level fills it.
    The first-order loop does not forget its state, so runs from two starts keep a constant
    phase apart and never merge into one sequence, but both stay in the band.
    """
    return level - 0.5, level + 0.5


def shortest_warmup(level, starts=STARTS, periods=PERIODS, longest=LONGEST):
    """The warm-up in channel periods for a DC level.

    It is the smallest number of periods after which a run from any of the start states
    (within +-1.4 LSB by default) stays inside the level's band through the window.
    """
    low, high = band(level)
    slowest = 0
    for start in np.asarray(starts, dtype=float):
        run = stage.interleaved(np.full(2 * (longest + periods), level), start)

        # closed, with room for rounding, because a start on a threshold lands on an edge
        outside = np.nonzero((run.p < low - 1e-9) | (run.p > high + 1e-9))[0]
        entered = int(outside[-1]) + 1 if outside.size else 0
        if entered > longest:
            raise ValueError(f"a run at {level:+.2f} LSB from {start:+.2f} LSB does not enter the band")
        slowest = max(slowest, entered)
    return slowest


def verdict(readings, limit=LIMIT):
    found = {passes(reading, limit) for reading in readings}
    return "pass" if found == {True} else "fail" if found == {False} else "either"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m oroprim.model transfer")
    parser.parse_args(argv)

    print(f"{len(LEVELS)} levels from {LEVELS[0]:+.2f} to {LEVELS[-1]:+.2f} LSB, "
          f"{PERIODS} channel periods each")
    print(f"{'level':>7} {'start':>7} {'band':>15} {'warm-up':>8}")
    warmups = []
    for level in LEVELS:
        low, high = band(level)
        warmups.append(shortest_warmup(level))
        print(f"{level:+7.2f} {start_state(level):+7.3f} {low:+7.2f} {high:+6.2f} {warmups[-1]:8d}")

    print()
    print(f"gain error readings in %, start states within +-{REACH} LSB, limit {LIMIT} %")
    print("plain: any start state at each level, or one start state for every level")
    print(f"read error: largest departure of the corrected reading with p read "
          f"{READ_SCALE * 100:g} % high and {READ_OFFSET:.4f} LSB apart")
    print(f"{'warm-up':>7} {'true':>5} {'plain low':>10} {'high':>7} {'verdict':>8} "
          f"{'one start low':>14} {'high':>7} {'corrected low':>14} {'high':>7} {'verdict':>8} "
          f"{'read error':>11}")
    found = {}
    for warmup in sorted({0, max(warmups)}):
        for true_error in TRUE_ERRORS:
            windows = sweep(true_error, warmup=warmup)
            plain, corrected = read(*windows)
            _, misread = read(*windows, read_scale=READ_SCALE, read_offset=READ_OFFSET)
            found[warmup, true_error] = plain
            plain_low, plain_high = extremes(LEVELS, plain)
            shared = (weights(LEVELS) @ plain - 1) * 100
            low, high = extremes(LEVELS, corrected)
            worst = max(abs(value - true_error) for value in extremes(LEVELS, misread))
            print(f"{warmup:7d} {true_error:5.2f} {plain_low:10.3f} {plain_high:7.3f} "
                  f"{verdict(reachable(LEVELS, plain)):>8} {shared.min():14.3f} {shared.max():7.3f} "
                  f"{low:14.4f} {high:7.4f} {verdict((low, high)):>8} {worst:11.4f}")

    print()
    print("plain and corrected readings in % from the start states above")
    starts = [start_state(level) for level in LEVELS]
    print(f"{'true':>5} " + " ".join(f"{'warm-up ' + str(warmup):>15}" for warmup in range(5)))
    for true_error in TRUE_ERRORS:
        pairs = [gain_error(true_error, starts, warmup) for warmup in range(5)]
        print(f"{true_error:5.2f} " + " ".join(f"{plain:7.3f} {corrected:7.3f}" for plain, corrected in pairs))

    print()
    print("plain readings nearest the design review's example")
    for warmup in sorted({0, max(warmups)}):
        for true_error, target in EXAMPLES:
            reading, starts = closest(LEVELS, found[warmup, true_error], STARTS, target)
            print(f"warm-up {warmup}, true {true_error:.2f} % reads {reading:.3f} % from "
                  + " ".join(f"{start:+.2f}" for start in starts))
    return 0
