"""Figures of the whole-modulator mode change: clear timing, mode lines, common-mode recovery and
bitstream means."""

import sys

import numpy as np

from quivra import bitstream, post, wrdata
from quivra.mod_dc_post import EXPECTED_MEAN, column

MODE_LINES = ("v(xdut.bias_wide)", "v(xdut.resonator_on)")
STAGES = ("v1", "v2")
BAND = 0.03
FINAL_CLOCKS = 16


def only(times, what):
    if times.size != 1:
        raise ValueError(f"{what} {times.size} times, once expected")
    return float(times[0])


def window_bits(time, clock, dout, vdd, start, stop):
    """Bits read at the rising clk between start and stop."""
    edges, bits = bitstream.sample_bits(time, clock, dout, vdd, rising=True, after=start)
    return bits[edges < stop]


def common_mode(data, stage):
    return (column(data, f"v(xdut.{stage}p)") + column(data, f"v(xdut.{stage}n)")) / 2


def recovery(edges, samples, move, final, band=BAND):
    """Instant after which every clock sample stays within band of final.

    The crossing is interpolated between the last sample outside the band and the one after it.
    A last sample still outside gives None.
    """
    edges = np.asarray(edges, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if edges.size == 0 or edges.shape != samples.shape:
        raise ValueError("no clock samples between the bias move and the end of clear")

    outside = np.nonzero(np.abs(samples - final) > band)[0]
    if outside.size == 0:
        return move
    last = outside[-1]
    if last == edges.size - 1:
        return None
    target = final + np.sign(samples[last] - final) * band
    fraction = (target - samples[last]) / (samples[last + 1] - samples[last])
    return float(edges[last] + fraction * (edges[last + 1] - edges[last]))


def settling(time, wave, clock_rises, move, clear_start, clear_end):
    """Extremes in clear, and recovery from the bias move to the final value with its margin to the end of clear.

    The final value is the mean at the last clocks of the record, with the loop running in the new mode.
    """
    inner = (time > clear_start) & (time < clear_end)
    if not np.any(inner):
        raise ValueError("no record inside the clear")
    values = np.concatenate((np.interp([clear_start, clear_end], time, wave), wave[inner]))

    after = clock_rises[clock_rises > clear_end]
    if after.size < FINAL_CLOCKS:
        raise ValueError(f"only {after.size} clocks after the clear, {FINAL_CLOCKS} needed for the final value")
    final = float(np.mean(np.interp(after[-FINAL_CLOCKS:], time, wave)))

    edges = clock_rises[(clock_rises > move) & (clock_rises < clear_end)]
    samples = np.interp(edges, time, wave)
    recovered = recovery(edges, samples, move, final)
    instant = clear_end if recovered is None else recovered
    return {
        "clear_min_v": float(np.min(values)),
        "clear_max_v": float(np.max(values)),
        "clear_end_v": float(samples[-1]),
        "final_v": final,
        "recovery_ns": (instant - move) * 1e9,
        "margin_ns": (clear_end - instant) * 1e9,
        "recovered": 0 if recovered is None else 1,
    }


def figures(data, vdd):
    time = column(data, "time")
    clock = column(data, "v(clk)")
    dout = column(data, "v(dout)")
    ready = column(data, "v(ready)")
    mode = column(data, "v(mode)")
    clear = column(data, "v(xdut.clear_n)")
    level = vdd / 2

    ready_rises = bitstream.crossings(time, ready, level, True)
    if ready_rises.size != 2:
        raise ValueError(f"ready must rise once before the mode change and once after it, "
                         f"it rises {ready_rises.size} times")

    # the mode pin may rise with the supply, so only its move between the two rises of ready counts
    moves = [(instant, rising) for rising in (True, False)
             for instant in bitstream.crossings(time, mode, level, rising)
             if ready_rises[0] < instant < ready_rises[1]]
    if len(moves) != 1:
        raise ValueError(f"the mode pin moves {len(moves)} times between the rises of ready, once expected")
    switch, to_wide = moves[0]

    ready_fall = only(bitstream.crossings(time, ready, level, False), "ready falls")
    if not switch < ready_fall < ready_rises[1]:
        raise ValueError("ready does not fall between the mode change and its second rise")

    clear_falls = bitstream.crossings(time, clear, level, False)
    clear_rises = bitstream.crossings(time, clear, level, True)
    clear_start = only(clear_falls[clear_falls > switch], "clear_n falls after the mode change")
    clear_end = only(clear_rises[clear_rises > switch], "clear_n rises after the mode change")
    clock_rises = bitstream.crossings(time, clock, level, True)
    clear_clocks = int(np.count_nonzero((clock_rises > clear_start) & (clock_rises < clear_end)))

    # every move of a mode line after the first ready must fall inside the clear, with ready low
    line_moves = 0
    outside = 0
    for name in MODE_LINES:
        wave = column(data, name)
        for rising in (True, False):
            for instant in bitstream.crossings(time, wave, level, rising):
                if instant < ready_rises[0]:
                    continue
                line_moves += 1
                inside = (clear_start < instant < clear_end) and (ready_fall < instant < ready_rises[1])
                outside += 0 if inside else 1

    bias_moves = bitstream.crossings(time, column(data, "v(xdut.bias_wide)"), level, to_wide)
    bias_move = only(bias_moves[bias_moves > switch], "the bias select follows the mode pin")

    before = window_bits(time, clock, dout, vdd, ready_rises[0], ready_fall)
    after = window_bits(time, clock, dout, vdd, ready_rises[1], time[-1])
    narrow, wide = (before, after) if to_wide else (after, before)
    results = {
        "to_wide": 1 if to_wide else 0,
        "mode_to_ready_fall_ns": (ready_fall - switch) * 1e9,
        "mode_to_ready_rise_us": (ready_rises[1] - switch) * 1e6,
        "mode_to_clear_ns": (clear_start - switch) * 1e9,
        "clear_us": (clear_end - clear_start) * 1e6,
        "clear_clocks": clear_clocks,
        "mode_line_moves": line_moves,
        "mode_line_moves_outside_clear": outside,
        "bias_move_to_clear_end_ns": (clear_end - bias_move) * 1e9,
    }
    for stage in STAGES:
        wave = common_mode(data, stage)
        for name, value in settling(time, wave, clock_rises, bias_move, clear_start, clear_end).items():
            results[f"{stage}_cm_{name}"] = value
        differential = column(data, f"v(xdut.{stage}p)") - column(data, f"v(xdut.{stage}n)")
        results[f"{stage}_diff_clear_start_v"] = float(np.interp(clear_start, time, differential))
        results[f"{stage}_diff_clear_end_v"] = float(np.interp(clock_rises[clock_rises < clear_end][-1], time, differential))
    results.update({
        "narrow_clocks": narrow.size,
        "narrow_mean": bitstream.mean(narrow),
        "narrow_mean_error_pct": bitstream.mean_error_pct(narrow, EXPECTED_MEAN),
        "wide_clocks": wide.size,
        "wide_mean": bitstream.mean(wide),
        "wide_mean_error_pct": bitstream.mean_error_pct(wide, EXPECTED_MEAN),
    })
    return results


def main():
    return post.main("mode_switch", "mod_switch.txt", lambda path, environment: figures(
        wrdata.read(path), float(environment["SIGNOFF_VDD"])))


if __name__ == "__main__":
    sys.exit(main())
