"""Figures of the first integrator cleared from saturation: differential and common mode through the clear."""

import sys

import numpy as np

from quivra import bitstream, post, wrdata
from quivra.mod_dc_post import column
from quivra.mod_switch_post import recovery

SHORT_CLEAR_CLOCKS = 2
FINAL_CLOCKS = 8
DIFFERENTIAL_BAND = 0.01


def figures(data, vdd):
    time = column(data, "time")
    clock = column(data, "v(clk)")
    clear = column(data, "v(clear_n)")
    plus = column(data, "v(v1p)")
    minus = column(data, "v(v1n)")
    level = vdd / 2

    # the last fall of clear_n starts the clear under test, the start-up clear comes before it
    falls = bitstream.crossings(time, clear, level, False)
    rises = bitstream.crossings(time, clear, level, True)
    if falls.size == 0:
        raise ValueError("clear_n never falls")
    start = float(falls[-1])
    ends = rises[rises > start]
    if ends.size != 1:
        raise ValueError(f"clear_n rises {ends.size} times after the last clear starts, once expected")
    end = float(ends[0])

    edges = bitstream.crossings(time, clock, level, True)
    edges = edges[(edges > start) & (edges < end)]
    if edges.size < FINAL_CLOCKS + SHORT_CLEAR_CLOCKS:
        raise ValueError(f"only {edges.size} clocks in the clear")

    vcmi = column(data, "v(vcmi)")
    first_stage = column(data, "v(xint1.xota.o1p)") - column(data, "v(xint1.xota.o1n)")
    differential = plus - minus
    common = (plus + minus) / 2
    samples = np.interp(edges, time, common)
    final = float(np.mean(samples[-FINAL_CLOCKS:]))
    recovered = recovery(edges, samples, start, final)
    instant = end if recovered is None else recovered

    inside = (time > start) & (time < end)
    short = edges[SHORT_CLEAR_CLOCKS - 1]
    differential_samples = np.interp(edges, time, differential)
    outside = np.nonzero(np.abs(differential_samples) > DIFFERENTIAL_BAND)[0]
    differential_settled = start if outside.size == 0 else (
        end if outside[-1] == edges.size - 1 else edges[outside[-1] + 1])
    return {
        "clear_clocks": edges.size,
        "v1_diff_start_v": float(np.interp(start, time, differential)),
        "v1_diff_after_short_clear_v": float(np.interp(short, time, differential)),
        "v1_diff_clear_end_v": float(differential_samples[-1]),
        "v1_diff_within_10mv_ns": (differential_settled - start) * 1e9,
        "v1_cm_start_v": float(np.interp(start, time, common)),
        "v1_cm_after_short_clear_v": float(np.interp(short, time, common)),
        "v1_cm_clear_min_v": float(np.min(common[inside])),
        "v1_cm_clear_max_v": float(np.max(common[inside])),
        "v1_cm_final_v": final,
        "v1_cm_recovery_ns": (instant - start) * 1e9,
        "v1_cm_recovery_clocks": (instant - start) / float(np.median(np.diff(edges))),
        "v1_cm_recovered": 0 if recovered is None else 1,
        "o1_diff_clear_max_v": float(np.max(np.abs(first_stage[inside]))),
        "vcmi_start_v": float(np.interp(start, time, vcmi)),
        "vcmi_clear_min_v": float(np.min(vcmi[inside])),
        "vcmi_clear_max_v": float(np.max(vcmi[inside])),
    }


def main():
    return post.main("int1_clear", "int1_clear.txt", lambda path, environment: figures(
        wrdata.read(path), float(environment["SIGNOFF_VDD"])))


if __name__ == "__main__":
    sys.exit(main())
