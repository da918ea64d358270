"""Datasheet plots from the run folders of one sign-off run."""

import argparse
import os
import re
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from quivra import bitstream, mod_dc_post, mod_switch_post, model_run, settle_post, sndr, wrdata  # noqa: E402

SCRIPT = "tools/plots.py"
DPI = 80
LIMITS = os.path.join(ROOT, "signoff", "quivra.limits.toml")
MODES = {"narrow": 0, "wide": 1}
WORK = os.path.join("build", "plots")


class PlotError(RuntimeError):
    pass


def pyplot():
    # imported only once the records are read, so a missing run fails without matplotlib
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot

    return matplotlib.pyplot


def sndr_minimum(name):
    with open(LIMITS, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return float(next(row["min"] for row in rows if row["name"] == f"sndr_{name}"))


def footer(figure, label):
    figure.text(0.995, 0.005, f"{SCRIPT}, run {label}", ha="right", va="bottom", fontsize=6, color="0.4")


def need_folder(folder):
    if not os.path.isdir(folder):
        raise PlotError(f"no run folder {folder}")
    return os.path.basename(os.path.normpath(folder))


def read_record(path):
    if not os.path.isfile(path):
        raise PlotError(f"no record {path}")
    return wrdata.read(path)


# model tables

def logged_table(folder, name):
    """Per-level SNDR table of one mode from the model bench's log, or None if it has none."""
    for log in ("command.log", "run.log"):
        path = os.path.join(folder, log)
        if not os.path.isfile(path):
            continue
        with open(path, errors="replace") as handle:
            text = handle.read()
        block = re.search(rf"^model, {name} mode,.*?$(.*?)^sndr_{name}_db", text, re.MULTILINE | re.DOTALL)
        if not block:
            continue
        rows = re.findall(r"^\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s*$", block.group(1), re.MULTILINE)
        if rows:
            return [(float(level), float(value)) for level, value in rows]
    return None


def model_params(folder, name):
    path = os.path.join(folder, f"params_{name}.txt")
    if not os.path.isfile(path):
        raise PlotError(f"no model parameters {path}")
    return model_run.read_params(path)


def sndr_table(folder, name, work):
    """(table, parameters) of one mode, the table from the log or from a new model run."""
    params = model_params(folder, name)
    table = logged_table(folder, name)
    if table is None:
        corner = os.path.basename(os.path.normpath(folder))
        result = model_run.peak_sndr(params, os.path.join(work, f"sndr_{corner}_{name}"))
        table = result["table"]
    return table, params


# kinds

def plot_sndr(folder, label, options):
    corner = need_folder(folder)
    tables = {name: sndr_table(folder, name, options.work)[0] for name in MODES}

    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6.4, 4.2))
    for (name, table), color in zip(tables.items(), ("C0", "C1")):
        levels, values = zip(*table)
        peak_level, peak_value = sndr.peak(levels, values)
        axis.plot(levels, values, "o-", ms=3, lw=1, color=color,
                  label=f"{name} mode, peak {peak_value:.1f} dB at {peak_level:.1f} dBFS")
        minimum = sndr_minimum(name)
        axis.axhline(minimum, color=color, ls="--", lw=0.8)
        axis.text(-11.9, minimum + 0.4, f"{name} minimum {minimum:g} dB", color=color, fontsize=7)
    axis.set_xlabel("input level (dBFS)")
    axis.set_ylabel("SNDR (dB)")
    axis.set_xlim(-12.2, -0.8)
    axis.grid(alpha=0.3)
    axis.legend(loc="center right", fontsize=7)
    axis.set_title(f"Model peak SNDR against input level, {corner}", fontsize=9)
    figure.text(0.01, 0.005, "Thermal noise is a .noise estimate.", fontsize=6, va="bottom")
    footer(figure, label)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return figure


def plot_spectrum(folder, label, options):
    corner = need_folder(folder)
    name = options.mode
    table, params = sndr_table(folder, name, options.work)
    level, _ = sndr.peak(*zip(*table))

    frequency_bin = model_run.tone_bin(params)
    record = model_run.RECORD
    stimulus = {"kind": "sine", "amplitude_dbfs": level, "bin": frequency_bin,
                "points": model_run.WARMUP + record, "record": record}
    bits = model_run.simulate(params, os.path.join(options.work, f"spectrum_{corner}_{name}"), stimulus)
    samples = sndr.levels_from_bits(bits[model_run.WARMUP:])
    value = sndr.sndr_db(samples, frequency_bin, params["osr"])

    # a full-scale coherent tone peaks at N/4 under a Hann window
    power = sndr.spectrum_power(samples)
    dbfs = 10 * np.log10(np.maximum(power, 1e-30) / (record / 4) ** 2)
    frequency = np.arange(power.size) * params["fclk_hz"] / record
    edge = params["fclk_hz"] / (2 * params["osr"])

    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6.4, 4.2))
    axis.semilogx(frequency[1:], dbfs[1:], lw=0.4)
    axis.axvline(edge, color="k", ls="--", lw=0.8)
    axis.text(edge * 1.05, -20, f"band edge {edge / 1e3:.0f} kHz", fontsize=7)
    axis.set_xlim(frequency[1], frequency[-1])
    axis.set_ylim(-140, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBFS")
    axis.grid(alpha=0.3, which="both", lw=0.4)
    axis.set_title(f"Model output spectrum, {name} mode, {corner}, {level:.1f} dBFS tone at "
                   f"{frequency_bin * params['fclk_hz'] / record / 1e3:.1f} kHz, SNDR {value:.1f} dB", fontsize=8)
    figure.text(0.01, 0.005, f"{record} clocks, Hann window. Thermal noise is a .noise estimate.",
                fontsize=6, va="bottom")
    footer(figure, label)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return figure


def plot_settle(folder, label, options):
    corner = need_folder(folder)
    data = read_record(os.path.join(folder, settle_post.RECORD))
    vdd = float(np.max(data["v(ph2t)"]))
    steps, _, _ = settle_post.block_steps(data, vdd)
    time = data["time"]
    wave = data["v(v1p)"] - data["v(v1n)"]
    titles = {"bench": "25 ohm with 100 pF", "stiff": "10 ohm", "stiff_decoupled": "10 ohm with 100 pF"}

    plt = pyplot()
    figure, axes = plt.subplots(3, 1, figsize=(6.4, 7.2), sharex=True)
    for block, axis in enumerate(axes):
        slowest = 0.0
        for _, index, rise, fall, size in (step for step in steps if step[0] == block):
            final = np.interp(rise, time, wave) + size
            shown = (time >= rise) & (time <= fall)
            error = (wave[shown] - final) / abs(size) * 100
            axis.plot((time[shown] - rise) * 1e9, error, lw=0.8, color=f"C{index % 10}")
            settle, _, _ = settle_post.step_settling(time, wave, rise, fall, size)
            slowest = max(slowest, settle)
        band = settle_post.TOLERANCE * 100
        axis.axhspan(-band, band, color="0.8", alpha=0.6, lw=0)
        axis.axvline(9, color="k", ls=":", lw=0.8)
        axis.set_ylim(-3, 3)
        axis.set_ylabel("error (% of step)")
        axis.set_title(f"references and vcm from {titles[settle_post.SOURCES[block]]}: "
                       f"slowest step {slowest * 1e9:.2f} ns", fontsize=8)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time from the rise of ph2t (ns); grey, 0.5% of the step; dotted, 9 ns")
    figure.suptitle(f"First integrator settling, 14 steps in wide mode, {corner}", fontsize=9)
    footer(figure, label)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    return figure


def plot_mod_dc(folder, label, options):
    run = need_folder(folder)
    data = read_record(os.path.join(folder, "mod_dc.txt"))
    time = mod_dc_post.column(data, "time")
    vdd = float(np.max(mod_dc_post.column(data, "v(vdda_s)")))
    edges, bits = mod_dc_post.decisions(data, vdd)
    ready = mod_dc_post.column(data, "v(ready)")
    rises = bitstream.crossings(time, ready, vdd / 2, True)
    period = float(np.median(np.diff(edges)))
    mode = "wide" if period < 30e-9 else "narrow"

    plt = pyplot()
    figure, axes = plt.subplots(3, 1, figsize=(6.4, 5.6), sharex=True)
    shown = time > rises[0] - 1e-6
    micro = time[shown] * 1e6
    for stage, axis in zip(("v1", "v2"), axes[:2]):
        plus = mod_dc_post.column(data, f"v(xdut.{stage}p)")[shown]
        minus = mod_dc_post.column(data, f"v(xdut.{stage}n)")[shown]
        axis.plot(micro, plus - minus, lw=0.6, label="differential")
        axis.plot(micro, (plus + minus) / 2, lw=0.6, label="common mode")
        axis.axvline(rises[0] * 1e6, color="k", ls=":", lw=0.8)
        axis.set_ylabel(f"{stage} (V)")
        axis.legend(loc="upper right", fontsize=7)
        axis.grid(alpha=0.3)

    running = np.cumsum(2 * bits - 1) / np.arange(1, bits.size + 1)
    axes[2].plot(micro, ready[shown] / vdd, lw=0.6, color="0.5", label="ready")
    axes[2].step(edges * 1e6, bits, where="post", lw=0.5, label="dout at rising clk")
    axes[2].plot(edges * 1e6, running, lw=1.0, label="running mean")
    axes[2].axhline(mod_dc_post.EXPECTED_MEAN, color="k", lw=0.5, ls="--")
    axes[2].set_ylabel("bitstream")
    axes[2].set_xlabel("time (us)")
    axes[2].legend(loc="lower right", fontsize=7)
    axes[2].grid(alpha=0.3)
    figure.suptitle(f"Whole modulator, {mode} mode, 0.125 V differential dc input, {run}\n"
                    f"mean {bitstream.mean(bits):.4f} over {bits.size} clocks after ready", fontsize=9)
    footer(figure, label)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    return figure


def plot_mode_switch(folder, label, options):
    run = need_folder(folder)
    data = read_record(os.path.join(folder, "mod_switch.txt"))
    vdd = float(np.max(mod_dc_post.column(data, "v(vdda_s)")))
    values = mod_switch_post.figures(data, vdd)
    time = mod_dc_post.column(data, "time")
    micro = time * 1e6
    shown = micro > 1.5

    plt = pyplot()
    figure, axes = plt.subplots(3, 1, figsize=(6.4, 5.6), sharex=True)
    for stage, axis in zip(("v1", "v2"), axes[:2]):
        plus = mod_dc_post.column(data, f"v(xdut.{stage}p)")
        minus = mod_dc_post.column(data, f"v(xdut.{stage}n)")
        axis.plot(micro[shown], (plus - minus)[shown], lw=0.5, label="differential")
        axis.plot(micro[shown], ((plus + minus) / 2)[shown], lw=0.6, label="common mode")
        axis.set_ylabel(f"{stage} (V)")
        axis.legend(loc="lower left", fontsize=7)
        axis.grid(alpha=0.3)

    for name, offset in (("v(mode)", 3.6), ("v(ready)", 2.4), ("v(xdut.clear_n)", 1.2), ("v(xdut.bias_wide)", 0.0)):
        wave = mod_dc_post.column(data, name) / vdd
        axes[2].plot(micro[shown], wave[shown] + offset, lw=0.8)
        axes[2].text(micro[shown][0], offset + 0.3, name[2:-1].replace("xdut.", ""), fontsize=7)
    axes[2].set_yticks([])
    axes[2].set_xlabel("time (us)")
    axes[2].grid(alpha=0.3)
    direction = "narrow to wide" if values["to_wide"] else "wide to narrow"
    first, second = ("narrow_mean", "wide_mean") if values["to_wide"] else ("wide_mean", "narrow_mean")
    figure.suptitle(f"Whole modulator, {direction} mode, 0.125 V differential dc input, {run}\nready again "
                    f"{values['mode_to_ready_rise_us']:.3f} us after the mode pin, mean {values[first]:.3f} "
                    f"then {values[second]:.3f}", fontsize=8)
    footer(figure, label)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    return figure


KINDS = {"sndr": plot_sndr, "spectrum": plot_spectrum, "settle": plot_settle, "mod_dc": plot_mod_dc,
         "mode_switch": plot_mode_switch}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog=SCRIPT)
    parser.add_argument("kind", choices=sorted(KINDS))
    parser.add_argument("folder")
    parser.add_argument("output")
    parser.add_argument("--label", required=True)
    parser.add_argument("--mode", choices=sorted(MODES), default="narrow")
    parser.add_argument("--work", default=WORK)
    options = parser.parse_args(arguments)

    try:
        figure = KINDS[options.kind](options.folder, options.label, options)
    except (OSError, KeyError, ValueError, RuntimeError) as error:
        print(f"plots: {options.kind}: {error}", file=sys.stderr)
        return 1

    directory = os.path.dirname(options.output)
    if directory:
        os.makedirs(directory, exist_ok=True)
    figure.savefig(options.output, dpi=DPI)
    pyplot().close(figure)
    print(options.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
