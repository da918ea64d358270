"""Settling time of the first integrator's largest step."""

import os
import sys

from quivra import bitstream, settling, wrdata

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
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        value = settle_ns(os.path.join(folder, "int1_settle.txt"), float(os.environ["SIGNOFF_VDD"]))
    except (ValueError, KeyError) as error:
        print(f"int1_settle: {error}", file=sys.stderr)
        return 1
    print(f"settle_ns = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
