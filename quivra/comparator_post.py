"""Delay, hysteresis and offset figures of the comparator bench."""

import sys

from quivra import comparator, post, wrdata


def figures(path, vdd):
    data = wrdata.read(path)
    try:
        waves = [data[name] for name in ("time", "v(clk)", "v(v2p)", "v(v2n)", "v(dout)", "v(d_b)")]
    except KeyError as error:
        raise comparator.ComparatorError(f"{path}: column {error} missing") from error
    _, inputs, bits, delay = comparator.decisions(*waves, vdd)
    delay_min, delay_max = comparator.delay_range(inputs, bits, delay)
    after_positive, after_negative = comparator.trip_points(inputs, bits)
    resolution = comparator.trip_resolution(inputs, bits)

    # the trip points are printed as well, because the width alone hides the sign
    return {
        "delay_min_ns": delay_min * 1e9,
        "delay_max_ns": delay_max * 1e9,
        "hysteresis_mv": abs(after_negative - after_positive) * 1e3,
        "trip_resolution_mv": resolution * 1e3,
        "offset_mv": (after_positive + after_negative) / 2 * 1e3,
        "trip_after_positive_mv": after_positive * 1e3,
        "trip_after_negative_mv": after_negative * 1e3,
    }


def main():
    return post.main("comparator", "comparator.txt", lambda path, environment: figures(
        path, float(environment["SIGNOFF_VDD"])))


if __name__ == "__main__":
    sys.exit(main())
