"""Mean and sigma of the comparator's offset at each tap and common-mode condition, over the
mismatch samples of one signoff run of the comparator bench with every=1, read from the runs' logs.

usage: comparator_spread.py FOLDER [CORNER], the bench's folder of runs (one sub-folder a
sample, named CORNER_sample_N)
"""

import math
import pathlib
import re
import sys

CONDITION = re.compile(r"^tap (\S+) V, common mode moved (\S+) V: offset (\S+) mV", re.M)
FIGURE = re.compile(r"^offset_mv = (\S+)", re.M)


def read(folder, corner=None):
    offsets, worst = {}, []
    runs = sorted(path for path in pathlib.Path(folder).iterdir()
                  if path.is_dir() and (corner is None or path.name.startswith(f"{corner}_sample_")))
    if not runs:
        sys.exit(f"{folder}: no runs")
    for run in runs:
        text = (run / "run.log").read_text()
        found = FIGURE.findall(text)
        if len(found) != 1:
            sys.exit(f"{run}: no offset_mv, so the run failed or did not end")
        worst.append(float(found[0]))
        conditions = CONDITION.findall(text)
        if len(conditions) != 16:
            sys.exit(f"{run}: {len(conditions)} conditions searched, not 16; the bench searches every condition with every=1")
        for tap, shift, offset in conditions:
            offsets.setdefault((round(1000 * float(tap), 1), round(1000 * float(shift), 1)), []).append(float(offset))
    return offsets, worst


def spread(values):
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def main():
    offsets, worst = read(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else None)
    if len(worst) < 2:
        sys.exit(f"{len(worst)} sample: a spread needs two or more")
    print(f"samples = {len(worst)}")
    for (tap, shift), values in sorted(offsets.items()):
        mean, sigma = spread(values)
        print(f"tap {tap:7.1f} mV, common mode {shift:+5.1f} mV: mean {mean:6.2f} mV, sigma {sigma:5.2f} mV")
    sigmas = [spread(values)[1] for values in offsets.values()]
    print(f"sigma_least_mv = {min(sigmas):.2f}")
    print(f"sigma_greatest_mv = {max(sigmas):.2f}")
    mean, sigma = spread(worst)
    print(f"worst_mean_mv = {mean:.2f}")
    print(f"worst_sigma_mv = {sigma:.2f}")
    print(f"worst_3sigma_mv = {mean + 3 * sigma:.2f}")


if __name__ == "__main__":
    main()
