"""Settling time of a step to a fraction of its size."""

import numpy as np


class SettlingError(ValueError):
    pass


def settle_time(time, wave, start, end, tolerance):
    """Time from start until wave stays within tolerance of its value at end.

    The step is the change from start to end, and the tolerance is a fraction
    of it. Returns the time after start of the last sample outside the band,
    interpolated to the band edge.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.size < 3:
        raise SettlingError("time and wave must be equal arrays of three or more points")
    if not time[0] <= start < end <= time[-1]:
        raise SettlingError("the window lies outside the record")

    initial = np.interp(start, time, wave)
    final = np.interp(end, time, wave)
    step = final - initial
    if step == 0:
        raise SettlingError("no step in the window")
    band = abs(step) * tolerance

    inside = (time > start) & (time < end)
    window_time = np.concatenate(([start], time[inside], [end]))
    error = np.abs(np.concatenate(([initial], wave[inside], [final])) - final)

    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == window_time.size - 1:
        raise SettlingError("wave outside the band at the end of the window")

    # interpolate where the error enters the band for good
    e0, e1 = error[last], error[last + 1]
    t0, t1 = window_time[last], window_time[last + 1]
    crossing = t0 + (e0 - band) / (e0 - e1) * (t1 - t0)
    return float(crossing - start)
