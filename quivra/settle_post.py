"""Settling and transfer of the first integrator's full and half steps.

Each step's final value comes from a run of the same deck whose ph2 lasts until the step has
settled, so an incomplete transfer does not read as settled. The transfer error is taken
against the ideal step Cs1/Ci1 (vin - vdac) from the bench's own source voltages.
"""

import os
import sys

import numpy as np

from quivra import bitstream, post, settling, wrdata

TOLERANCE = 0.005
RATIO = 0.5          # cs1 / ci1, 3 pf over 6 pf
SPAN = 20e-9         # settled value: mean over the long run's last 20 ns
DRIFT = 2e-4         # that tail may move at most 0.02% of the step
RECORDS = {"full": ("int1_full.txt", "int1_full_long.txt"),
           "half": ("int1_half.txt", "int1_half_long.txt")}


def step_edges(data, vdd):
    """Start of the step's ph2 (its 50% rise after the decision falls) and its end, if it ends."""
    time = data["time"]
    falls_d = bitstream.crossings(time, data["v(d)"], vdd / 2, False)
    if falls_d.size != 1:
        raise ValueError(f"the decision falls {falls_d.size} times, once expected")
    rises = bitstream.crossings(time, data["v(ph2)"], vdd / 2, True)
    rises = rises[rises > falls_d[0]]
    if rises.size == 0:
        raise ValueError("no phase 2 after the decision")
    falls = bitstream.crossings(time, data["v(ph2)"], vdd / 2, False)
    falls = falls[falls > rises[0]]
    return rises[0], (falls[0] if falls.size else None)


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


def step_figures(short, long, vdd):
    """(settling time in s, settled step in V, ideal step in V) of one step."""
    start, end = step_edges(short, vdd)
    if end is None:
        raise ValueError("phase 2 of the step never ends in the normal run")
    long_start, long_end = step_edges(long, vdd)
    if long_end is not None:
        raise ValueError("phase 2 of the step ends in the long run")

    short_wave = short["v(v1p)"] - short["v(v1n)"]
    long_wave = long["v(v1p)"] - long["v(v1n)"]
    initial = np.interp(long_start, long["time"], long_wave)
    ideal = ideal_step(long, long_start, vdd)
    final = settling.settled_value(long["time"], long_wave, SPAN, ideal, DRIFT)
    settle = settling.settle_time(short["time"], short_wave, start, end, TOLERANCE, final=final)
    return settle, final - initial, ideal


def figures(records, vdd):
    """Figures from {step: (normal record, long record)} as dicts of columns."""
    values = {}
    steps = {}
    for name in ("full", "half"):
        short, long = records[name]
        settle, step, ideal = step_figures(short, long, vdd)
        values[f"settle_{name}_ns"] = settle * 1e9
        values[f"transfer_{name}_pct"] = (step - ideal) / ideal * 100
        steps[name] = step
    values["settle_ns"] = max(values["settle_full_ns"], values["settle_half_ns"])
    values["step_linearity_pct"] = (steps["full"] - 2 * steps["half"]) / (2 * steps["half"]) * 100
    return values


def read_records(folder, environment):
    vdd = float(environment["SIGNOFF_VDD"])
    records = {name: tuple(wrdata.read(os.path.join(folder, path)) for path in paths)
               for name, paths in RECORDS.items()}
    return figures(records, vdd)


def main():
    # the records are four files in the run folder, so the folder itself is the record
    return post.main("int1_settle", "", read_records)


if __name__ == "__main__":
    sys.exit(main())
