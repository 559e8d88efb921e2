"""Compares the stage's y21 and y22* with the model, resynchronised to the circuit's own y22*
from the circuit's own integrator state at the first period.

Reads stage.dat, written by the supply bench's wrdata: time, then vid, vod, vsd and the eight
comparator outputs. Prints the comparison table and the counts of mismatches outside and inside
the band of the comparator offset limit.
"""

import argparse
import os
import pathlib
import sys

import numpy as np

from oroprim.blocks.stage2 import ladder
from oroprim.model import stage

COLUMNS = ["vid", "vod", "vsd"] + [f"y21_{k}" for k in range(4)] + [f"y22_{k}" for k in range(4)]
PERIOD = 100e-9
SAMPLE_A = 47.5e-9      # end of phi1: sampler A, both banks latch
SAMPLE_B = 97.5e-9      # end of phi2: sampler B
READ = 75e-9            # middle of phi2, where the outputs are valid
K = 2.0
VR = 0.6
STEP = 0.4              # integrator output for one LSB, V
BAND_MV = 30.0          # comparator offset limit at the quantizer input


def read(path):
    """{column: array} from a wrdata file with vector names."""
    lines = pathlib.Path(path).read_text().split("\n")
    header = lines[0].split()
    if header[1:] != COLUMNS or header[0] != "time":
        raise ValueError(f"{path}: columns {header} are not time and {COLUMNS}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise ValueError(f"{path}, line {number}: {line.strip()!r} is not a row of numbers") from None
        if len(values) != len(header):
            raise ValueError(f"{path}, line {number}: {len(values)} values for {len(header)} columns")
        rows.append(values)
    if not rows:
        raise ValueError(f"{path} holds no rows")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: the time column does not rise")
    return dict(zip(header, data.T))


def at(data, name, t):
    if not data["time"][0] <= t <= data["time"][-1]:
        raise ValueError(f"{name} is asked for at {t * 1e9:g} ns, outside the run")
    return float(np.interp(t, data["time"], data[name]))


def level(data, bank, t, vdd):
    """The thermometer code's count less 2; a bit between VDD/4 and 3 VDD/4 is undecided and fails."""
    count = 0
    for k in range(4):
        value = at(data, f"y{bank}_{k}", t)
        if vdd / 4 < value < 3 * vdd / 4:
            raise ValueError(f"y{bank}_{k} reads {value:.3f} V at {t * 1e9:g} ns, neither low nor high")
        count += value > vdd / 2
    bits = [at(data, f"y{bank}_{k}", t) > vdd / 2 for k in range(4)]
    if bits != sorted(bits, reverse=True):
        raise ValueError(f"y{bank} at {t * 1e9:g} ns is no thermometer code: {[int(b) for b in bits]}")
    return count - 2


def compare(data, periods, vdd, lsb22):
    """One row a period: inputs, circuit and model outputs, and each quantizer's input in LSB."""
    rows = []
    # the model starts from the circuit's own state at the first latch edge, which the bench's
    # start leaves a little off zero
    p = at(data, "vod", SAMPLE_A) / STEP
    for n in range(periods):
        u_a = K * at(data, "vid", SAMPLE_A + n * PERIOD) / VR
        u_b = K * at(data, "vid", SAMPLE_B + n * PERIOD) / VR
        y21 = level(data, 21, READ + n * PERIOD, vdd)
        y22 = level(data, 22, READ + n * PERIOD, vdd)
        q22_input = p + u_a
        rows.append(dict(
            n=n, u_a=u_a, u_b=u_b, p=p, q22_input=q22_input,
            p_circuit=at(data, "vod", SAMPLE_A + n * PERIOD) / STEP,
            q22_circuit=at(data, "vsd", SAMPLE_A + n * PERIOD) / lsb22,
            y21=y21, y21_model=int(stage.quantize(p)),
            y22=y22, y22_model=int(stage.quantize(q22_input)),
        ))
        p = p + u_a + u_b - y22
    return rows


def distance(x):
    """LSB from x to the nearest threshold."""
    return min(abs(x - threshold) for threshold in stage.THRESHOLDS)


def mismatches(rows, lsb22):
    """(outside, inside): mismatches further from a threshold than the band, and those within it."""
    outside, inside = [], []
    for row in rows:
        for bank, value, scale in (("y21", row["p"], STEP), ("y22", row["q22_input"], lsb22)):
            if row[bank] != row[f"{bank}_model"]:
                miss = (row["n"], bank, row[bank], row[f"{bank}_model"], value, 1000 * scale * distance(value))
                (outside if miss[-1] > BAND_MV else inside).append(miss)
    return outside, inside


def q22_gain(rows):
    """Least-squares slope of Q22's input read in the circuit against the circuit's p + u, in LSB.

    It is 1 when the ladder's Q22 step matches the summing node's load; a Cp above the ladder's
    estimate reads below 1.
    """
    x = np.array([row["p_circuit"] + row["u_a"] for row in rows])
    y = np.array([row["q22_circuit"] for row in rows])
    if not np.any(x):
        raise ValueError("every period has p + u at zero, so the Q22 weight cannot be read")
    return float(x @ y / (x @ x))


def table(rows):
    lines = ["period  u(2n)   u(2n+1)  p model  p circuit  y21 circuit/model  p+u model  Q22 in circuit  y22* circuit/model"]
    for row in rows:
        lines.append(f"{row['n']:6d}  {row['u_a']:+.3f}  {row['u_b']:+.3f}   {row['p']:+.3f}   {row['p_circuit']:+.3f}"
                     f"     {row['y21']:+d} / {row['y21_model']:+d}         {row['q22_input']:+.3f}     {row['q22_circuit']:+.3f}"
                     f"          {row['y22']:+d} / {row['y22_model']:+d}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bits.py")
    parser.add_argument("data", nargs="?", help="stage.dat; default $SIGNOFF_DIR/stage.dat")
    parser.add_argument("--periods", type=int, default=16)
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    args = parser.parse_args(argv)
    path = args.data or pathlib.Path(os.environ.get("SIGNOFF_DIR", "."), "stage.dat")
    try:
        data = read(path)
        lsb22 = ladder.LadderParams().lsb22()
        rows = compare(data, args.periods, args.vdd, lsb22)
    except (OSError, ValueError) as error:
        sys.exit(f"bits: {error}")
    outside, inside = mismatches(rows, lsb22)
    print(table(rows))
    for miss in outside + inside:
        print(f"mismatch: period {miss[0]} {miss[1]} circuit {miss[2]:+d} model {miss[3]:+d}, quantizer input "
              f"{miss[4]:+.4f} LSB, {miss[5]:.1f} mV from a threshold")
    print(f"q22_gain = {q22_gain(rows):.4f}")
    print(f"bits_outside_band = {len(outside)}")
    print(f"bits_inside_band = {len(inside)}")


if __name__ == "__main__":
    main()
