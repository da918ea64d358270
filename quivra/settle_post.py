"""Settling and transfer of the first integrator's full and half steps.

The bench stops the clock after the step's ph1, so the step's ph2 lasts until the step has
settled and one run gives both the settling and the settled value. Settling is judged in the
window that a normal ph2 would give, from the rise of the step's ph2 for the width of the ph2
before it, so an incomplete transfer does not read as settled. The transfer error is taken
against the ideal step Cs1/Ci1 (vin - vdac) from the bench's own source voltages.
"""

import os
import sys

import numpy as np

from quivra import bitstream, post, settling, wrdata

TOLERANCE = 0.005
RATIO = 0.5          # cs1 / ci1, 3 pf over 6 pf
SPAN = 20e-9         # settled value: mean over the run's last 20 ns
DRIFT = 2e-4         # that tail may move at most 0.02% of the step
RECORDS = {"full": "int1_full.txt", "half": "int1_half.txt"}


def step_window(data, vdd):
    """Rise of the step's ph2 (its 50% rise after the decision falls) and the time at which a
    normal ph2 would fall, one width of the ph2 before the step after that rise."""
    time = data["time"]
    falls_d = bitstream.crossings(time, data["v(d)"], vdd / 2, False)
    if falls_d.size != 1:
        raise ValueError(f"the decision falls {falls_d.size} times, once expected")
    rises = bitstream.crossings(time, data["v(ph2)"], vdd / 2, True)
    falls = bitstream.crossings(time, data["v(ph2)"], vdd / 2, False)

    after = rises[rises > falls_d[0]]
    if after.size == 0:
        raise ValueError("no phase 2 after the decision")
    start = after[0]
    if np.any(falls > start):
        raise ValueError("phase 2 of the step ends, so the step's settled value is not in the record")

    before = rises[rises < falls_d[0]]
    if before.size == 0:
        raise ValueError("no phase 2 before the step")
    ends = falls[(falls > before[-1]) & (falls < start)]
    if ends.size == 0:
        raise ValueError("the phase 2 before the step does not end")
    return start, start + ends[0] - before[-1]


def ideal_step(data, start, vdd):
    """Cs1/Ci1 times the input sampled in the step's ph1 less the dac level of the step's ph2."""
    time = data["time"]
    ph1_falls = bitstream.crossings(time, data["v(ph1)"], vdd / 2, False)
    ph1_falls = ph1_falls[ph1_falls < start]
    if ph1_falls.size == 0:
        raise ValueError("no phase 1 before the step")
    sampled = ph1_falls[-1]
    vin = np.interp(sampled, time, data["v(vinp_s)"] - data["v(vinn_s)"])
    vref = np.interp(start, time, data["v(vrefp_s)"] - data["v(vrefn_s)"])
    decision = np.interp(start + 2e-9, time, data["v(d)"]) > vdd / 2
    vdac = vref if decision else -vref
    return RATIO * (vin - vdac)


def step_figures(data, vdd):
    """(settling time in s, settled step in V, ideal step in V) of one step."""
    start, end = step_window(data, vdd)
    time = data["time"]
    wave = data["v(v1p)"] - data["v(v1n)"]
    initial = np.interp(start, time, wave)
    ideal = ideal_step(data, start, vdd)
    final = settling.settled_value(time, wave, SPAN, ideal, DRIFT)
    settle = settling.settle_time(time, wave, start, end, TOLERANCE, final=final)
    return settle, final - initial, ideal


def figures(records, vdd):
    """Figures from {step: record} as dicts of columns."""
    values = {}
    steps = {}
    for name in ("full", "half"):
        settle, step, ideal = step_figures(records[name], vdd)
        values[f"settle_{name}_ns"] = settle * 1e9
        values[f"transfer_{name}_pct"] = (step - ideal) / ideal * 100
        steps[name] = step
    values["settle_ns"] = max(values["settle_full_ns"], values["settle_half_ns"])
    values["step_linearity_pct"] = (steps["full"] - 2 * steps["half"]) / (2 * steps["half"]) * 100
    return values


def read_records(folder, environment):
    vdd = float(environment["SIGNOFF_VDD"])
    records = {name: wrdata.read(os.path.join(folder, path)) for name, path in RECORDS.items()}
    return figures(records, vdd)


def main():
    # the records are two files in the run folder, so the folder itself is the record
    return post.main("int1_settle", "", read_records)


if __name__ == "__main__":
    sys.exit(main())
