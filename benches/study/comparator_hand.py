"""Hand calculation of the comparator's input-referred offset from the kit's mismatch parameters.

Prints the one-sigma threshold mismatch of every matched device pair of the comparator and the
offset that they give at the comparator's input, for doc/comparator.rst.
"""

import math
import os
import pathlib
import re
import sys

from oroprim.blocks.stage2 import comparator

# the kit's delvto expressions (continuous/models_fet.spice): nfet_01v8 scales its mismatch term
# by the geometry factor, nfet_01v8_lvt and pfet_01v8 add it after the factor
GEOMETRY = {
    "nfet_01v8": lambda w, l: (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999),
    "nfet_01v8_lvt": lambda w, l: 1.0,
    "pfet_01v8": lambda w, l: 1.0,
}

# weight of a cross-coupled pair's mismatch at the latch's input, an assumption of the
# calculation: the pair acts once the input pair has built up half the decision
CROSS_WEIGHT = 0.5


def kit_parameters():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("PDK_ROOT is not set")
    path = pathlib.Path(root, "sky130A/libs.tech/combined/continuous/models_global.spice")
    text = path.read_text()
    found = {}
    for device in GEOMETRY:
        match = re.search(rf"sw_mm_vth0_sky130_fd_pr__{device}\s*=\s*([0-9.eE+-]+)", text)
        if not match:
            sys.exit(f"{path}: no mismatch parameter for {device}")
        found[device] = float(match.group(1)) * 1000     # mV um
    return found


def device_sigma(parameters, device, finger_w, l, fingers):
    """One device of several fingers, each finger an instance with its own draw."""
    finger = parameters[device] * GEOMETRY[device](finger_w, l) / math.sqrt(finger_w * l)
    return finger / math.sqrt(fingers)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: comparator_hand.py GAIN, the preamplifier's differential gain")
    try:
        gain = float(sys.argv[1])
    except ValueError:
        sys.exit(f"gain {sys.argv[1]!r} is not a number")
    if gain <= 0:
        sys.exit(f"gain {gain:g}: the preamplifier's gain must be positive")
    params = comparator.ComparatorParams()
    kit = kit_parameters()
    pre = params.primitives()["pre_a"]
    pairs = {
        "preamplifier pair (each of two)": ("nfet_01v8_lvt", pre.finger_w, pre.l, pre.fingers),
        "latch input pair": ("nfet_01v8_lvt", params.latch_w / 2, params.latch_l, 2),
        "cross-coupled nmos": ("nfet_01v8", params.cross_w, params.cross_l, 2),
        "cross-coupled pmos": ("pfet_01v8", params.cross_p_w / 2, params.cross_p_l, 2),
    }
    sigma = {}
    for name, (device, w, l, fingers) in pairs.items():
        sigma[name] = math.sqrt(2) * device_sigma(kit, device, w, l, fingers)
        print(f"{name}: {device} {fingers} x {w:g}/{l:g} um, sigma of the pair's threshold difference "
              f"{sigma[name]:.3f} mV")

    # the threshold moves one to one with each own-side pair's offset, and the two are independent
    preamp = math.sqrt(2) * sigma["preamplifier pair (each of two)"]
    latch = math.sqrt(sigma["latch input pair"] ** 2 + (CROSS_WEIGHT * sigma["cross-coupled nmos"]) ** 2
                      + (CROSS_WEIGHT * sigma["cross-coupled pmos"]) ** 2)
    print(f"preamplifier at the input: {preamp:.3f} mV")
    print(f"latch at its own input: {latch:.3f} mV")
    total = math.sqrt(preamp ** 2 + (latch / gain) ** 2)
    print(f"latch at the comparator's input, preamplifier gain {gain:g}: {latch / gain:.3f} mV")
    print(f"offset sigma = {total:.3f} mV, 3 sigma = {3 * total:.2f} mV")


if __name__ == "__main__":
    main()
