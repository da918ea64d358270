"""Settling time of a step to a fraction of its size, and the value a step settles to."""

import numpy as np


class SettlingError(ValueError):
    pass


def _check(time, wave):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.ndim != 1 or time.size < 3:
        raise SettlingError("time and wave must be equal arrays of three or more points")
    return time, wave


def settle_time(time, wave, start, end, tolerance, final=None):
    """Time from start until wave stays within tolerance of its final value.

    The step is the change from start to the final value, which is the wave's value at
    end unless given (the settled value from a longer run), and the tolerance is a
    fraction of it. Returns the time after start of the last sample outside the band,
    interpolated to the band edge. A wave still outside the band at end fails.
    """
    time, wave = _check(time, wave)
    if not time[0] <= start < end <= time[-1]:
        raise SettlingError("the window lies outside the record")

    initial = np.interp(start, time, wave)
    if final is None:
        final = np.interp(end, time, wave)
    step = final - initial
    if step == 0:
        raise SettlingError("no step in the window")
    band = abs(step) * tolerance

    inside = (time > start) & (time < end)
    window_time = np.concatenate(([start], time[inside], [end]))
    error = np.abs(np.concatenate(([initial], wave[inside], [np.interp(end, time, wave)])) - final)

    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == window_time.size - 1:
        raise SettlingError(f"still {error[-1] / abs(step):.2%} of the step away at the end of the window")

    # interpolate where the error enters the band for good
    e0, e1 = error[last], error[last + 1]
    t0, t1 = window_time[last], window_time[last + 1]
    crossing = t0 + (e0 - band) / (e0 - e1) * (t1 - t0)
    return float(crossing - start)


def settled_value(time, wave, span, step, drift):
    """Mean of the wave over its last span, if it moved less than drift times step over the span before.

    Used on a run whose phase is long enough for the step to settle fully. A tail that
    still moves fails, so an unsettled record never stands in for the final value.
    """
    time, wave = _check(time, wave)
    if not span > 0 or time[-1] - 2 * span < time[0]:
        raise SettlingError("the record is shorter than twice the span")
    if step == 0:
        raise SettlingError("no step to compare the drift with")
    last = time >= time[-1] - span
    moved = abs(wave[-1] - np.interp(time[-1] - span, time, wave))
    if moved > drift * abs(step):
        raise SettlingError(f"the tail moved {moved / abs(step):.3%} of the step over its last {span * 1e9:.3g} ns")
    return float(np.mean(wave[last]))
