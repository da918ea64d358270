"""Average power delivered by the bench's supplies and references."""

import numpy as np


class PowerError(ValueError):
    pass


def average_power(time, pairs, start, end):
    """Mean of the sum of v*i over a window, where i flows out of each source.

    pairs is a list of (voltage, current) arrays on the time axis.
    """
    time = np.asarray(time, dtype=float)
    if not pairs:
        raise PowerError("no supply given")
    if not time[0] <= start < end <= time[-1]:
        raise PowerError("the window lies outside the record")

    total = np.zeros_like(time)
    for voltage, current in pairs:
        voltage = np.asarray(voltage, dtype=float)
        current = np.asarray(current, dtype=float)
        if voltage.shape != time.shape or current.shape != time.shape:
            raise PowerError("a supply waveform does not match the time axis")
        total += voltage * current

    grid = np.concatenate(([start], time[(time > start) & (time < end)], [end]))
    values = np.interp(grid, time, total)
    return float(np.trapezoid(values, grid) / (end - start))
