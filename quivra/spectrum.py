"""Spectrum of a coherently sampled record, and its spurious-free dynamic range."""

import numpy as np


class SpectrumError(ValueError):
    pass


def magnitudes(samples):
    """One-sided DFT magnitudes of a record, rectangular window, DC in bin 0."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 8:
        raise SpectrumError("a record of eight or more samples is needed")
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("the record holds a non-finite sample")
    return np.abs(np.fft.rfft(samples))


def sfdr_db(samples, fundamental_bin=None):
    """Fundamental over the largest other bin, in dB, with DC excluded.

    A coherent record puts the tone in exactly one bin, so no window is used.
    Without fundamental_bin the largest bin above DC is taken as the tone.
    """
    spectrum = magnitudes(samples)
    if fundamental_bin is None:
        fundamental_bin = 1 + int(np.argmax(spectrum[1:]))
    if not 1 <= fundamental_bin < spectrum.size:
        raise SpectrumError(f"bin {fundamental_bin} is outside 1 to {spectrum.size - 1}")

    tone = spectrum[fundamental_bin]
    others = np.delete(spectrum[1:], fundamental_bin - 1)
    if tone <= 0:
        raise SpectrumError("no signal in the fundamental bin")
    spur = others.max()
    if spur <= tone * 1e-12:
        spur = tone * 1e-12
    return 20 * np.log10(tone / spur)


def worst_spur_bin(samples, fundamental_bin):
    """Bin of the largest spur, DC and the tone excluded."""
    spectrum = magnitudes(samples).copy()
    spectrum[0] = 0
    spectrum[fundamental_bin] = 0
    return int(np.argmax(spectrum))
