"""Terminal stress of the sampler bench by device, and how far its lines leave their rails."""

import argparse
import os
import sys

import numpy as np

from quivra import sampler_post, stress, wrdata

LINES = ("ph1", "ph1_b", "ph1d", "ph1d_b", "ph2", "ph2d", "ph2d_b", "d", "d_b")
INNER = (
    "xsampler.holdp", "xsampler.holdn", "xsampler.holdmidp", "xsampler.holdmidn",
    "xsampler.cbotp", "xsampler.cbotn", "xsampler.casp", "xsampler.casn",
    "xsampler.ngp", "xsampler.ngn", "xdac.lop_in", "xdac.lon_in", "xdac.hip_in", "xdac.hin_in",
)


def ranking(waves, devices, vdd):
    """Each device's largest pair as (ratio, device, pair, index), largest first."""
    if not devices:
        raise stress.StressError("no devices to rank")
    rows = [stress.worst(waves, [device], vdd) for device in devices]
    return sorted(rows, key=lambda row: -row[0])


def excursions(waves, nodes, high, low):
    """Largest rise above the high rail and fall below the low rail of each node, in volts."""
    for name in (high, low, *nodes):
        if name not in waves:
            raise stress.StressError(f"node {name} is not in the record")
    top = np.asarray(waves[high], dtype=float)
    bottom = np.asarray(waves[low], dtype=float)
    found = {}
    for node in nodes:
        wave = np.asarray(waves[node], dtype=float)
        if wave.shape != top.shape or wave.size == 0:
            raise stress.StressError(f"node {node} differs in length from the rails")
        found[node] = (float(np.max(wave - top)), float(np.max(bottom - wave)))
    return found


def report(folder, vdd, count):
    waves = {name.lower(): wave for name, wave in wrdata.read(os.path.join(folder, "sampler.txt")).items()}
    rows = ranking(waves, sampler_post.devices(folder), vdd)
    time = waves["time"]

    lines = [f"largest pairs of {len(rows)} devices at vdd = {vdd:g} V"]
    for ratio, device, pair, index in rows[:count]:
        lines.append(f"pair {device} {pair} {ratio:.4f} at {time[index] * 1e9:.3f} ns")

    # lines against the logic supply, the sampler's and mux nodes against the analog and logic supplies
    for node, (over, under) in excursions(waves, LINES, "vddd", "vssd").items():
        lines.append(f"line {node} over {over * 1e3:.1f} mV under {under * 1e3:.1f} mV")
    analog = [node for node in INNER if node.startswith("xsampler.")]
    for node, (over, under) in excursions(waves, analog, "vdda", "vssa").items():
        lines.append(f"node {node} over {over * 1e3:.1f} mV under {under * 1e3:.1f} mV")
    logic = [node for node in INNER if node.startswith("xdac.")]
    for node, (over, under) in excursions(waves, logic, "vddd", "vssd").items():
        lines.append(f"node {node} over {over * 1e3:.1f} mV under {under * 1e3:.1f} mV")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="a sampler bench's run folder, with sampler.txt, run.sp and cells.spice")
    parser.add_argument("vdd", type=float)
    parser.add_argument("--count", type=int, default=8)
    args = parser.parse_args(argv)
    try:
        lines = report(args.folder, args.vdd, args.count)
    except (OSError, ValueError) as error:
        print(f"stress_floor: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
