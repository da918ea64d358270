import math

import numpy as np
import pytest

from quivra import model_params, wrdata

VDD = 1.8
VREF = 0.5
PERIOD = 22.3e-9
POINTS = 100

TRUE = {"a1": 0.52, "b1": 0.49, "g": -0.0064, "a2": 0.47, "b2": 0.53}

# (input, decision) per clock, as the integrator bench runs it
PROGRAMME = ([(0.25, 1)] * 2 + [(-0.25, -1)] * 4 + [(0.25, 1)] * 2
             + [(0, 1), (0, -1), (0, -1), (0, 1)]
             + [(0.5, -1), (-0.5, -1)] + [(0.5, 1)] * 4
             + [(-0.5, 1), (-0.5, 1)] + [(0.5, 1)] * 3 + [(-0.5, -1)] * 4
             + [(0.5, -1)] + [(-0.5, -1)] * 4
             + [(0.5, -1)] * 5)
# clear, then the other saturation
AFTER_CLEAR = [(-0.5, 1)] * 5


def stepgain(step, half, full):
    size = abs(step)
    if size <= 0.125:
        return 1.0
    if size <= 0.25:
        return 1 + (half - 1) * (size - 0.125) / 0.125
    if size <= 0.5:
        return half + (full - half) * (size - 0.25) / 0.25
    return full


def record(half=1.0, full=1.0, clip=1.7, coefficients=TRUE):
    """Waveforms of the loop lines with two clear clocks first, sampled as ngspice would write them."""
    programme = [(0.0, -1)] * 2 + PROGRAMME + [(-0.5, 1)] * 2 + AFTER_CLEAR
    clears = [True] * 2 + [False] * len(PROGRAMME) + [True] * 2 + [False] * len(AFTER_CLEAR)
    v1 = v2 = 0.0
    states = []
    for (u, y), clear in zip(programme, clears):
        if clear:
            v1 = v2 = 0.0
            states.append((0.0, 0.0))
            continue
        d1 = coefficients["a1"] * u - coefficients["b1"] * VREF * y - coefficients["g"] * v2
        v1, v2 = (float(np.clip(v1 + stepgain(d1, half, full) * d1, -clip, clip)),
                  float(np.clip(v2 + coefficients["a2"] * v1 - coefficients["b2"] * VREF * y, -clip, clip)))
        states.append((v1, v2))

    time = np.arange((len(programme) + 1) * POINTS) * PERIOD / POINTS
    phase = (time / PERIOD) % 1
    index = np.minimum((time / PERIOD).astype(int), len(programme) - 1)
    # the input moves in the middle of the ph2 before its cycle, the outputs early in ph2
    ahead = np.minimum(((time + PERIOD / 4) / PERIOD).astype(int), len(programme) - 1)
    settled = phase >= 0.55
    held = np.array([states[k] for k in index])
    before = np.array([states[k - 1] if k else (0.0, 0.0) for k in index])
    state = np.where(settled[:, None], held, before)
    return {
        "time": time,
        "v(ph2)": np.where(phase >= 0.5, VDD, 0.0),
        "v(clr)": np.array([VDD if clears[k] else 0.0 for k in index]),
        "v(u)": np.array([programme[k][0] for k in ahead]),
        "v(d)": np.array([VDD if programme[k][1] > 0 else 0.0 for k in index]),
        "v(v1p)": 0.9 + state[:, 0] / 2, "v(v1n)": 0.9 - state[:, 0] / 2,
        "v(v2p)": 0.9 + state[:, 1] / 2, "v(v2n)": 0.9 - state[:, 1] / 2,
    }


def test_coefficients_with_signs():
    rows = model_params.cycles(record(), VDD)
    fit = model_params.fit_lines(rows, VREF, 1.0, 1.0)
    for name, value in TRUE.items():
        assert fit[name] == pytest.approx(value, rel=1e-3), name
    assert fit["offset1_v"] == pytest.approx(0, abs=1e-6)


def test_positive_resonator_return():
    coefficients = dict(TRUE, g=0.0064)
    fit = model_params.fit_lines(model_params.cycles(record(coefficients=coefficients), VDD), VREF, 1.0, 1.0)
    assert fit["g"] == pytest.approx(0.0064, rel=1e-3)


def test_saturation_levels():
    fit = model_params.fit_lines(model_params.cycles(record(clip=1.6), VDD), VREF, 1.0, 1.0)
    assert fit["v1_max_v"] == pytest.approx(1.6, rel=0.05)
    assert fit["v2_max_v"] == pytest.approx(1.6, abs=0.1)


def test_step_gains():
    rows = model_params.cycles(record(half=0.98, full=0.95), VDD)
    fit = model_params.fit_lines(rows, VREF, 1.0, 1.0)
    half, full = model_params.step_gains(rows, VREF, 1.0, fit)
    assert half == pytest.approx(0.98, abs=2e-3)
    assert full == pytest.approx(0.95, abs=2e-3)


def test_harmonic_conversion():
    assert model_params.harmonic_coefficients(1e-4, -2e-4, 0.5) == pytest.approx((4e-4, -3.2e-3))


def test_signed_harmonics_of_a_polynomial():
    amplitude, k2, k3 = 0.5, 2e-3, -8e-3
    u = amplitude * np.sin(2 * np.pi * (np.arange(64) + 0.25) / 64 + 0.3)
    samples = u + k2 * u ** 2 + k3 * u ** 3
    found, hd2, hd3 = model_params.signed_harmonics(samples)
    # the cubic term adds 3/4 k3 A^3 to the fundamental
    assert found == pytest.approx(amplitude * (1 + 0.75 * k3 * amplitude ** 2), rel=1e-9)
    assert model_params.harmonic_coefficients(hd2, hd3, found) == pytest.approx((k2, k3), rel=0.02)


def test_noise_sum():
    cs1, temp_c, output, a1 = 3e-12, 85.0, 1e-8, 0.5
    expected = math.sqrt(4 * 1.380649e-23 * 358.15 / cs1 + output / a1 ** 2)
    assert model_params.noise_sigma(cs1, temp_c, output, a1) == pytest.approx(expected, rel=1e-12)
    assert model_params.noise_sigma(cs1, temp_c, 0.0, a1) == pytest.approx(8.12e-5, rel=0.01)
    with pytest.raises(model_params.ExtractionError):
        model_params.noise_sigma(0.0, temp_c, output, a1)


def test_missing_column_fails():
    data = record()
    del data["v(v2n)"]
    with pytest.raises(model_params.ExtractionError):
        model_params.cycles(data, VDD)


def test_short_record_fails():
    data = {name: wave[: 3 * POINTS] for name, wave in record().items()}
    with pytest.raises(model_params.ExtractionError):
        model_params.cycles(data, VDD)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "int_coeff.txt"
    path.write_text("time v(ph2)\n0 0\n1e-9 nan\n")
    with pytest.raises(wrdata.WrdataError):
        model_params.coefficients(str(path), VDD, VREF, 1.0, 1.0)
    with pytest.raises(wrdata.WrdataError):
        model_params.coefficients(str(tmp_path / "missing.txt"), VDD, VREF, 1.0, 1.0)


def test_printed_values():
    assert model_params.printed("gain_db = 71.5\n", "gain_db") == 71.5
    for text in ("", "gain_db = nan\n", "gain_db = high\n", "other_gain_db = 70\n"):
        with pytest.raises(model_params.ExtractionError):
            model_params.printed(text, "gain_db")


def test_written_file_holds_every_key(tmp_path):
    values = {key: 1.0 for key in model_params.KEYS}
    values.update(mode=1, osr=32, fclk_hz=44.8e6, vref_v=0.5, step_small_v=0.125, ota1_gain_db=70,
                  ota2_gain_db=70, v1_max_v=1.7, v2_max_v=1.7, g=-0.0064, seed=1)
    path = model_params.write_params(str(tmp_path / "params.txt"), values, ["a note"])
    assert set(model_params.check_params(path)) == set(model_params.KEYS)
    del values["g"]
    with pytest.raises(model_params.ExtractionError):
        model_params.write_params(str(tmp_path / "short.txt"), values)


def test_dc_input_leaves_out_the_sampler_alone(tmp_path):
    folder = str(tmp_path)
    assert set(model_params.common_runs(folder)) == {"comparator", "sampler"}
    assert set(model_params.common_runs(folder, dc_input=True)) == {"comparator"}
    assert set(model_params.mode_runs(0, folder)) == {"ota1", "ota2", "int_coeff", "ota1_noise"}
