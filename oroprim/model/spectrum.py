"""Windowed spectra and SNDR of modulator output streams."""

import dataclasses

import numpy as np

SIGNAL_BINS = 3   # each side of the tone's bin, the Hann main lobe and a margin
DC_BINS = 3       # bins 0 to 2 hold the window's image of DC


@dataclasses.dataclass
class Spectrum:
    frequency: np.ndarray
    power: np.ndarray      # one-sided, of the Hann-windowed stream, normalized so a full sine of amplitude A reads A^2/2 summed over its lobe
    resolution: float


def spectrum(y, fs):
    y = np.asarray(y, dtype=float)
    if y.ndim != 1 or y.size < 64:
        raise ValueError("a spectrum needs a one-dimensional stream of at least 64 samples")
    if not np.all(np.isfinite(y)):
        raise ValueError("the stream holds a value that is not a finite number")
    if not fs > 0:
        raise ValueError(f"sample rate {fs!r} is not positive")
    window = np.hanning(y.size)
    transform = np.fft.rfft((y - y.mean()) * window)
    power = 2 * np.abs(transform) ** 2 / (y.size * np.sum(window ** 2))
    return Spectrum(np.fft.rfftfreq(y.size, 1 / fs), power, fs / y.size)


def in_band(y, fs, band):
    """Bins from just above DC to the band edge."""
    found = spectrum(y, fs)
    if not 0 < band <= fs / 2:
        raise ValueError(f"band {band!r} is not between 0 and fs/2")
    last = int(np.floor(band / found.resolution))
    if last <= DC_BINS + 2 * SIGNAL_BINS:
        raise ValueError("the band holds too few bins for a tone and its noise; use a longer stream")
    return found, np.arange(DC_BINS, last + 1)


def sndr(y, fs, band, tone=None):
    """SNDR in dB over the band: the tone's lobe against every other in-band bin.

    tone is the signal frequency; without it the strongest in-band bin is taken.
    """
    found, bins = in_band(y, fs, band)
    power = found.power[bins]
    if tone is None:
        centre = bins[int(np.argmax(power))]
    else:
        centre = int(round(tone / found.resolution))
        if not bins[0] + SIGNAL_BINS <= centre <= bins[-1] - SIGNAL_BINS:
            raise ValueError(f"tone {tone!r} lies outside the band or on its edge")
    lobe = (bins >= centre - SIGNAL_BINS) & (bins <= centre + SIGNAL_BINS)
    signal, noise = power[lobe].sum(), power[~lobe].sum()
    if noise <= 0:
        raise ValueError("no in-band noise: the stream is a pure tone or empty")
    return 10 * np.log10(signal / noise)


def in_band_power(y, fs, band):
    """Power of a stream between just above DC and the band edge."""
    found, bins = in_band(y, fs, band)
    return float(found.power[bins].sum())


def coherent_tone(fs, length, near):
    """A tone frequency with an odd whole number of cycles in the stream, close to near."""
    cycles = max(1, int(round(near * length / fs)))
    cycles += 1 - cycles % 2
    return cycles * fs / length
