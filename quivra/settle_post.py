"""Settling of the first integrator's steps in int1_settle, under three reference sources.

The bench runs one block of 14 steps (and two idle clocks) four times. Blocks 0, 1 and 2 run on
the normal clock with the references and vcm from the benches' 25 ohm and 100 pF, from 10 ohm
alone and from 10 ohm with 100 pF. Block 3 runs the same steps with every ph2 lengthened to
50 ns, and the change of v1 over each of those long phases is the step's settled size. A step
of blocks 0 to 2 settles towards its own start plus that size, and its settling time is the
last exit from 0.5% of the step, from the 50% rise of ph2t, within its ph2t. A step still
outside the band when its ph2t begins to fall reads as the whole phase and is counted as
unsettled.

The resonator returns a charge in proportion to v2 in every ph2, and v2 does not follow the same
path in every block. Block 3's two idle clocks, with equal input and decision and different v2,
give that return per volt of v2, and each step's size is moved by it for the block's own v2.
"""

import os
import sys

import numpy as np

from quivra import bitstream, post, settling, wrdata

TOLERANCE = 0.005
RATIO = 0.5              # cs1 / ci1, 3 pf over 6 pf
VREF = 0.5               # vrefp - vrefn, the dac level
SETTLED = 40e-9          # settled value: mean over the 10 ns up to 40 ns into the long ph2,
SPAN = 10e-9             # over which v1 may move at most 0.02% of the step
DRIFT = 2e-4
IDLE_SCALE = 0.25        # an idle step's drift is judged against a quarter-scale step
RETURN_MAX = 0.02        # the resonator's return per volt of v2, cg1 / ci1 is about 0.0063
RECORD = "int1_steps.txt"

# (vin, d) of the 14 steps of a block, as the bench drives them
SEQUENCE = (
    (0.5, 0), (-0.5, 1), (-0.5, 1), (0.5, 0), (0.0, 0), (0.0, 1), (0.0, 1), (0.0, 0),
    (0.0, 0), (-0.5, 1), (0.0, 0), (0.0, 1), (0.5, 0), (0.0, 1),
)
BLOCK = 16
SOURCES = ("bench", "stiff", "stiff_decoupled")   # blocks 0, 1 and 2
STRETCHED = 3


def ideal_step(vin, decision):
    """Cs1/Ci1 times the sampled input less the dac level, -vref for a decision of 0."""
    return RATIO * (vin - (VREF if decision else -VREF))


def phases(data, vdd):
    """{cycle: (rise, fall)} of ph2t, the cycle being the bench's counter u at the rise.

    A phase starts at the 50% rise and ends where ph2t begins to fall (its 90% point), before
    the transfer switches' own charge moves v1. The last phase of the record may still be high
    at its end, and then ends there."""
    time = data["time"]
    rises = bitstream.crossings(time, data["v(ph2t)"], vdd / 2, True)
    falls = bitstream.crossings(time, data["v(ph2t)"], 0.9 * vdd, False)
    found = {}
    for rise in rises:
        cycle = int(np.floor(np.interp(rise, time, data["v(u)"])))
        later = falls[falls > rise]
        fall = later[0] if later.size else time[-1]
        if cycle in found:
            raise ValueError(f"ph2t rises twice in cycle {cycle}")
        found[cycle] = (rise, fall)
    return found


def check_drive(data, rise, vin, decision, vdd, where):
    """The bench's input and decision at the step's ph2t rise must be the sequence's."""
    time = data["time"]
    driven = np.interp(rise, time, data["v(vin)"])
    level = np.interp(rise, time, data["v(d)"])
    if abs(driven - vin) > 1e-3:
        raise ValueError(f"{where}: input {driven:.4g} V where the sequence gives {vin:g} V")
    if (level > vdd / 2) != bool(decision):
        raise ValueError(f"{where}: decision {level:.3g} V where the sequence gives {decision}")


def settled_step(time, wave, rise, fall, scale):
    """Change of v1 over a long ph2, from its rise to the mean over SPAN ending SETTLED after it."""
    end = rise + SETTLED
    if fall < end:
        raise ValueError(f"a lengthened ph2t lasts {(fall - rise) * 1e9:.3g} ns, less than {SETTLED * 1e9:.3g} ns")
    inside = (time >= rise) & (time <= end)
    final = settling.settled_value(time[inside], wave[inside], SPAN, scale, DRIFT)
    return final - np.interp(rise, time, wave)


def settled_sizes(data, found, vdd):
    """Block 3's settled size and v2 of each step, and the resonator's return per volt of v2."""
    time = data["time"]
    wave = data["v(v1p)"] - data["v(v1n)"]
    v2 = data["v(v2p)"] - data["v(v2n)"]
    first = STRETCHED * BLOCK
    for cycle in range(first, first + BLOCK):
        if cycle not in found:
            raise ValueError(f"no ph2t in clock {cycle - first + 1} of the lengthened block")

    idle = []
    for cycle in (first + len(SEQUENCE), first + len(SEQUENCE) + 1):
        rise, fall = found[cycle]
        check_drive(data, rise, 0.5, 1, vdd, f"lengthened block, idle clock {cycle - first + 1}")
        idle.append((settled_step(time, wave, rise, fall, IDLE_SCALE), np.interp(rise, time, v2)))
    if abs(idle[0][1] - idle[1][1]) < 0.1:
        raise ValueError("v2 moves less than 0.1 V between the idle clocks, so the resonator's return is not measured")
    per_volt = (idle[0][0] - idle[1][0]) / (idle[0][1] - idle[1][1])
    if abs(per_volt) > RETURN_MAX:
        raise ValueError(f"the resonator's return reads {per_volt:.4g} per volt of v2, over {RETURN_MAX}")

    sizes = []
    for index, (vin, decision) in enumerate(SEQUENCE):
        rise, fall = found[first + index]
        check_drive(data, rise, vin, decision, vdd, f"lengthened block, step {index + 1}")
        ideal = ideal_step(vin, decision)
        size = settled_step(time, wave, rise, fall, ideal)
        if np.sign(size) != np.sign(ideal) or not 0.8 < size / ideal < 1.2:
            raise ValueError(f"lengthened block, step {index + 1}: settled step {size:.4g} V "
                             f"against {ideal:.4g} V from the input and decision")
        sizes.append((size, ideal, rise, np.interp(rise, time, v2)))
    return sizes, per_volt


def step_settling(time, wave, rise, fall, size):
    """(settling time, error at the fall as a fraction of the step, settled) of one step."""
    initial = np.interp(rise, time, wave)
    final = initial + size
    left = (np.interp(fall, time, wave) - final) / size
    if abs(left) > TOLERANCE:
        return fall - rise, left, False
    return settling.settle_time(time, wave, rise, fall, TOLERANCE, final=final), left, True


def block_steps(data, vdd):
    """(block, step index, rise, fall, settled size) of every step of blocks 0 to 2, each size
    moved by the resonator's return for the block's own v2, with the return per volt."""
    time = data["time"]
    v2 = data["v(v2p)"] - data["v(v2n)"]
    found = phases(data, vdd)
    sizes, per_volt = settled_sizes(data, found, vdd)
    steps = []
    for block in range(len(SOURCES)):
        for index, (vin, decision) in enumerate(SEQUENCE):
            cycle = block * BLOCK + index
            if cycle not in found:
                raise ValueError(f"no ph2t in step {index + 1} of block {block}")
            rise, fall = found[cycle]
            check_drive(data, rise, vin, decision, vdd, f"block {block}, step {index + 1}")
            size, _, _, v2_stretched = sizes[index]
            moved = per_volt * (np.interp(rise, time, v2) - v2_stretched)
            steps.append((block, index, rise, fall, size + moved))
    return steps, sizes, per_volt


def figures(data, vdd):
    time = data["time"]
    wave = data["v(v1p)"] - data["v(v1n)"]
    steps, sizes, per_volt = block_steps(data, vdd)

    values = {f"settle_{source}_ns": 0.0 for source in SOURCES}
    worst = (-1.0, 0, 0)
    left_worst = 0.0
    moved_most = 0.0
    unsettled = 0
    widths = []
    for block, index, rise, fall, size in steps:
        settle, left, done = step_settling(time, wave, rise, fall, size)
        name = f"settle_{SOURCES[block]}_ns"
        values[name] = max(values[name], settle * 1e9)
        unsettled += not done
        if settle > worst[0]:
            worst = (settle, block, index + 1)
        left_worst = max(left_worst, abs(left))
        moved_most = max(moved_most, abs(size - sizes[index][0]))
        widths.append(fall - rise)

    # the same steps from a settled start with recovered references, in a normal ph2's width
    width = float(np.median(widths))
    rested = 0.0
    for size, ideal, rise, _ in sizes:
        final = np.interp(rise, time, wave) + size
        rested = max(rested, settling.settle_time(time, wave, rise, rise + width, TOLERANCE, final=final))

    values["settle_ns"] = max(values[f"settle_{source}_ns"] for source in SOURCES)
    values["settle_rested_ns"] = rested * 1e9
    values["worst_block"] = worst[1]
    values["worst_step"] = worst[2]
    values["unsettled_steps"] = unsettled
    values["error_at_ph2_end_pct"] = left_worst * 100
    # settled step against the ideal, with the resonator's return taken out
    values["transfer_pct"] = max(abs((size - per_volt * v2_at) / ideal - 1) for size, ideal, _, v2_at in sizes) * 100
    values["ph2t_ns"] = width * 1e9
    values["resonator_return_per_v"] = per_volt
    values["resonator_moves_mv"] = moved_most * 1e3
    return values


def read_record(path, environment):
    vdd = float(environment["SIGNOFF_VDD"])
    return figures(wrdata.read(path), vdd)


def main():
    return post.main("int1_settle", RECORD, read_record)


if __name__ == "__main__":
    sys.exit(main())
