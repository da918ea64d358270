"""Figures of the sampler bench: SFDR of the held samples and terminal stress."""

import os
import sys

import numpy as np

from quivra import bitstream, spectrum, stress, wrdata

SAMPLES = 64
CELLS = ("quivra_sampler", "quivra_refswitch")


def held_samples(data, vdd):
    """Differential voltage across Cs1 where each ph1d falls, for the last 64 clocks.

    The top plate is open by then, so this is the charge that ph2 will transfer,
    before the reference switches add the DAC step.
    """
    time = data["time"]
    edges = bitstream.crossings(time, data["ph1d"], vdd / 2, False)
    if edges.size < SAMPLES + 1:
        raise ValueError(f"{edges.size} falling ph1d edges, {SAMPLES + 1} or more needed")
    edges = edges[-SAMPLES:]
    spacing = np.diff(edges)
    if np.ptp(spacing) > 0.01 * np.median(spacing):
        raise ValueError("the ph1d edges are not evenly spaced")

    across = (data["platep"] - data["topp"]) - (data["platen"] - data["topn"])
    return edges, np.interp(edges, time, across)


def devices(folder):
    """Devices of the sampler and reference switch instances, named as in the deck.

    A cell that the configuration does not list comes into the deck as an include
    named after it, so one missing from cells.spice is read from that file.
    """
    with open(os.path.join(folder, "cells.spice")) as handle:
        cells = stress.subcircuits(handle.read())
    with open(os.path.join(folder, "run.sp")) as handle:
        deck = handle.read()

    for line in deck.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            path = os.path.join(folder, words[1].strip("\"'"))
            name = os.path.basename(path).rsplit(".", 1)[0].lower()
            if name in CELLS and name not in cells:
                with open(path) as handle:
                    cells.update(stress.subcircuits(handle.read()))

    flat = []
    for cell in CELLS:
        found = stress.instances(deck, cell)
        if len(found) != 1:
            raise ValueError(f"the deck must hold exactly one {cell}, it holds {len(found)}")
        for instance, nodes in found.items():
            flat += stress.flatten(cells, cell, instance, nodes)
    return flat


def figures(folder, vdd):
    data = {name.lower(): wave for name, wave in wrdata.read(os.path.join(folder, "sampler.txt")).items()}
    edges, samples = held_samples(data, vdd)
    sfdr = spectrum.sfdr_db(samples, fundamental_bin=1)
    spur = spectrum.worst_spur_bin(samples, 1)

    ratio, device, pair, index = stress.worst(data, devices(folder), vdd)
    return {"sfdr_db": sfdr, "stress_ratio": ratio}, (spur, device, pair, data["time"][index])


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        values, (spur, device, pair, when) = figures(folder, vdd)
    except (OSError, KeyError, ValueError) as error:
        print(f"sampler: {error}", file=sys.stderr)
        return 1

    print(f"sampler: largest spur in bin {spur}; largest stress on {device} {pair} at {when * 1e9:.3f} ns")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
