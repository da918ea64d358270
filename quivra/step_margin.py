"""Phase margin of an amplifier's loop from the overshoot of a small closed-loop step.

The damping comes from the percentage overshoot and the margin from the two-pole loop
that has that damping, PM = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)). The
relation is exact only for a loop of one integrator and one further pole.
"""

import math
import sys

import numpy as np

from quivra import bitstream, post, wrdata

RECORD = "step.txt"
COLUMNS = ("time", "vout", "vcmout", "vin", "vgate", "ph1", "ph2")
QUIET = 20e-9        # span before the first edge that gives the drift and the noise floor
GUARD = 0.5e-9       # kept clear of each edge
LEVEL_SPAN = 5e-9    # initial and final levels: means over this span
SETTLED = 0.005      # the last two spans before the next edge may differ by 0.5% of the step
FLOOR = 1e-5         # smallest overshoot that can be told from none
NOISE_FACTOR = 3     # an overshoot under 3 rms of the quiet span counts as none


class StepError(ValueError):
    pass


def damping(overshoot):
    """Damping ratio of a two-pole closed loop from its overshoot as a fraction of the step."""
    if not 0 < overshoot < 1:
        raise StepError(f"an overshoot of {overshoot:.4g} has no damping ratio")
    log = math.log(overshoot)
    return -log / math.sqrt(math.pi ** 2 + log ** 2)


def _crossover_ratio(zeta):
    return math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)


def phase_margin(zeta):
    """Phase margin in degrees of the two-pole loop whose closed loop has damping ratio zeta."""
    if zeta <= 0:
        raise StepError(f"damping ratio {zeta:.4g} is not positive")
    return math.degrees(math.atan(2 * zeta / _crossover_ratio(zeta)))


def crossover(zeta, peak_time):
    """Loop crossover in Hz of that loop, from the time of its step's peak."""
    if not 0 < zeta < 1 or peak_time <= 0:
        raise StepError("a crossover needs an underdamped step with a peak after its edge")
    natural = math.pi / (peak_time * math.sqrt(1 - zeta ** 2))
    return natural * _crossover_ratio(zeta) / (2 * math.pi)


def _mean(time, wave, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise StepError(f"fewer than three points between {start:.4g} and {stop:.4g} s")
    return float(np.mean(wave[inside]))


def _first_crossing(time, wave, level):
    index = np.nonzero(wave >= level)[0]
    if index.size == 0:
        raise StepError(f"the step never reaches {level:.2f} of its size")
    k = index[0]
    if k == 0:
        return time[0]
    fraction = (level - wave[k - 1]) / (wave[k] - wave[k - 1])
    return time[k - 1] + fraction * (time[k] - time[k - 1])


def _peak(time, wave):
    """Largest value, refined by a parabola through the largest sample and its neighbours."""
    k = int(np.argmax(wave))
    if k == 0 or k == wave.size - 1:
        return time[k], wave[k]
    t0, t1, t2 = time[k - 1:k + 2]
    y0, y1, y2 = wave[k - 1:k + 2]
    denominator = (t0 - t1) * (t0 - t2) * (t1 - t2)
    a = (t2 * (y1 - y0) + t1 * (y0 - y2) + t0 * (y2 - y1)) / denominator
    b = (t2 ** 2 * (y0 - y1) + t1 ** 2 * (y2 - y0) + t0 ** 2 * (y1 - y2)) / denominator
    if a >= 0:
        return time[k], wave[k]
    vertex = -b / (2 * a)
    if not t0 <= vertex <= t2:
        return time[k], wave[k]
    return vertex, y1 + (vertex - t1) * (a * (vertex + t1) + b)


def held_phase(record, start, vdd):
    """The phase held from start to the record's end: 1 or 2."""
    span = record["time"] >= start
    ph1 = record["ph1"][span]
    ph2 = record["ph2"][span]
    if np.all(ph1 > 0.9 * vdd) and np.all(ph2 < 0.1 * vdd):
        return 1
    if np.all(ph2 > 0.9 * vdd) and np.all(ph1 < 0.1 * vdd):
        return 2
    raise StepError("the steps do not fall inside one held phase")


def drive_edges(time, drive):
    """Times of the drive's rising and falling edges, exactly one of each, rising first."""
    low, high = float(np.min(drive)), float(np.max(drive))
    if high - low <= 0:
        raise StepError("the drive never moves")
    middle = (low + high) / 2
    rises = bitstream.crossings(time, drive, middle, True)
    falls = bitstream.crossings(time, drive, middle, False)
    if rises.size != 1 or falls.size != 1 or not rises[0] < falls[0]:
        raise StepError(f"the drive has {rises.size} rising and {falls.size} falling edges, "
                        "one of each expected, rising first")
    return rises[0], falls[0]


def edge_figures(time, wave, edge, stop, noise):
    """Overshoot, margin, rise time and crossover of the response to one edge.

    wave has its drift removed. The step runs from the mean over the span before the edge
    to the mean over the span before stop. The peak is sought after the response first
    reaches 90%, so a kick passed straight through at the edge is not taken for it. An
    overshoot below noise (in V) or FLOOR of the step counts as none, and the margin is
    then the bound that the floor gives.
    """
    initial = _mean(time, wave, edge - GUARD - LEVEL_SPAN, edge - GUARD)
    final = _mean(time, wave, stop - LEVEL_SPAN, stop)
    earlier = _mean(time, wave, stop - 2 * LEVEL_SPAN, stop - LEVEL_SPAN)
    step = final - initial
    if step == 0:
        raise StepError("no step after the edge")
    if abs(final - earlier) > SETTLED * abs(step):
        raise StepError(f"the step has not settled before the next edge "
                        f"({abs(final - earlier) / abs(step) * 100:.3g}% of the step in "
                        f"{LEVEL_SPAN * 1e9:.0f} ns)")

    floor = max(FLOOR, noise / abs(step))
    inside = (time > edge) & (time < stop)
    response_time = time[inside] - edge
    response = (wave[inside] - initial) / step
    reached = _first_crossing(response_time, response, 0.9)
    after = response_time >= reached
    peak_time, peak = _peak(response_time[after], response[after])
    overshoot = peak - 1
    values = {"step_mv": step * 1e3,
              "rise_ns": (reached - _first_crossing(response_time, response, 0.1)) * 1e9}
    if overshoot > floor:
        zeta = damping(overshoot)
        values.update(overshoot_pct=overshoot * 100, pm_deg=phase_margin(zeta), bound=0,
                      crossover_mhz=crossover(zeta, peak_time) / 1e6)
    else:
        values.update(overshoot_pct=max(overshoot, 0) * 100, pm_deg=phase_margin(damping(floor)),
                      bound=1, crossover_mhz=None)
    return values


def figures(record, vdd):
    """Figures of a record with the columns of COLUMNS, the drive up then down."""
    missing = [name for name in COLUMNS if name not in record]
    if missing:
        raise StepError(f"the record has no {', '.join(missing)}")
    time = record["time"]
    if np.any(np.diff(time) <= 0):
        raise StepError("the record's time does not increase")

    up, down = drive_edges(time, record["vgate"])
    if up - QUIET < time[0] or down + 2 * LEVEL_SPAN + GUARD > time[-1]:
        raise StepError("the record does not span the quiet time and both responses")
    phase = held_phase(record, up - QUIET, vdd)

    # drift and noise floor from a straight line through the quiet span
    quiet = (time >= up - QUIET) & (time <= up - GUARD)
    if np.count_nonzero(quiet) < 10:
        raise StepError("too few points before the first edge")
    slope, offset = np.polyfit(time[quiet], record["vout"][quiet], 1)
    residual = record["vout"][quiet] - (slope * time[quiet] + offset)
    noise = NOISE_FACTOR * float(np.std(residual))
    wave = record["vout"] - slope * time

    responses = {"up": edge_figures(time, wave, up, down - GUARD, noise),
                 "down": edge_figures(time, wave, down, time[-1], noise)}
    if np.sign(responses["up"]["step_mv"]) == np.sign(responses["down"]["step_mv"]):
        raise StepError("the output moves the same way at both edges")

    values = {}
    for name, response in responses.items():
        values[f"overshoot_{name}_pct"] = response["overshoot_pct"]
        values[f"pm_{name}_deg"] = response["pm_deg"]
    worst = min(responses, key=lambda name: responses[name]["pm_deg"])
    values["step_phase"] = phase
    values["step_mv"] = abs(responses["up"]["step_mv"])
    values["overshoot_pct"] = responses[worst]["overshoot_pct"]
    values["pm_step_deg"] = responses[worst]["pm_deg"]
    values["pm_step_bound"] = responses[worst]["bound"]
    values["rise_ns"] = responses[worst]["rise_ns"]
    if responses[worst]["crossover_mhz"] is not None:
        values["crossover_step_mhz"] = responses[worst]["crossover_mhz"]
    after = time >= up - GUARD
    values["input_peak_mv"] = 1e3 * float(np.max(np.abs(record["vin"][after] - record["vin"][quiet].mean())))
    values["drift_mv_per_us"] = slope * 1e-3
    values["cm_excursion_mv"] = 1e3 * float(np.ptp(record["vcmout"][time >= up - QUIET]))
    return values


def read_record(path, environment):
    vdd = float(environment["SIGNOFF_VDD"])
    values = figures(wrdata.read(path), vdd)
    if values["pm_step_bound"]:
        print(f"no overshoot above the record's floor, so the margin is at least "
              f"{values['pm_step_deg']:.1f} deg")
    return values


def main():
    return post.main("step_margin", RECORD, read_record)


if __name__ == "__main__":
    sys.exit(main())
