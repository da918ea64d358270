"""Loop and mismatch tables of both OTAs from a run folder's loop-bench logs, as reStructuredText.

    python3 tools/ota_tables.py loop RUN ota1
    python3 tools/ota_tables.py mismatch RUN

RUN is a folder that signoff wrote (RUN/spec/ota1_loop/...). The tables in the OTA operating
points document are printed by this script.
"""

import os
import re
import sys

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
MODES = (0, 1)
SAMPLES = 8


class TableError(RuntimeError):
    pass


def printed(text, name):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if not found:
        raise TableError(f"no '{name} = value' in the log")
    return found[-1]


def number(text, name):
    value = printed(text, name)
    try:
        return float(value)
    except ValueError as error:
        raise TableError(f"'{name} = {value}' is not a number") from error


def saturated_device(text):
    found = re.findall(r"^sat_device\s*=?\s*(\S+)\s*$", text, re.MULTILINE)
    if not found:
        raise TableError("no sat_device in the log")
    return found[-1].split(".")[0]


def run_log(run, ota, corner, mode, sample=None):
    """The log of one run; signoff names the folder with or without a decimal mode."""
    suffix = f"_sample_{sample}" if sample else ""
    for name in (f"{corner}_mode_{mode}.0{suffix}", f"{corner}_mode_{mode}{suffix}"):
        path = os.path.join(run, "spec", f"{ota}_loop", name, "run.log")
        if os.path.exists(path):
            with open(path) as handle:
                return handle.read()
    raise TableError(f"no {ota}_loop log at {corner} mode {mode}{suffix} under {run}")


def table(header, rows):
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = " ".join("=" * width for width in widths)
    line = lambda cells: " ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule, *(line(row) for row in rows), rule])


def loop_rows(run, ota):
    rows = []
    for corner in CORNERS:
        for mode in MODES:
            text = run_log(run, ota, corner, mode)
            rows.append([
                corner, str(mode), f"{number(text, 'gain_db'):.1f}", f"{number(text, 'pm_deg'):.1f}",
                printed(text, "pm_phase"), f"{number(text, 'cm_pm_deg'):.1f}",
                f"{number(text, 'crossover_ph1_mhz'):.0f}", f"{number(text, 'crossover_ph2_mhz'):.0f}",
                f"{number(text, 'i2_ratio'):.3f}", f"{number(text, 'sat_margin_mv'):.0f}", saturated_device(text),
                f"{number(text, 'cg1_offset_mv'):.1f}", f"{number(text, 'cg2_offset_mv'):.1f}",
                f"{number(text, 'op_match_mv'):.1f}", f"{number(text, 'idd_ma'):.3f}",
            ])
    return rows


LOOP_HEADER = ["corner", "mode", "gain dB", "pm deg", "phase", "cm pm deg", "fc ph1 MHz", "fc ph2 MHz",
               "i2 ratio", "margin mV", "device", "cg1 mV", "cg2 mV", "op match mV", "idd mA"]


def mismatch_rows(run):
    rows = []
    for ota in ("ota1", "ota2"):
        for mode in MODES:
            for sample in range(1, SAMPLES + 1):
                text = run_log(run, ota, "tt", mode, sample)
                rows.append([
                    ota, str(mode), str(sample), f"{number(text, 'gain_db'):.1f}", f"{number(text, 'pm_deg'):.1f}",
                    f"{number(text, 'cm_pm_deg'):.1f}", f"{number(text, 'i2_ratio'):.3f}",
                    f"{number(text, 'sat_margin_mv'):.0f}", f"{number(text, 'cg1_offset_mv'):.1f}",
                    f"{number(text, 'cg2_offset_mv'):.1f}",
                ])
    return rows


MISMATCH_HEADER = ["ota", "mode", "sample", "gain dB", "pm deg", "cm pm deg", "i2 ratio", "margin mV",
                   "cg1 mV", "cg2 mV"]


def main(arguments):
    try:
        if len(arguments) == 3 and arguments[0] == "loop" and arguments[2] in ("ota1", "ota2"):
            print(table(LOOP_HEADER, loop_rows(arguments[1], arguments[2])))
        elif len(arguments) == 2 and arguments[0] == "mismatch":
            print(table(MISMATCH_HEADER, mismatch_rows(arguments[1])))
        else:
            print(__doc__.strip(), file=sys.stderr)
            return 2
    except TableError as error:
        print(f"ota_tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
