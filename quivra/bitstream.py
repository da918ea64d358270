"""Bitstream taken from the comparator output at each clock edge."""

import numpy as np


class BitstreamError(ValueError):
    pass


def crossings(time, wave, level, rising):
    """Interpolated times where wave crosses level in one direction."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.size < 2:
        raise BitstreamError("time and wave must be equal arrays of two or more points")

    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]

    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample_bits(time, clock, data, vdd, rising=False, after=0.0):
    """Logic value of data at each clock edge after a given time.

    The decision is taken on the clock edge that starts phase 2 (falling clk).
    A sample between 10% and 90% of the supply is undecided and fails.
    """
    edges = crossings(time, clock, vdd / 2, rising)
    edges = edges[edges > after]
    if edges.size == 0:
        raise BitstreamError("no clock edge after the start time")

    values = np.interp(edges, time, data)
    undecided = (values > 0.1 * vdd) & (values < 0.9 * vdd)
    if np.any(undecided):
        first = edges[np.argmax(undecided)]
        raise BitstreamError(f"data undecided at a clock edge ({first * 1e9:.2f} ns)")

    return edges, (values > vdd / 2).astype(int)


def mean(bits):
    """Mean of the bitstream as a fraction of full scale (1 maps to +1, 0 to -1)."""
    bits = np.asarray(bits)
    if bits.size == 0:
        raise BitstreamError("empty bitstream")
    return float(np.mean(2 * bits - 1))


def triangular_mean(bits):
    """Mean with triangular weights over the record, as a fraction of full scale."""
    bits = np.asarray(bits)
    if bits.size < 2:
        raise BitstreamError("a triangular mean needs two or more bits")
    weights = np.bartlett(bits.size + 2)[1:-1]
    return float(np.sum(weights * (2 * bits - 1)) / np.sum(weights))


def mean_error_pct(bits, expected):
    """Distance of the bitstream mean from the expected value, in percent of full scale."""
    return abs(mean(bits) - expected) * 100.0
