#!/usr/bin/env python3
"""Group sizes, route lengths and wire capacitance of the two OTAs' floorplans."""

import math
import os
import re
import sys

TECH = "sky130A/libs.tech/magic/sky130A.tech"
LAYERS = {"li": "allli locali", "met1": "allm1 metal1", "met2": "allm2 metal2", "met3": "allm3 metal3"}

# unit pitches as layout/sampler.py draws them: a 0.29 um contact strip beside each gate, 1.32 um of
# gate pad and metal pads per row, and each row's three tracks at the sampler's 2 um pitch
STRIP = 0.29
PADS = 1.32
TRACK_PITCH, TRACK_WIDTH = 2.0, 0.4
SINGLE = 1.395
MIM_EDGE, MIM_GAP = 0.28, 2.4
RES_HEAD, RES_SPACE = 2.3, 1.4
GAP = 3.0


def wire_rules(path=None):
    """Area (aF/um2), fringe (aF/um) and sidewall (aF, with its offset in um) of each routing layer."""
    path = path or os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), TECH)
    text = open(path).read()
    rules = {}
    for layer, types in LAYERS.items():
        found = {}
        for key in ("areacap", "perimeter", "sidewall"):
            match = re.search(rf"^\s*default{key}\s+{types}\s+([\d.]+)(?:\s+([\d.]+))?", text, re.M)
            if match is None:
                raise ValueError(f"{layer}: no default{key} in {path}")
            found[key] = match
        rules[layer] = {"area": float(found["areacap"][1]), "fringe": float(found["perimeter"][1]),
                        "side": float(found["sidewall"][1]), "offset": float(found["sidewall"][2] or 0)}
    return rules


def wire(rules, layer, length, width, gaps=(None, None)):
    """Capacitance in fF of a straight run to the substrate and to each parallel neighbour."""
    if layer not in rules:
        raise ValueError(f"no capacitance rules for layer {layer}")
    rule = rules[layer]
    ground, coupling = rule["area"] * width, []
    for gap in gaps:
        if gap is None:
            ground += rule["fringe"]
        else:
            # a neighbour shields part of the fringe, the share left fitted to Magic's own extraction
            ground += rule["fringe"] * 2 / math.pi * math.atan(gap / 2.7)
            coupling.append(rule["side"] / (gap + rule["offset"]) * length * 1e-3)
    return ground * length * 1e-3, coupling


def array(units, rows, w, l):
    """Shared-diffusion rows of identical units with a dummy at each end."""
    per_row = math.ceil(units / rows) + 2
    return per_row * (l + STRIP) + STRIP, rows * (w + PADS + 3 * TRACK_PITCH)


def singles(units, rows, w, l):
    per_row = math.ceil(units / rows)
    return per_row * (l + SINGLE), rows * (w + PADS + 2 * TRACK_PITCH)


def mims(side, units, rows):
    per_row = math.ceil(units / rows)
    return per_row * (side + MIM_EDGE + MIM_GAP), rows * (side + MIM_EDGE + MIM_GAP)


def resistors(l, units, w=0.69):
    return units * (w + RES_SPACE), l + 2 * RES_HEAD


def place(rows):
    """Rows of groups from the top, each row centred; returns the outline and each group's box."""
    width = max(sum(s[0] for _, s in row) + GAP * (len(row) - 1) for row in rows)
    boxes, y = {}, 0.0
    for row in rows:
        height = max(s[1] for _, s in row)
        x = (width - sum(s[0] for _, s in row) - GAP * (len(row) - 1)) / 2
        for name, (w, h) in row:
            boxes[name] = (x, y - (height + h) / 2, x + w, y - (height - h) / 2)
            x += w + GAP
        y -= height + GAP
    return (width, -y - GAP), boxes


def centre(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


def route(rules, boxes, net):
    """Length, capacitance to ground and to the partner net (fF): straps along the rows of each group
    that the net touches, met3 across and met2 down between group centres, and MIM bottom plates."""
    length, ground, coupling = {"met2": 0.0, "met3": 0.0}, 0.0, 0.0
    gaps = (TRACK_PITCH - TRACK_WIDTH,) * 2
    for name, straps, partner in net["straps"]:
        run = straps * (boxes[name][2] - boxes[name][0])
        g, (near, far) = wire(rules, "met2", run, TRACK_WIDTH, gaps)
        ground += g + far + (0 if partner else near)
        coupling += near if partner else 0
        length["met2"] += run
    for a, b in net["trunks"]:
        (xa, ya), (xb, yb) = centre(boxes[a]), centre(boxes[b])
        ground += wire(rules, "met3", abs(xb - xa), TRACK_WIDTH)[0]
        ground += wire(rules, "met2", abs(yb - ya), TRACK_WIDTH)[0]
        length["met3"] += abs(xb - xa)
        length["met2"] += abs(yb - ya)
    for side, units in net.get("plates", []):
        ground += mim_plate(rules, side, units)
    return length, ground, coupling


def mim_plate(rules, side, units):
    """Bottom plate (metal3) of MIM units to the substrate, in fF."""
    outer = side + MIM_EDGE
    return units * (rules["met3"]["area"] * outer ** 2 + rules["met3"]["fringe"] * 4 * outer) * 1e-3


def switches(count):
    return singles(count, 2, 2, 0.35)


def ota(tail, pair_fingers, loads, load_unit, stage, pload, diodes, cc, cc_units, rz, rz_w,
        cs1, cr1, cs2, cr2, copy_l, copy_units):
    """Rows from the top: pfet loads beside the tail mirror, the pair between the two second-stage
    halves and the Miller capacitors, the first-stage loads between the CMFB switches, the CMFB
    capacitors and resistors."""
    tail_rows, pload_rows, stage_rows = 2 + tail // 40, 2 + pload // 40, 2 + stage // 40
    load_rows = max(1, round(loads * (load_unit[1] + STRIP) / 50))
    rows = [
        [("pload_p", array(pload, pload_rows, 5, 1)), ("tail", array(tail, tail_rows, 2, 1)),
         ("pload_diode", array(diodes, 1, 5, 1)), ("pload_n", array(pload, pload_rows, 5, 1))],
        [("cc_p", mims(cc, cc_units, math.ceil(cc_units / 2))), ("rz_p", resistors(rz, 1, rz_w)),
         ("stage_p", array(stage, stage_rows, 1.45, 0.5)), ("pair", array(pair_fingers, 2, 10, 1)),
         ("stage_n", array(stage, stage_rows, 1.45, 0.5)), ("rz_n", resistors(rz, 1, rz_w)),
         ("cc_n", mims(cc, cc_units, math.ceil(cc_units / 2)))],
        [("cmfb1", switches(16)), ("copy_res", resistors(copy_l, copy_units)),
         ("loads", array(loads, load_rows, *load_unit)), ("cmfb2", switches(16))],
        [("cs1", mims(cs1, 2, 1)), ("cr1", mims(cr1, 2, 1)), ("gate_res", resistors(1.4, 2)),
         ("cs2", mims(cs2, 2, 1)), ("cr2", mims(cr2, 2, 1))],
    ]
    size, boxes = place(rows)

    # one side of each matched net; o1p and o1n share the pair's and the loads' rows
    nets = {
        "o1": {"straps": [("pair", 2, True), ("loads", load_rows, True), ("stage_p", stage_rows, False)],
               "trunks": [("pair", "loads"), ("pair", "stage_p"), ("stage_p", "rz_p"), ("loads", "cmfb1"),
                          ("loads", "cs1")]},
        "out": {"straps": [("pload_p", pload_rows, False), ("stage_p", stage_rows, False)],
                "trunks": [("pload_p", "stage_p"), ("stage_p", "cc_p"), ("stage_p", "cmfb2"),
                           ("cc_p", "cs2")]},
        "tail": {"straps": [("tail", tail_rows, False), ("pair", 2, False)], "trunks": [("tail", "pair")]},
        "z": {"straps": [], "trunks": [("rz_p", "cc_p")], "plates": [(cc, cc_units)]},
        "cm1": {"straps": [], "trunks": [("cs1", "gate_res"), ("cs1", "cmfb1")], "plates": [(cs1, 2)]},
        "cm2": {"straps": [], "trunks": [("cs2", "gate_res"), ("cs2", "cmfb2")], "plates": [(cs2, 2)]},
    }
    return size, boxes, nets


OTAS = {
    "quivra_ota1": dict(tail=78, pair_fingers=48, loads=72, load_unit=(1.5, 1), stage=65, pload=56, diodes=18,
                        cc=7, cc_units=10, rz=1.8, rz_w=1.41, cs1=6, cr1=4.5, cs2=8, cr2=5.5,
                        copy_l=8, copy_units=4),
    "quivra_ota2": dict(tail=28, pair_fingers=8, loads=20, load_unit=(1.5, 1), stage=19, pload=13, diodes=10,
                        cc=9.5, cc_units=1, rz=5, rz_w=0.69, cs1=3.5, cr1=2.5, cs2=5, cr2=3.5,
                        copy_l=14.5, copy_units=4),
}


def main():
    rules = wire_rules()
    for cell, plan in OTAS.items():
        (width, height), boxes, nets = ota(**plan)
        print(f"{cell}: {width:.1f} x {height:.1f} um")
        for name, (x0, y0, x1, y1) in boxes.items():
            print(f"  {name:12s} {x1 - x0:6.1f} x {y1 - y0:5.1f} um at ({x0:6.1f}, {y0:6.1f})")
        for net, spec in nets.items():
            length, ground, coupling = route(rules, boxes, spec)
            print(f"  route {net:5s} {length['met2']:6.1f} um met2, {length['met3']:6.1f} um met3, "
                  f"{ground:5.1f} fF to ground, {coupling:4.1f} fF to its partner")


if __name__ == "__main__":
    sys.exit(main())
