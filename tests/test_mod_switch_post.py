import numpy as np
import pytest

from quivra import mod_switch_post, wrdata

VDD = 1.8
VCM = 0.9
PERIOD = 40e-9
SWITCH = 80.3 * PERIOD
READY_FIRST = 10.6 * PERIOD
READY_FALL = SWITCH + 62e-9
CLEAR_START = SWITCH + 60e-9
CLEAR_END = CLEAR_START + 40 * PERIOD
READY_SECOND = CLEAR_END + PERIOD
BIAS_MOVE = CLEAR_START + 3 * PERIOD
TAU = 4 * PERIOD
PATTERN = [1, 1, 0, 1, 0, 1, 1, 0]


def step(time, on, off=None):
    wave = np.where(time >= on, VDD, 0.0)
    if off is not None:
        wave = np.where(time >= off, 0.0, wave)
    return wave


def dip(time, depth=0.5):
    since = np.maximum(time - BIAS_MOVE, 0.0)
    return np.where(time >= BIAS_MOVE, VCM - depth * np.exp(-since / TAU), VCM)


def bump(time, center, height, width=1.5 * PERIOD):
    return height * np.exp(-((time - BIAS_MOVE - center) ** 2) / (2 * width ** 2))


def record(bias_move=BIAS_MOVE, second_ready=True, to_wide=True, v1_common=None, v2_common=None):
    time = np.arange(0, 200 * PERIOD, PERIOD / 40)
    clock = np.where((time % PERIOD) < PERIOD / 2, VDD, 0.0)
    cycle = np.floor((time - 0.6 * PERIOD) / PERIOD).astype(int)
    ready = step(time, READY_FIRST, READY_FALL)
    if second_ready:
        ready = np.maximum(ready, step(time, READY_SECOND))
    clear_n = np.maximum(step(time, 5 * PERIOD, CLEAR_START), step(time, CLEAR_END))
    v1_common = dip(time) if v1_common is None else v1_common
    v2_common = np.full_like(time, VCM) if v2_common is None else v2_common
    differential = np.where((time > CLEAR_START) & (time < CLEAR_END), 0.02, 0.1 * np.sin(2 * np.pi * time / (7 * PERIOD)))
    differential = np.where((time > CLEAR_START - PERIOD / 2) & (time < CLEAR_START + 2 * PERIOD), -0.3, differential)

    # wide to narrow starts high, with the pin rising along with the supply
    mode = step(time, SWITCH) if to_wide else step(time, 0.3 * PERIOD, SWITCH)
    bias = step(time, bias_move) if to_wide else step(time, 2 * PERIOD, bias_move)
    return {
        "time": time,
        "v(clk)": clock,
        "v(dout)": np.array([VDD * PATTERN[index % len(PATTERN)] for index in cycle]),
        "v(ready)": ready,
        "v(mode)": mode,
        "v(xdut.clear_n)": clear_n,
        "v(xdut.bias_wide)": bias,
        "v(xdut.resonator_on)": step(time, BIAS_MOVE) if to_wide else step(time, 2 * PERIOD, BIAS_MOVE),
        "v(xdut.v1p)": v1_common + differential,
        "v(xdut.v1n)": v1_common - differential,
        "v(xdut.v2p)": v2_common + differential,
        "v(xdut.v2n)": v2_common - differential,
    }


def test_clear_timing_and_means():
    result = mod_switch_post.figures(record(), VDD)
    assert result["to_wide"] == 1
    assert result["mode_to_ready_fall_ns"] == pytest.approx(62, abs=0.5)
    assert result["mode_to_clear_ns"] == pytest.approx(60, abs=0.5)
    assert result["clear_clocks"] == 40
    assert result["mode_to_ready_rise_us"] == pytest.approx((READY_SECOND - SWITCH) * 1e6, abs=1e-3)
    assert result["mode_line_moves"] == 2
    assert result["mode_line_moves_outside_clear"] == 0
    assert result["bias_move_to_clear_end_ns"] == pytest.approx(37 * PERIOD * 1e9, abs=0.5)
    assert result["narrow_mean"] == pytest.approx(0.25, abs=0.05)


def test_wide_to_narrow_takes_the_means_in_the_other_order():
    forward = mod_switch_post.figures(record(), VDD)
    backward = mod_switch_post.figures(record(to_wide=False), VDD)
    assert backward["to_wide"] == 0
    assert backward["narrow_clocks"] == forward["wide_clocks"]
    assert backward["wide_clocks"] == forward["narrow_clocks"]
    assert backward["v1_cm_recovery_ns"] == pytest.approx(forward["v1_cm_recovery_ns"], abs=0.5)


def test_exponential_recovery():
    result = mod_switch_post.figures(record(), VDD)
    expected = TAU * np.log(0.5 / 0.03)
    assert result["v1_cm_clear_min_v"] == pytest.approx(0.4, abs=2e-3)
    assert result["v1_cm_clear_max_v"] == pytest.approx(VCM, abs=1e-3)
    assert result["v1_cm_final_v"] == pytest.approx(VCM, abs=1e-3)
    assert result["v1_cm_recovery_ns"] == pytest.approx(expected * 1e9, rel=0.01)
    assert result["v1_cm_margin_ns"] == pytest.approx((37 * PERIOD - expected) * 1e9, rel=0.01)
    assert result["v1_cm_recovered"] == 1
    assert result["v2_cm_recovery_ns"] == 0
    assert result["v1_diff_clear_start_v"] == pytest.approx(-0.6, abs=1e-3)
    assert result["v1_diff_clear_end_v"] == pytest.approx(0.04, abs=1e-3)
    assert result["v2_cm_margin_ns"] == pytest.approx(37 * PERIOD * 1e9, abs=0.5)


@pytest.mark.parametrize("first, second", [(-0.5, 0.2), (0.2, -0.5)])
def test_extremes_and_last_excursion_in_either_order(first, second):
    time = np.arange(0, 200 * PERIOD, PERIOD / 40)
    common = VCM + bump(time, 3 * PERIOD, first) + bump(time, 12 * PERIOD, second)
    result = mod_switch_post.figures(record(v1_common=common), VDD)
    assert result["v1_cm_clear_min_v"] == pytest.approx(VCM - 0.5, abs=2e-3)
    assert result["v1_cm_clear_max_v"] == pytest.approx(VCM + 0.2, abs=2e-3)
    expected = 12 * PERIOD + 1.5 * PERIOD * np.sqrt(2 * np.log(abs(second) / 0.03))
    assert result["v1_cm_recovery_ns"] == pytest.approx(expected * 1e9, abs=0.25 * PERIOD * 1e9)


def test_recovery_on_the_second_integrator():
    time = np.arange(0, 200 * PERIOD, PERIOD / 40)
    result = mod_switch_post.figures(record(v1_common=np.full_like(time, VCM), v2_common=dip(time, 0.2)), VDD)
    assert result["v1_cm_recovery_ns"] == 0
    assert result["v2_cm_recovery_ns"] == pytest.approx(TAU * np.log(0.2 / 0.03) * 1e9, rel=0.01)


def test_common_mode_still_moving_at_the_end_of_clear():
    time = np.arange(0, 200 * PERIOD, PERIOD / 40)
    common = np.where(time < CLEAR_END, dip(time, 0.5) - 0.2 * (time > BIAS_MOVE), VCM)
    result = mod_switch_post.figures(record(v1_common=common), VDD)
    assert result["v1_cm_recovered"] == 0
    assert result["v1_cm_margin_ns"] == 0
    assert result["v1_cm_clear_end_v"] == pytest.approx(VCM - 0.2, abs=1e-3)


def test_mode_line_moving_before_clear_is_counted():
    result = mod_switch_post.figures(record(bias_move=SWITCH + 10e-9), VDD)
    assert result["mode_line_moves_outside_clear"] == 1


def test_ready_that_never_returns_fails():
    with pytest.raises(ValueError):
        mod_switch_post.figures(record(second_ready=False), VDD)


def test_record_too_short_after_clear_fails():
    data = record()
    keep = data["time"] < READY_SECOND + 10 * PERIOD
    with pytest.raises(ValueError):
        mod_switch_post.figures({name: wave[keep] for name, wave in data.items()}, VDD)


def test_missing_column_fails():
    for name in ("v(xdut.clear_n)", "v(xdut.v2n)"):
        data = record()
        del data[name]
        with pytest.raises(KeyError):
            mod_switch_post.figures(data, VDD)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "mod_switch.txt"
    path.write_text("time v(clk)\n0 0\n1e-9 nan\n")
    with pytest.raises(ValueError):
        mod_switch_post.figures(wrdata.read(path), VDD)


def test_recovery_without_samples_fails():
    with pytest.raises(ValueError):
        mod_switch_post.recovery([], [], 0.0, VCM)
