"""The stage's own delay, STF2 = k z^-1 in vin terms and z^-1 in u terms."""

import argparse

import numpy as np

from . import spectrum, stage

RATE = 20e6          # output samples a second
OSR = 16
AMPLITUDE = 0.8      # LSB
LENGTH = 2 ** 14
DELAYS = (0, 1, 2, 3)


def tone(rate=RATE, osr=OSR, length=LENGTH, amplitude=AMPLITUDE):
    """(frequency, u): a coherent sine at about a third of the band."""
    frequency = spectrum.coherent_tone(rate, length, rate / (2 * osr) / 3)
    return frequency, amplitude * np.sin(2 * np.pi * frequency / rate * np.arange(length))


def streams(u, y2):
    u = np.asarray(u, dtype=float)
    y2 = np.asarray(y2, dtype=float)
    if u.ndim != 1 or y2.shape != u.shape:
        raise ValueError(f"the output stream holds {y2.size} samples against {u.size} input samples")
    if not (np.all(np.isfinite(u)) and np.all(np.isfinite(y2))):
        raise ValueError("a stream holds a value that is not a finite number")
    return u, y2


def residue(u, y2, delay, rate=RATE, band=RATE / (2 * OSR)):
    """In-band power of y2 - z^-delay u, in LSB^2.

    y2 = z^-1 u + (1 - z^-1) e, so at a delay of one sample only the shaped quantization
    error is left.
    """
    u, y2 = streams(u, y2)
    if int(delay) != delay or not 0 <= delay < u.size:
        raise ValueError(f"delay {delay!r} is not a whole number of samples within the stream")

    # the tone is coherent, so a circular shift delays it exactly
    return spectrum.in_band_power(y2 - np.roll(u, int(delay)), rate, band)


def residues(u, delays=DELAYS, rate=RATE, band=RATE / (2 * OSR)):
    y2 = stage.interleaved(u).y2
    return {delay: residue(u, y2, delay, rate, band) for delay in delays}


def quantization_noise(u, rate=RATE, band=RATE / (2 * OSR)):
    """In-band power of (1 - z^-1) e, with e = y2 - p from the conventional form's states."""
    y2, p = stage.conventional(u)
    error = y2 - p[:-1]
    return spectrum.in_band_power(error - np.roll(error, 1), rate, band)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m oroprim.model delay")
    parser.add_argument("--osr", type=int, default=OSR)
    args = parser.parse_args(argv)

    band = RATE / (2 * args.osr)
    frequency, u = tone(osr=args.osr)
    found = residues(u, rate=RATE, band=band)
    noise = quantization_noise(u, RATE, band)
    print(f"stage at {RATE / 1e6:g} MS/s, band {band / 1e3:g} kHz (OSR {args.osr}), "
          f"tone {frequency / 1e3:.1f} kHz at {AMPLITUDE} LSB, {LENGTH} samples")
    print(f"{'delay':>5} {'in-band residue, LSB^2':>23} {'against d = 1':>14}")
    for delay, power in found.items():
        print(f"{delay:5d} {power:23.3e} {power / found[1]:14.1f}")
    print(f"shaped quantization error (1 - z^-1) e: {noise:.3e} LSB^2")
    print(f"textbook first-order noise pi^2/(36 OSR^3): {np.pi ** 2 / (36 * args.osr ** 3):.3e} LSB^2")
    return 0
