"""Per-clock trace of the bias lines and both otas' cmfb levels through the clear of a mode change."""

import argparse
import os
import sys

import numpy as np

from quivra import bitstream, wrdata
from quivra.mod_dc_post import column

# each bias line's name in the trace and its node in the modulator
BIAS_LINES = {
    "vb1_tail": "ib1",
    "vb1_rep": "xint1.xota.vb1_rep",
    "vb1_load": "xint1.xota.vb1_load",
    "vb1_pload": "xint1.xota.vb1_pload",
    "vcmi": "vcmi",
    "vb2_rep": "xint2.xota.vb2_rep",
    "vb2_load": "xint2.xota.vb2_load",
    "vb2_pload": "xint2.xota.vb2_pload",
}

# each cmfb: the sensed output pair, the sense node, and the reference capacitor's two plates with
# the square capacitor sides of Cs and Cr in um
CMFBS = {
    "ota1_stage1": ("xint1.xota.o1", "xint1.xota.cm1", "xint1.xota.r1p", 6.0, 4.5),
    "ota1_stage2": ("v1", "xint1.xota.cm2", "xint1.xota.r2p", 8.0, 5.5),
    "ota2_stage1": ("xint2.xota.o1", "xint2.xota.cm1", "xint2.xota.r1p", 3.5, 2.5),
    "ota2_stage2": ("v2", "xint2.xota.cm2", "xint2.xota.r2p", 5.0, 3.5),
}
DECAY_FLOOR = 0.01
BEFORE_CLOCKS = 3


class TraceError(ValueError):
    pass


def node(data, name):
    return column(data, f"v(xdut.{name})")


def decay_per_clock(errors, floor=DECAY_FLOOR):
    """Median ratio of successive errors, over steps whose earlier error exceeds floor and keeps its sign."""
    errors = np.asarray(errors, dtype=float)
    earlier, later = errors[:-1], errors[1:]
    usable = (np.abs(earlier) > floor) & (np.sign(earlier) == np.sign(later))
    if np.count_nonzero(usable) < 3:
        raise TraceError(f"only {np.count_nonzero(usable)} clocks with an error above {floor * 1e3:.0f} mV")
    return float(np.median(later[usable] / earlier[usable])), int(np.count_nonzero(usable))


def reference_share(sense_side, reference_side):
    """Fraction of the stored shift's error that one refresh removes, Cr/(Cs + Cr), by area."""
    return reference_side ** 2 / (sense_side ** 2 + reference_side ** 2)


def trace(data, vdd):
    time = column(data, "time")
    clock = column(data, "v(clk)")
    level = vdd / 2
    clear = node(data, "clear_n")
    bias = node(data, "bias_wide")

    clear_falls = bitstream.crossings(time, clear, level, False)
    if clear_falls.size == 0:
        raise TraceError("clear_n never falls")
    clear_start = float(clear_falls[-1])
    bias_moves = np.concatenate([bitstream.crossings(time, bias, level, rising) for rising in (True, False)])
    bias_moves = bias_moves[bias_moves > clear_start]
    clear_rises = bitstream.crossings(time, clear, level, True)
    if bias_moves.size != 1 or not np.any(clear_rises > bias_moves[0]):
        raise TraceError(f"the last clear holds {bias_moves.size} bias moves and must hold one, then end")
    move = float(bias_moves[0])
    clear_end = float(clear_rises[clear_rises > move][0])

    # the shift on Cs is read at the end of ph2 (rising clk) and the level on Cr at the end of ph1
    rises = bitstream.crossings(time, clock, level, True)
    falls = bitstream.crossings(time, clock, level, False)
    period = float(np.median(np.diff(rises[rises > move])))
    edges = rises[(rises > move - BEFORE_CLOCKS * period) & (rises < clear_end)]
    ph1_ends = np.array([falls[falls < edge][-1] for edge in edges])

    table = {"t_ns": (edges - move) * 1e9}
    for line, path in BIAS_LINES.items():
        table[line] = np.interp(edges, time, node(data, path))
    for stage in ("xint1.xota", "xint2.xota"):
        table[f"{stage}.tail"] = np.interp(edges, time, node(data, f"{stage}.tail"))
        for gate in ("cg1", "cg2"):
            table[f"{stage}.{gate}"] = np.interp(edges, time, node(data, f"{stage}.{gate}"))

    figures = {"bias_move_ns": move * 1e9, "clear_end_ns": clear_end * 1e9, "period_ns": period * 1e9}
    first = edges < move
    for line in BIAS_LINES:
        figures[f"{line}_step_mv"] = (table[line][-1] - np.mean(table[line][first])) * 1e3

    for name, (output, sense, plates, sense_side, reference_side) in CMFBS.items():
        common = (node(data, f"{output}p") + node(data, f"{output}n")) / 2
        output_level = np.interp(edges, time, common)
        shift = output_level - np.interp(edges, time, node(data, sense))
        stored = np.interp(ph1_ends, time, node(data, f"{plates}a") - node(data, f"{plates}b"))
        table[f"{name}.cm"] = output_level
        table[f"{name}.shift"] = shift
        table[f"{name}.cr"] = stored

        after = edges > move
        figures[f"{name}_cm_before_v"] = float(np.mean(output_level[first]))
        figures[f"{name}_cm_extreme_v"] = float(output_level[after][np.argmax(np.abs(output_level[after] - output_level[-1]))])
        figures[f"{name}_cm_end_v"] = float(output_level[-1])
        figures[f"{name}_shift_step_mv"] = (shift[-1] - np.mean(shift[first])) * 1e3
        figures[f"{name}_cr_step_mv"] = (stored[-1] - np.mean(stored[first])) * 1e3
        figures[f"{name}_reference_share"] = reference_share(sense_side, reference_side)
        try:
            ratio, count = decay_per_clock(shift[after] - shift[-1])
            figures[f"{name}_shift_decay_per_clock"] = ratio
            figures[f"{name}_shift_decay_clocks"] = count
        except TraceError as error:
            print(f"{name}: no decay ratio: {error}", file=sys.stderr)
    return table, figures


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="mode_switch_trace")
    parser.add_argument("folder", help="a mode_switch run folder holding mod_switch.txt")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--columns", default="", help="table columns to print, with commas between them")
    options = parser.parse_args(arguments)

    try:
        table, figures = trace(wrdata.read(os.path.join(options.folder, "mod_switch.txt")), options.vdd)
    except (OSError, KeyError, ValueError) as error:
        print(f"mode_switch_trace: {error}", file=sys.stderr)
        return 1

    columns = ["t_ns"] + [name for name in options.columns.split(",") if name]
    missing = [name for name in columns if name not in table]
    if missing:
        print(f"mode_switch_trace: no column {', '.join(missing)}; there are {', '.join(table)}", file=sys.stderr)
        return 1
    print(" ".join(f"{name:>18}" for name in columns))
    for row in zip(*(table[name] for name in columns)):
        print(" ".join(f"{value:18.4f}" for value in row))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
