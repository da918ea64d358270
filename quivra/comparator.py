"""Decision delay, trip points and hysteresis of the comparator from a clocked transient."""

import numpy as np

from quivra.bitstream import crossings

# a previous input at least this large counts as a strong decision
STRONG = 0.1
# inputs at most this large are steps of the trip point staircase
STAIRCASE = 0.05
# overdrives at or above this (in volts) count for the delay figures
SMALLEST_OVERDRIVE = 0.9e-3


class ComparatorError(ValueError):
    pass


def decisions(time, clock, v2p, v2n, dout, d_b, vdd):
    """One entry a rising clk edge that is followed by a falling one.

    The decision is read on the falling clk, as the output register takes it,
    and both outputs must be settled and complementary there. Returns the edge
    times, the differential input at each edge, the decisions (1 for dout
    high) and the delays from the edge to the vdd/2 crossings of dout and d_b,
    which are nan where the decision did not change.
    """
    time = np.asarray(time, dtype=float)
    waves = [np.asarray(wave, dtype=float) for wave in (clock, v2p, v2n, dout, d_b)]
    if time.ndim != 1 or time.size < 3 or any(wave.shape != time.shape for wave in waves):
        raise ComparatorError("time and waves must be equal arrays of three or more points")
    if not np.all(np.isfinite(time)) or not all(np.all(np.isfinite(wave)) for wave in waves):
        raise ComparatorError("non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise ComparatorError("time does not increase")
    if not vdd > 0:
        raise ComparatorError("supply must be positive")
    clock, v2p, v2n, dout, d_b = waves

    rises = crossings(time, clock, vdd / 2, True)
    falls = crossings(time, clock, vdd / 2, False)
    edges = []
    samples = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            edges.append(rise)
            samples.append(later[0])
    if len(edges) < 2:
        raise ComparatorError("fewer than two clock cycles")
    edges = np.array(edges)
    samples = np.array(samples)

    inputs = np.interp(edges, time, v2p - v2n)
    out = np.interp(samples, time, dout)
    out_b = np.interp(samples, time, d_b)
    low, high = 0.1 * vdd, 0.9 * vdd
    settled = ((out < low) & (out_b > high)) | ((out > high) & (out_b < low))
    if not np.all(settled):
        bad = samples[np.argmin(settled)]
        raise ComparatorError(f"outputs not settled and complementary at {bad * 1e9:.2f} ns")
    bits = (out > vdd / 2).astype(int)

    # crossings of each output inside each cycle
    ends = np.append(edges[1:], time[-1])
    delay = np.full((edges.size, 2), np.nan)
    for column, wave in enumerate((dout, d_b)):
        both = np.sort(np.concatenate((crossings(time, wave, vdd / 2, True),
                                       crossings(time, wave, vdd / 2, False))))
        for k in range(1, edges.size):
            inside = both[(both > edges[k]) & (both <= ends[k])]
            toggled = bits[k] != bits[k - 1]
            if inside.size != int(toggled):
                raise ComparatorError(
                    f"output crosses vdd/2 {inside.size} times in the cycle at {edges[k] * 1e9:.2f} ns")
            if toggled:
                if inside[0] > samples[k]:
                    raise ComparatorError(f"decision at {edges[k] * 1e9:.2f} ns later than the falling clk")
                delay[k, column] = inside[0] - edges[k]

    return edges, inputs, bits, delay


def delay_range(inputs, bits, delay):
    """Shortest and longest delay over toggling decisions of at least 1 mV.

    The shortest takes the earlier of the two outputs and the longest the
    later one. Both signs of the smallest and the largest overdrive must be
    present.
    """
    inputs = np.asarray(inputs, dtype=float)
    delay = np.asarray(delay, dtype=float)
    used = ~np.isnan(delay[:, 0]) & (np.abs(inputs) >= SMALLEST_OVERDRIVE)
    for sign in (1, -1):
        side = used & (np.sign(inputs) == sign)
        if not np.any(side & (np.abs(inputs) < 1.5e-3)):
            raise ComparatorError(f"no toggling decision at 1 mV with sign {sign:+d}")
        if not np.any(side & (np.abs(inputs) > 0.2)):
            raise ComparatorError(f"no toggling decision at 250 mV with sign {sign:+d}")
    first = np.min(delay[used], axis=1)
    last = np.max(delay[used], axis=1)
    return float(first.min()), float(last.max())


def trip_point(inputs, bits):
    """Input between the highest step decided low and the lowest decided high."""
    inputs = np.asarray(inputs, dtype=float)
    bits = np.asarray(bits)
    lows = inputs[bits == 0]
    highs = inputs[bits == 1]
    if lows.size == 0 or highs.size == 0:
        raise ComparatorError("trip point outside the staircase")
    if lows.max() >= highs.min():
        raise ComparatorError("decisions not monotonic in the input")
    return float((lows.max() + highs.min()) / 2)


def trip_gap(inputs, bits):
    """Staircase step that holds the trip point: lowest input decided high less highest decided low."""
    inputs = np.asarray(inputs, dtype=float)
    bits = np.asarray(bits)
    trip_point(inputs, bits)
    return float(inputs[bits == 1].min() - inputs[bits == 0].max())


def staircase_cycles(inputs, bits):
    """Masks of the staircase cycles that follow a strongly positive and a strongly negative decision."""
    inputs = np.asarray(inputs, dtype=float)
    bits = np.asarray(bits)
    previous = inputs[:-1]
    steps = np.abs(inputs[1:]) <= STAIRCASE
    after_positive = steps & (previous >= STRONG) & (bits[:-1] == 1)
    after_negative = steps & (previous <= -STRONG) & (bits[:-1] == 0)
    return after_positive, after_negative


def trip_points(inputs, bits):
    """Trip points after a strongly positive and after a strongly negative decision."""
    inputs = np.asarray(inputs, dtype=float)
    bits = np.asarray(bits)
    return tuple(trip_point(inputs[1:][chosen], bits[1:][chosen]) for chosen in staircase_cycles(inputs, bits))


def trip_resolution(inputs, bits):
    """The wider of the two staircase steps that hold the trip points.

    Each trip point is known only to within its step, so a hysteresis or offset smaller than
    this is not resolved.
    """
    inputs = np.asarray(inputs, dtype=float)
    bits = np.asarray(bits)
    return max(trip_gap(inputs[1:][chosen], bits[1:][chosen]) for chosen in staircase_cycles(inputs, bits))
