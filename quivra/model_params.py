"""Parameters of the real-number model from block simulations at one corner and mode."""

import math
import os
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from quivra import bitstream, comparator_post, ngspice_run, sampler_post, wrdata

BOLTZMANN = 1.380649e-23

# nominal coefficients, used only to class each cycle by the step that it asks for
NOMINAL = 0.5
STEP_SMALL = 0.125
STEP_HALF = 0.25
STEP_FULL = 0.5

# outputs beyond this share of their saturation level stay out of the line fits
LINEAR_SHARE = 0.7

# end-of-phase samples are taken this long before the phase edge
SAMPLE_LEAD = 0.2e-9

OFFSET_BUDGET_V = 0.01

# the model takes only the comparator's trip points, which need no finer step
COMPARATOR_STEP = "100p"

# block simulations run side by side, one ngspice thread each
WORKERS = 3
SEED = 1

KEYS = ("mode", "fclk_hz", "osr", "temp_c", "vref_v", "a1", "b1", "g", "a2", "b2",
        "ota1_gain_db", "ota2_gain_db", "step_small_v", "step_gain_half", "step_gain_full",
        "v1_max_v", "v2_max_v", "hysteresis_v", "offset_v", "sampler_k2", "sampler_k3",
        "noise_sigma_v", "seed")

BENCHES = os.path.join(ngspice_run.ROOT, "benches")


class ExtractionError(ValueError):
    pass


def cycles(data, vdd):
    """One row per ph2 pulse: input, decision, clear and the differential states around it.

    The state entering a cycle is the previous cycle's end-of-ph2 sample, or the end-of-ph1
    sample for a cycle that follows a clear. Cycles in clear, and the first pulse of the
    record, are marked so that no fit uses them.
    """
    try:
        time = data["time"]
        ph2, clear, u, d = data["v(ph2)"], data["v(clr)"], data["v(u)"], data["v(d)"]
        v1 = data["v(v1p)"] - data["v(v1n)"]
        v2 = data["v(v2p)"] - data["v(v2n)"]
    except KeyError as error:
        raise ExtractionError(f"column {error} missing from the integrator record") from error

    rises = bitstream.crossings(time, ph2, vdd / 2, True)
    falls = bitstream.crossings(time, ph2, vdd / 2, False)
    falls = falls[falls > rises[0]] if rises.size else falls
    count = min(rises.size, falls.size)
    if count < 8:
        raise ExtractionError(f"{count} ph2 pulses in the integrator record, 8 or more needed")
    rises, falls = rises[:count], falls[:count]

    middle = (rises + falls) / 2
    rows = {
        "u": np.interp(rises - 1e-9, time, u),
        "y": np.where(np.interp(middle, time, d) > vdd / 2, 1.0, -1.0),
        "clear": np.interp(middle, time, clear) > vdd / 2,
        "v1_end": np.interp(falls - SAMPLE_LEAD, time, v1),
        "v2_end": np.interp(falls - SAMPLE_LEAD, time, v2),
    }
    v1_start = np.interp(rises - SAMPLE_LEAD, time, v1)
    v2_start = np.interp(rises - SAMPLE_LEAD, time, v2)
    chained = np.zeros(count, dtype=bool)
    chained[1:] = ~rows["clear"][:-1]
    rows["v1_start"] = np.where(chained, np.roll(rows["v1_end"], 1), v1_start)
    rows["v2_start"] = np.where(chained, np.roll(rows["v2_end"], 1), v2_start)
    rows["valid"] = ~rows["clear"]
    rows["valid"][0] = False
    return rows


def saturation(rows):
    """Differential magnitudes at which v1 and v2 saturate, each the mean of its two signs."""
    valid = rows["valid"]
    v1, v2 = rows["v1_end"][valid], rows["v2_end"][valid]
    return (v1.max() - v1.min()) / 2, (v2.max() - v2.min()) / 2


def step_class(rows, vref):
    """Nominal step on v1 that each cycle asks for (a1 = b1 = 0.5)."""
    return NOMINAL * rows["u"] - NOMINAL * vref * rows["y"]


def fit_lines(rows, vref, p1, p2):
    """Least squares of both update lines; returns coefficients, offsets and residuals.

    v1 is fitted over the small and zero steps only, so that a1 and b1 carry no settling or
    clipping error, and v2 over every cycle with both outputs in their linear range. Each line
    has an offset term of its own (charge injection), which the model does not carry.
    """
    v1_max, v2_max = saturation(rows)
    step = step_class(rows, vref)
    linear = (rows["valid"]
              & (np.abs(rows["v1_start"]) < LINEAR_SHARE * v1_max)
              & (np.abs(rows["v1_end"]) < LINEAR_SHARE * v1_max)
              & (np.abs(rows["v2_start"]) < LINEAR_SHARE * v2_max)
              & (np.abs(rows["v2_end"]) < LINEAR_SHARE * v2_max))

    first = linear & (np.abs(step) <= STEP_SMALL * 1.01)
    second = linear
    if first.sum() < 6 or second.sum() < 6:
        raise ExtractionError(f"{first.sum()} and {second.sum()} cycles for the line fits, 6 or more needed")

    ones = np.ones(int(first.sum()))
    matrix = np.column_stack([rows["u"][first], -vref * rows["y"][first], -rows["v2_start"][first], ones])
    target = rows["v1_end"][first] - p1 * rows["v1_start"][first]
    (a1, b1, g, offset1), _, rank1, _ = np.linalg.lstsq(matrix, target, rcond=None)
    residual1 = target - matrix @ np.array([a1, b1, g, offset1])

    ones = np.ones(int(second.sum()))
    matrix = np.column_stack([rows["v1_start"][second], -vref * rows["y"][second], ones])
    target = rows["v2_end"][second] - p2 * rows["v2_start"][second]
    (a2, b2, offset2), _, rank2, _ = np.linalg.lstsq(matrix, target, rcond=None)
    residual2 = target - matrix @ np.array([a2, b2, offset2])

    if rank1 < 4 or rank2 < 3:
        raise ExtractionError("the programme does not separate every coefficient")
    return {
        "a1": a1, "b1": b1, "g": g, "a2": a2, "b2": b2,
        "offset1_v": offset1, "offset2_v": offset2,
        "residual1_v": float(np.sqrt(np.mean(residual1 ** 2))),
        "residual2_v": float(np.sqrt(np.mean(residual2 ** 2))),
        "v1_max_v": v1_max, "v2_max_v": v2_max,
    }


def step_gains(rows, vref, p1, fit):
    """Transfer of the half and full steps on v1 over the fitted line's step, each over the small step's.

    The fitted line (a1, b1, g and the offset) is the model's ideal step, so a mismatch of a1 and
    b1 stays out of the step gains. Steps that end beyond the linear range are left out, since
    they are the saturation's.
    """
    step = step_class(rows, vref)
    transfer = rows["v1_end"] - p1 * rows["v1_start"] - fit["offset1_v"]
    ideal = fit["a1"] * rows["u"] - fit["b1"] * vref * rows["y"] - fit["g"] * rows["v2_start"]
    usable = rows["valid"] & (np.abs(rows["v1_end"]) < LINEAR_SHARE * fit["v1_max_v"])

    ratios = {}
    for name, size in (("small", STEP_SMALL), ("half", STEP_HALF), ("full", STEP_FULL)):
        chosen = usable & np.isclose(np.abs(step), size, atol=0.01)
        signs = [chosen & (step > 0), chosen & (step < 0)]
        if not all(sign.any() for sign in signs):
            raise ExtractionError(f"the record has no {name} step of each sign")
        ratios[name] = np.mean([np.mean(transfer[sign] / ideal[sign]) for sign in signs])
    return ratios["half"] / ratios["small"], ratios["full"] / ratios["small"]


def coefficients(path, vdd, vref, p1, p2):
    """Every figure of the integrator record."""
    rows = cycles(wrdata.read(path), vdd)
    fit = fit_lines(rows, vref, p1, p2)
    fit["step_gain_half"], fit["step_gain_full"] = step_gains(rows, vref, p1, fit)
    return fit


def harmonic_coefficients(hd2, hd3, amplitude):
    """k2 and k3 of us = u + k2 u^2 + k3 u^3 from signed harmonic ratios at a sine of amplitude."""
    return 2 * hd2 / amplitude, 4 * hd3 / amplitude ** 2


def signed_harmonics(samples):
    """Fundamental amplitude and the second and third harmonics over it, signed.

    The record holds exactly one period. Each harmonic is turned back by its order times the
    fundamental's phase, so a memoryless polynomial's harmonic comes out real, with the sign
    of its coefficient. The whole magnitude is kept with that sign, so a harmonic in quadrature
    (from the sampler's memory) is not lost.
    """
    samples = np.asarray(samples, dtype=float)
    spectrum = np.fft.rfft(samples - samples.mean()) * 2 / samples.size
    fundamental = spectrum[1]
    amplitude = abs(fundamental)
    if amplitude == 0:
        raise ExtractionError("the sampler record has no fundamental")
    turn = fundamental / amplitude
    hd2, hd3 = (math.copysign(abs(spectrum[order]), (spectrum[order] / turn ** order).real) / amplitude
                for order in (2, 3))
    return amplitude, hd2, hd3


def sampler_coefficients(path, vdd):
    data = {name.lower(): wave for name, wave in wrdata.read(path).items()}
    _, samples = sampler_post.held_samples(data, vdd)
    amplitude, hd2, hd3 = signed_harmonics(samples)
    return harmonic_coefficients(hd2, hd3, amplitude)


def noise_sigma(cs1_f, temp_c, ci_noise_v2, a1):
    """Input-referred white noise per clock, differential.

    An estimate: kT/C of Cs1 on both sides in both phases (4kT/Cs1) plus the noise that the
    first integrator holds on Ci1 when ph2 ends, from .noise of its ph2 configuration, referred to
    the input by a1. The ph2 switch noise is in both terms, so it errs high. ngspice's devices
    are silent in transient and it has no periodic noise analysis.
    """
    if cs1_f <= 0 or ci_noise_v2 < 0 or a1 == 0:
        raise ExtractionError("noise inputs out of range")
    kelvin = temp_c + 273.15
    return math.sqrt(4 * BOLTZMANN * kelvin / cs1_f + ci_noise_v2 / a1 ** 2)


def printed(text, name):
    """The last value printed as 'name = number' in an ngspice log."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if not found:
        raise ExtractionError(f"no '{name} = number' in the log")
    try:
        value = float(found[-1])
    except ValueError as error:
        raise ExtractionError(f"'{name} = {found[-1]}' is not a number") from error
    if not math.isfinite(value):
        raise ExtractionError(f"'{name}' is not finite")
    return value


def corner(environment):
    try:
        return {
            "vdd": float(environment["SIGNOFF_VDD"]),
            "temp_c": float(environment["SIGNOFF_TEMP"]),
            "vref_v": float(environment["SIGNOFF_VREFP"]) - float(environment["SIGNOFF_VREFN"]),
        }
    except (KeyError, ValueError) as error:
        raise ExtractionError(f"corner variable missing or garbled: {error}") from error


def common_runs(folder, dc_input=False):
    """The comparator and sampler simulations, which both modes share."""
    runs = {
        "comparator": dict(deck=os.path.join(BENCHES, "comparator.sp"), folder=os.path.join(folder, "comparator"),
                           outputs=("comparator.txt",), params={"max_step": COMPARATOR_STEP}),
        "sampler": dict(deck=os.path.join(BENCHES, "sampler.sp"), folder=os.path.join(folder, "sampler"),
                        outputs=("sampler.txt",)),
    }
    if dc_input:
        del runs["sampler"]
    return runs


def mode_runs(mode, folder):
    """The OTA loops, the integrator programme and the noise deck of one mode."""
    runs = {name: dict(deck=os.path.join(BENCHES, f"{name}_loop.sp"), folder=os.path.join(folder, f"{name}_loop"), mode=mode)
            for name in ("ota1", "ota2")}
    runs["int_coeff"] = dict(deck=os.path.join(BENCHES, "model", "int_coeff.sp"), folder=os.path.join(folder, "int_coeff"),
                             outputs=("int_coeff.txt",), mode=mode)
    runs["ota1_noise"] = dict(deck=os.path.join(BENCHES, "model", "ota1_noise.sp"),
                              folder=os.path.join(folder, "ota1_noise"), outputs=("ota1_noise.txt",), mode=mode)
    return runs


def simulate(runs, environment):
    """Run every simulation, WORKERS at a time; return each log text by name.

    Each ngspice run is single-threaded and writes only into its own folder. The first failure
    is raised once every run has ended.
    """
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(ngspice_run.run, environment=environment, **run) for name, run in runs.items()}
    return {name: future.result() for name, future in futures.items()}


def common_figures(folder, environment, logs=None, dc_input=False):
    """Comparator hysteresis and sampler k2 and k3, which both modes share."""
    vdd = corner(environment)["vdd"]
    runs = common_runs(folder, dc_input)
    if logs is None:
        simulate(runs, environment)
    figures = comparator_post.figures(os.path.join(runs["comparator"]["folder"], "comparator.txt"), vdd)
    k2, k3 = (0.0, 0.0) if dc_input else sampler_coefficients(os.path.join(runs["sampler"]["folder"], "sampler.txt"), vdd)
    return {"hysteresis_v": figures["hysteresis_mv"] * 1e-3, "trip_resolution_v": figures["trip_resolution_mv"] * 1e-3,
            "sampler_k2": k2, "sampler_k3": k3}


def mode_figures(mode, folder, environment, logs=None):
    """OTA gains, integrator coefficients and noise in one mode."""
    site = corner(environment)
    runs = mode_runs(mode, folder)
    if logs is None:
        logs = simulate(runs, environment)
    gains = {name: printed(logs[name], "gain_db") for name in ("ota1", "ota2")}
    p1 = 1 - NOMINAL / 10 ** (gains["ota1"] / 20)
    p2 = 1 - NOMINAL / 10 ** (gains["ota2"] / 20)

    record = os.path.join(runs["int_coeff"]["folder"], "int_coeff.txt")
    fit = coefficients(record, site["vdd"], site["vref_v"], p1, p2)

    # p1 and p2 follow the fitted a1 and a2, so the fit is repeated once with them
    p1 = 1 - fit["a1"] / 10 ** (gains["ota1"] / 20)
    p2 = 1 - fit["a2"] / 10 ** (gains["ota2"] / 20)
    fit = coefficients(record, site["vdd"], site["vref_v"], p1, p2)

    cs1_f = printed(logs["ota1_noise"], "cs1_f")
    ota_v2 = printed(logs["ota1_noise"], "noise_ci_v2")
    fit.update({
        "ota1_gain_db": gains["ota1"], "ota2_gain_db": gains["ota2"],
        "cs1_f": cs1_f, "ci_noise_v2": ota_v2,
        "noise_sigma_v": noise_sigma(cs1_f, site["temp_c"], ota_v2, fit["a1"]),
    })
    return fit


def hysteresis_note(common):
    """Words for the comparator's hysteresis, which the trip staircase may not resolve."""
    hysteresis, resolution = common["hysteresis_v"] * 1e3, common["trip_resolution_v"] * 1e3
    if hysteresis <= resolution:
        return (f"comparator hysteresis {hysteresis:.4g} mV, not resolved by the trip staircase's step of"
                f" {resolution:.4g} mV, so the hysteresis is at most that and the model takes the step as its value")
    return f"comparator hysteresis {hysteresis:.4g} mV, resolved to the trip staircase's step of {resolution:.4g} mV"


def parameter_values(mode, site, figures, common):
    values = {
        "mode": mode,
        "fclk_hz": 44.8e6 if mode else 25.6e6,
        "osr": 32 if mode else 128,
        "temp_c": site["temp_c"],
        "vref_v": site["vref_v"],
        "step_small_v": STEP_SMALL,
        "offset_v": OFFSET_BUDGET_V,
        "seed": SEED,
    }
    for key in ("a1", "b1", "g", "a2", "b2", "ota1_gain_db", "ota2_gain_db", "step_gain_half",
                "step_gain_full", "v1_max_v", "v2_max_v", "noise_sigma_v"):
        values[key] = figures[key]
    values.update(common)
    return values


def write_params(path, values, notes=()):
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise ExtractionError(f"parameters missing: {', '.join(missing)}")
    lines = [f"# {note}" for note in notes]
    for key in KEYS:
        value = values[key]
        if key in ("mode", "osr", "seed"):
            lines.append(f"{key} = {int(value)}")
        else:
            if not math.isfinite(value):
                raise ExtractionError(f"{key} is not finite")
            lines.append(f"{key} = {value:.8g}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    check_params(path)
    return path


def check_params(path):
    """Read the file back with the model's own reader, or check its keys where that is missing."""
    try:
        from quivra.model_run import read_params
    except ImportError:
        read_params = None
    if read_params is not None:
        return read_params(path)

    values = {}
    with open(path) as handle:
        for line in handle:
            line = line.split("#", 1)[0].strip()
            if not line:
                continue
            name, _, value = line.partition("=")
            name = name.strip()
            if name in values or name not in KEYS:
                raise ExtractionError(f"{path}: duplicated or unknown key {name}")
            values[name] = float(value)
    if set(values) != set(KEYS):
        raise ExtractionError(f"{path}: keys missing")
    return values


DC_INPUT_NOTE = ("sampler_k2 and sampler_k3 are zero and the sampler is not simulated, for a run at a dc"
                 " input, where k2 and k3 only shift the sampled input by the constant k2 u^2 + k3 u^3")


def block_parameters(modes, folder, environment, dc_input=False):
    """Run the block simulations of the given modes in one pool and write a parameter file for each.

    The shared runs go into folder/common, each mode's into folder/narrow or folder/wide, and the
    files into folder. Returns the common figures and each mode's file path. With dc_input set,
    the sampler is left out and its k2 and k3 are zero, for a model run at a dc input.
    """
    site = corner(environment)
    labels = {mode: "wide" if mode else "narrow" for mode in modes}
    runs = {f"common/{name}": run for name, run in common_runs(os.path.join(folder, "common"), dc_input).items()}
    for mode, label in labels.items():
        runs.update({f"{label}/{name}": run for name, run in mode_runs(mode, os.path.join(folder, label)).items()})
    logs = simulate(runs, environment)

    common = common_figures(os.path.join(folder, "common"), environment, logs, dc_input)
    paths = {}
    for mode, label in labels.items():
        mode_logs = {name.split("/", 1)[1]: text for name, text in logs.items() if name.startswith(f"{label}/")}
        figures = mode_figures(mode, os.path.join(folder, label), environment, mode_logs)
        values = parameter_values(mode, site, figures, common)
        notes = [
            f"block parameters at {environment.get('SIGNOFF_CORNER', 'an unnamed corner')}, {label} mode",
            "noise_sigma_v is a .noise estimate, because ngspice's devices are silent in transient"
            " and it has no periodic noise analysis",
            hysteresis_note(common),
            f"cs1 {figures['cs1_f'] * 1e12:.4g} pF, noise held on ci1 {figures['ci_noise_v2']:.4g} V^2,"
            f" line offsets {figures['offset1_v'] * 1e3:.3g} and {figures['offset2_v'] * 1e3:.3g} mV,"
            f" fit residuals {figures['residual1_v'] * 1e3:.3g} and {figures['residual2_v'] * 1e3:.3g} mV",
        ]
        if dc_input:
            notes.append(DC_INPUT_NOTE)
        paths[mode] = write_params(os.path.join(folder, f"params_{label}.txt"), values, notes)
    return common, paths
