"""Settling time of the first integrator's largest step."""

import sys

from quivra import bitstream, post, settling, wrdata

TOLERANCE = 0.005


def settle_ns(path, vdd):
    data = wrdata.read(path)
    time = data["time"]

    step_start = bitstream.crossings(time, data["v(d)"], vdd / 2, False)
    if step_start.size != 1:
        raise ValueError("the decision must fall exactly once")
    rises = bitstream.crossings(time, data["v(ph2)"], vdd / 2, True)
    falls = bitstream.crossings(time, data["v(ph2)"], vdd / 2, False)
    rises = rises[rises > step_start[0]]
    if rises.size == 0:
        raise ValueError("no phase 2 after the decision")
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise ValueError("phase 2 of the step never ends")

    # the window starts at the 50% point of ph2 and ends where ph2 falls
    differential = data["v(v1p)"] - data["v(v1n)"]
    return settling.settle_time(time, differential, rises[0], falls[0], TOLERANCE) * 1e9


def main():
    return post.main("int1_settle", "int1_settle.txt", lambda path, environment: {
        "settle_ns": settle_ns(path, float(environment["SIGNOFF_VDD"]))})


if __name__ == "__main__":
    sys.exit(main())
