"""The 2-1 cascade of eqs. (1) to (3) and its SNDR, after "Mixed CT/DT Cascaded Sigma-Delta
Modulator" (Kye-Shin Lee), section III.
"""

import argparse
import dataclasses
import math
import pathlib

import numpy as np

from . import spectrum, stage

K = 2.0
FS = 400e6
BAND = 10e6
OSR = FS / (2 * BAND)
LENGTH = 2 ** 14
NEAR = 1e6
FULL_SCALE = 2.0          # sine amplitude in LSB of Q1
REACH = 2.5               # largest quantizer input that still gives an error of at most 0.5 LSB

AMPLITUDES = (-80.0, -60.0, -40.0, -20.0, -10.0, -6.0, -3.0, -2.0, -1.0, 0.0)
# |x2| <= |x| + 1.5 for an error of at most 0.5, so the first stage cannot overload up to |x| = 1 LSB
CHOSEN = -6.0
CT_BOUNDS = (0.0, 0.05, 0.10, 0.15, 0.20)
DT_BOUND = 0.01
DRAWS = 8
SEED = 20261220

TOLERANCE = 3.0
PAPER_SNDR = 83.7
FIGURES = pathlib.Path(__file__).resolve().parents[2] / "doc" / "figures"


def as_signal(x):
    try:
        x = np.asarray(x, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("the input must be a sequence of numbers") from None
    return stage.as_input(x)


@dataclasses.dataclass(frozen=True)
class FirstStage:
    """Loop of x1(n+1) = x1 + a1 (x - v), x2(n+1) = x2 + a2 x1 - b2 v, v = Q[x2].

    The defaults give exactly V = z^-2 X + (1 - z^-1)^2 E1 with E1 = V - X2.
    """

    a1: float = 1.0
    a2: float = 1.0
    b2: float = 2.0

    def perturbed(self, fractions):
        da1, da2, db2 = fractions
        return FirstStage(self.a1 * (1 + da1), self.a2 * (1 + da2), self.b2 * (1 + db2))

    def denominator(self):
        """D(z) in D V = a1 a2 z^-2 X + (1 - z^-1)^2 E1, as coefficients of 1, z^-1, z^-2."""
        return (1.0, self.b2 - 2, 1 + self.a1 * self.a2 - self.b2)

    @property
    def stable(self):
        return bool(np.max(np.abs(np.roots(self.denominator()))) < 1)


def perturbed_stage(fractions, base=stage.Stage()):
    gain, dac, weight = fractions
    return dataclasses.replace(
        base,
        input_gain=base.input_gain * (1 + gain),
        dac_gain=base.dac_gain * (1 + dac),
        q22_weight=base.q22_weight * (1 + weight),
    )


@dataclasses.dataclass
class FirstRun:
    x: np.ndarray
    v: np.ndarray      # y1, the output of Q1
    x2: np.ndarray     # quantizer input

    @property
    def e1(self):
        return self.v - self.x2


def first_stages(streams, coefficients):
    """One first-stage run for each pair of stream and coefficients, all in one time loop."""
    streams = [as_signal(x) for x in streams]
    coefficients = list(coefficients)
    if len(streams) != len(coefficients) or not streams:
        raise ValueError("give one set of coefficients for each stream")
    if len({x.size for x in streams}) != 1:
        raise ValueError("the streams of one batch must be of equal length")
    x = np.stack(streams, axis=1)
    a1 = np.array([c.a1 for c in coefficients])
    a2 = np.array([c.a2 for c in coefficients])
    b2 = np.array([c.b2 for c in coefficients])

    v = np.zeros(x.shape, dtype=int)
    x2 = np.zeros(x.shape)
    one = np.zeros(len(streams))
    two = np.zeros(len(streams))
    for n in range(x.shape[0]):
        x2[n] = two
        v[n] = stage.quantize(two)
        one, two = one + a1 * (x[n] - v[n]), two + a2 * one - b2 * v[n]
    return [FirstRun(streams[i], v[:, i], x2[:, i]) for i in range(len(streams))]


def first_stage(x, coefficients=FirstStage()):
    return first_stages([x], [coefficients])[0]


def noise_shaper(y1, y2, k=K):
    """Eq. (3): y = z^-2 y1 + (1/k) (1 - z^-1)^2 y2, from rest."""
    y1 = np.asarray(y1, dtype=float)
    y2 = np.asarray(y2, dtype=float)
    delayed = np.concatenate(([0.0, 0.0], y1[:-2]))
    return delayed + np.diff(np.concatenate(([0.0, 0.0], y2)), 2) / k


@dataclasses.dataclass
class Run:
    first: FirstRun
    u: np.ndarray
    second: stage.Interleaved
    e2: np.ndarray
    y: np.ndarray

    @property
    def y1(self):
        return self.first.v

    @property
    def y2(self):
        return self.second.y2

    @property
    def second_clips(self):
        p = self.second.p[:-1]
        return bool(np.any(stage.beyond_range(p)) or np.any(stage.beyond_range(p + self.u[0::2])))


def behind(first, second=stage.Stage(), k=K):
    """The second stage and the noise shaper behind a first-stage run."""
    if not (math.isfinite(k) and k > 0):
        raise ValueError(f"inter-stage gain {k!r} is not a positive number")
    if first.v.size % 2:
        raise ValueError("the cascade takes an even number of samples, two a channel period of the second stage")
    u = np.concatenate(([0.0], -k * first.e1[:-1]))
    run = stage.interleaved(u, stage=second)

    # error against what each bank resolves: p(2n) for Q21, p(2n) + u(2n) - y21 for y22
    p = run.p[:-1]
    e2 = np.empty(u.size)
    e2[0::2] = run.y21 - p
    e2[1::2] = run.y22_star - p - second.q22_weight * u[0::2]
    return Run(first, u, run, e2, noise_shaper(first.v, run.y2, k))


def cascade(x, first=FirstStage(), second=stage.Stage(), k=K):
    x = as_signal(x)
    if x.size % 2:
        raise ValueError("the cascade takes an even number of samples, two a channel period of the second stage")
    return behind(first_stage(x, first), second, k)


def tone(length=LENGTH):
    return spectrum.coherent_tone(FS, length, NEAR)


def sine(amplitude, length=LENGTH):
    """A coherent sine at amplitude dBFS, in LSB of Q1."""
    n = np.arange(length)
    return FULL_SCALE * 10 ** (amplitude / 20) * np.sin(2 * np.pi * tone(length) * n / FS)


def sndr(run):
    return spectrum.sndr(run.y, FS, BAND, tone(run.y.size))


def textbook_sqnr(order, levels, osr, k=1.0, amplitude=0.0):
    """Peak SQNR of an ideal modulator of the given order, plus 20 log10(k) and the amplitude in dBFS."""
    ratio = 1.5 * (levels - 1) ** 2 * (2 * order + 1) * osr ** (2 * order + 1) / math.pi ** (2 * order)
    return 10 * math.log10(ratio) + 20 * math.log10(k) + amplitude


def agrees(simulated, hand, tolerance=TOLERANCE):
    if not (math.isfinite(simulated) and math.isfinite(hand)):
        raise ValueError("a figure to compare is not a finite number")
    return abs(simulated - hand) <= tolerance


def median_and_worst(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("no values to summarize")
    return float(np.median(values)), float(np.min(values))


def draws(count=DRAWS, seed=SEED):
    """Unit draws in [-1, 1): three first-stage then three second-stage fractions a row."""
    return np.random.default_rng(seed).uniform(-1.0, 1.0, (count, 6))


def drawn(units, ct_bound, dt_bound):
    return FirstStage().perturbed(units[:3] * ct_bound), perturbed_stage(units[3:] * dt_bound)


def amplitude_sweep(amplitudes, units, ct_bound=CT_BOUNDS[-1], dt_bound=DT_BOUND):
    """Ideal, mixed and all-CT runs at each amplitude. Mixed and all CT share the first-stage draw."""
    first, mixed_second = drawn(units, ct_bound, dt_bound)
    all_ct_second = drawn(units, ct_bound, ct_bound)[1]
    streams = [sine(amplitude) for amplitude in amplitudes]
    runs = first_stages(streams * 2, [FirstStage()] * len(streams) + [first] * len(streams))
    ideal_runs, drawn_runs = runs[:len(streams)], runs[len(streams):]
    rows = []
    for amplitude, ideal_first, drawn_first in zip(amplitudes, ideal_runs, drawn_runs):
        rows.append({
            "amplitude": amplitude,
            "ideal": behind(ideal_first),
            "mixed": behind(drawn_first, mixed_second),
            "all_ct": behind(drawn_first, all_ct_second),
        })
    return rows


def mismatch_sweep(bounds, units, amplitude=CHOSEN, dt_bound=DT_BOUND):
    """SNDR of every draw at each CT bound, mixed (DT at dt_bound) and all CT (both at the bound)."""
    x = sine(amplitude)
    every = [[drawn(row, bound, dt_bound) for row in units] for bound in bounds]
    runs = first_stages([x] * len(bounds) * len(units), [first for pairs in every for first, _ in pairs])
    rows = []
    for j, (bound, pairs) in enumerate(zip(bounds, every)):
        firsts = runs[j * len(units):(j + 1) * len(units)]
        mixed = [behind(run, second) for run, (_, second) in zip(firsts, pairs)]
        if bound == 0:
            # every all-CT draw is the ideal cascade here
            all_ct = [behind(firsts[0])] * len(pairs)
        else:
            all_ct = [behind(run, drawn(row, bound, bound)[1]) for run, row in zip(firsts, units)]
        rows.append({
            "bound": bound,
            "mixed": [sndr(run) for run in mixed],
            "all_ct": [sndr(run) for run in all_ct],
            "overloads": sum(np.max(np.abs(run.x2)) > REACH for run in firsts),
            "mixed_clips": sum(run.second_clips for run in mixed),
            "all_ct_clips": sum(run.second_clips for run in all_ct),
            "unstable": sum(not first.stable for first, _ in pairs),
        })
    return rows


def print_amplitude_table(rows):
    print("SNDR against input amplitude, CT at +-20 %, DT at +-1 %, fs 400 MHz, band 10 MHz")
    print(f"{'amplitude':>10} {'ideal':>7} {'mixed':>7} {'all CT':>7} {'peak x2':>8} {'peak x2':>8} {'stage 2':>8}")
    print(f"{'(dBFS)':>10} {'(dB)':>7} {'(dB)':>7} {'(dB)':>7} {'ideal':>8} {'drawn':>8} {'clips':>8}")
    for row in rows:
        clips = ",".join(name for name, key in (("i", "ideal"), ("m", "mixed"), ("c", "all_ct")) if row[key].second_clips)
        print(
            f"{row['amplitude']:>10.1f} {sndr(row['ideal']):>7.1f} {sndr(row['mixed']):>7.1f} "
            f"{sndr(row['all_ct']):>7.1f} {np.max(np.abs(row['ideal'].first.x2)):>8.2f} "
            f"{np.max(np.abs(row['mixed'].first.x2)):>8.2f} {clips or '-':>8}"
        )


def print_mismatch_table(rows, count, amplitude):
    print(f"SNDR against CT mismatch bound, {count} draws a point, DT at +-1 %, {amplitude:.0f} dBFS")
    print(f"{'CT bound':>9} {'mixed':>7} {'mixed':>7} {'all CT':>7} {'all CT':>7} {'Q1':>5} {'stage 2':>8} {'unstable':>9}")
    print(f"{'(%)':>9} {'median':>7} {'worst':>7} {'median':>7} {'worst':>7} {'over':>5} {'clips':>8} {'':>9}")
    for row in rows:
        mixed, all_ct = median_and_worst(row["mixed"]), median_and_worst(row["all_ct"])
        clips = f"{row['mixed_clips']}/{row['all_ct_clips']}"
        print(
            f"{100 * row['bound']:>9.0f} {mixed[0]:>7.1f} {mixed[1]:>7.1f} {all_ct[0]:>7.1f} {all_ct[1]:>7.1f} "
            f"{row['overloads']:>5d} {clips:>8} {row['unstable']:>9d}"
        )


def write_figures(folder, ideal, amplitude_rows, mismatch_rows):
    import matplotlib
    import matplotlib.style
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []

    def save(figure, name):
        figure.tight_layout()
        path = folder / name
        # the Software key would carry the matplotlib version into the file
        figure.savefig(path, dpi=100, metadata={"Software": None})
        written.append(path)

    with matplotlib.style.context("default"):
        # spectrum
        found = spectrum.spectrum(ideal.y, FS)
        power = 10 * np.log10(found.power[1:] / (FULL_SCALE ** 2 / 2) + 1e-30)
        figure = Figure(figsize=(7, 4))
        FigureCanvasAgg(figure)
        axes = figure.subplots()
        axes.semilogx(found.frequency[1:], power, linewidth=0.6)
        axes.axvline(BAND, color="k", linestyle="--", linewidth=0.8)
        axes.set_xlabel("frequency (Hz)")
        axes.set_ylabel("power (dBFS a bin)")
        axes.set_title(f"ideal cascade at {CHOSEN:.0f} dBFS, SNDR {sndr(ideal):.1f} dB in 10 MHz")
        axes.set_ylim(-200, 10)
        axes.grid(True, which="both", linewidth=0.3)
        save(figure, "cascade_spectrum.png")

        # sndr against amplitude
        figure = Figure(figsize=(6, 4))
        FigureCanvasAgg(figure)
        axes = figure.subplots()
        amplitudes = [row["amplitude"] for row in amplitude_rows]
        for key, label, style in (("ideal", "ideal", "o-"), ("mixed", "mixed CT/DT", "s-"), ("all_ct", "all CT", "^-")):
            axes.plot(amplitudes, [sndr(row[key]) for row in amplitude_rows], style, label=label, markersize=4)
        axes.set_xlabel("input amplitude (dBFS)")
        axes.set_ylabel("SNDR (dB)")
        axes.set_title("SNDR against amplitude, CT +-20 %, DT +-1 %")
        axes.legend()
        axes.grid(True, linewidth=0.3)
        save(figure, "cascade_sndr_amplitude.png")

        # sndr against mismatch
        figure = Figure(figsize=(6, 4))
        FigureCanvasAgg(figure)
        axes = figure.subplots()
        bounds = [100 * row["bound"] for row in mismatch_rows]
        for key, label, colour in (("mixed", "mixed CT/DT", "C1"), ("all_ct", "all CT", "C2")):
            summaries = [median_and_worst(row[key]) for row in mismatch_rows]
            axes.plot(bounds, [s[0] for s in summaries], "o-", color=colour, label=f"{label}, median")
            axes.plot(bounds, [s[1] for s in summaries], "v--", color=colour, label=f"{label}, worst")
        axes.set_xlabel("CT coefficient mismatch bound (+-%)")
        axes.set_ylabel("SNDR (dB)")
        axes.set_title(f"SNDR against mismatch at {CHOSEN:.0f} dBFS, DT +-1 %")
        axes.legend()
        axes.grid(True, linewidth=0.3)
        save(figure, "cascade_sndr_mismatch.png")
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m oroprim.model cascade")
    parser.add_argument("--figures", type=pathlib.Path, default=FIGURES, help="folder for the PNG plots")
    args = parser.parse_args(argv)

    units = draws()
    # an unstable draw oscillates at every amplitude and says nothing about overload, so the
    # amplitude sweep takes the first draw whose linear loop is stable
    chosen = next(i for i, row in enumerate(units) if drawn(row, CT_BOUNDS[-1], DT_BOUND)[0].stable)
    first, second = drawn(units[chosen], CT_BOUNDS[-1], DT_BOUND)
    all_ct_second = drawn(units[chosen], CT_BOUNDS[-1], CT_BOUNDS[-1])[1]
    print(f"amplitude sweep draw: row {chosen} of seed {SEED}, the first with a stable first-stage loop")
    print(f"drawn first stage: a1 {first.a1:.3f}, a2 {first.a2:.3f}, b2 {first.b2:.3f}")
    print(f"drawn second stage, mixed: input {second.input_gain:.4f}, dac {second.dac_gain:.4f}, q22 {second.q22_weight:.4f}")
    print(f"drawn second stage, all CT: input {all_ct_second.input_gain:.3f}, dac {all_ct_second.dac_gain:.3f}, q22 {all_ct_second.q22_weight:.3f}")
    print()

    amplitude_rows = amplitude_sweep(AMPLITUDES, units[chosen])
    print_amplitude_table(amplitude_rows)
    print(f"peak x2 above {REACH} LSB means the first stage overloads (|e1| > 0.5 LSB, |u| > 1 LSB)")
    print("stage 2 clips names the runs whose second-stage quantizer inputs leave its range (i ideal, m mixed, c all CT)")
    print()

    mismatch_rows = mismatch_sweep(CT_BOUNDS, units)
    print_mismatch_table(mismatch_rows, len(units), CHOSEN)
    print(f"Q1 over counts the draws whose peak x2 exceeds {REACH} LSB, stage 2 clips those whose second stage")
    print("clips (mixed/all CT), and unstable those whose linear first-stage loop has a pole outside the unit circle")
    print()

    ideal = next(row["ideal"] for row in amplitude_rows if row["amplitude"] == CHOSEN)
    simulated = sndr(ideal)
    hand = textbook_sqnr(3, stage.LEVELS, OSR, K, CHOSEN)
    verdict = agrees(simulated, hand)
    print(f"textbook SQNR, L = 3, N = 5, OSR {OSR:.0f}, k = {K:.0f}, at {CHOSEN:.0f} dBFS: {hand:.1f} dB")
    print(f"simulated ideal SNDR at {CHOSEN:.0f} dBFS: {simulated:.1f} dB, difference {simulated - hand:+.1f} dB, "
          f"{'within' if verdict else 'outside'} {TOLERANCE:.0f} dB")
    print(f"paper, Fig. 4: {PAPER_SNDR:.1f} dB, simulated {simulated:.1f} dB at {CHOSEN:.0f} dBFS, difference {simulated - PAPER_SNDR:+.1f} dB")
    peak = max(amplitude_rows, key=lambda row: sndr(row["ideal"]))
    print(f"peak simulated ideal SNDR: {sndr(peak['ideal']):.1f} dB at {peak['amplitude']:.0f} dBFS")
    print()

    for path in write_figures(args.figures, ideal, amplitude_rows, mismatch_rows):
        print(f"wrote {path}")
    return 0 if verdict else 1
