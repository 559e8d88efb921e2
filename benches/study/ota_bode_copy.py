import math
import os
import pathlib
import shutil
import sys

NAME = "ota_bode.txt"
POINTS = 181          # 1 Hz to 1 GHz at 20 points a decade


class BodeError(Exception):
    pass


def rows(text):
    """Frequency, gain in dB and phase in degrees from the deck's wrdata file."""
    found = []
    for line in text.splitlines():
        parts = line.split()
        if not parts:
            continue
        if len(parts) != 3:
            raise BodeError(f"garbled data line: {line}")
        try:
            values = [float(part) for part in parts]
        except ValueError:
            raise BodeError(f"garbled data line: {line}")
        if not all(math.isfinite(value) for value in values):
            raise BodeError(f"not a finite number in: {line}")
        found.append(values)
    if len(found) != POINTS:
        raise BodeError(f"{len(found)} points, and the sweep has {POINTS}")
    if any(later[0] <= earlier[0] for earlier, later in zip(found, found[1:])):
        raise BodeError("the frequency does not rise")
    return found


def unity(found):
    """Frequency and phase where the gain first falls through 0 dB, interpolated on log f."""
    for (f0, g0, p0), (f1, g1, p1) in zip(found, found[1:]):
        if g0 > 0 >= g1:
            share = g0 / (g0 - g1)
            return f0 * (f1 / f0) ** share, p0 + share * (p1 - p0)
    raise BodeError("the gain never falls through 0 dB")


def target(corner, netlist):
    """Where the data go: the plot reads the extracted runs, and a schematic run keeps its own name."""
    heading = []
    for line in netlist.splitlines():
        if not line.startswith("*"):
            break
        heading.append(line.lower())
    extracted = any("extracted by magic" in line for line in heading)
    return pathlib.Path("build/study") / f"ota_bode_{corner}{'' if extracted else '_schematic'}.txt"


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise BodeError(f"{missing} is not set")
    source = folder / NAME
    if not source.exists():
        raise BodeError(f"the deck wrote no {NAME}")
    found = rows(source.read_text())
    frequency, phase = unity(found)

    copy = target(corner, netlist.read_text())
    copy.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(source, copy)
    print(f"copied to {copy}")
    print(f"gain_1hz_db = {found[0][1]:.3f}")
    print(f"unity_mhz = {frequency / 1e6:.3f}")
    print(f"phase_at_unity_deg = {phase:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BodeError, OSError) as error:
        print(f"ota_bode: {error}", file=sys.stderr)
        sys.exit(1)
