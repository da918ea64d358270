import numpy as np
import pytest

from quivra import mode_switch_trace

VDD = 1.8
PERIOD = 25e-9
CLEAR_START = 60.3 * PERIOD
MOVE = CLEAR_START + 1.1 * PERIOD
CLEAR_END = CLEAR_START + 40 * PERIOD
RATIO = 0.64


def step(time, on, off=None):
    wave = np.where(time >= on, VDD, 0.0)
    if off is not None:
        wave = np.where(time >= off, 0.0, wave)
    return wave


def record(ratio=RATIO, shift_step=-0.3):
    time = np.arange(0, 120 * PERIOD, PERIOD / 50)
    data = {"time": time, "v(clk)": np.where((time % PERIOD) < PERIOD / 2, VDD, 0.0)}
    data["v(xdut.clear_n)"] = np.maximum(step(time, 5 * PERIOD, CLEAR_START), step(time, CLEAR_END))
    data["v(xdut.bias_wide)"] = step(time, MOVE)
    for path in mode_switch_trace.BIAS_LINES.values():
        data[f"v(xdut.{path})"] = np.full_like(time, 0.7)
    data["v(xdut.xint1.xota.vb1_rep)"] = np.where(time > MOVE, 0.75, 0.65)
    for stage in ("xint1.xota", "xint2.xota"):
        for name in ("tail", "cg1", "cg2", "cm1", "cm2", "r1pa", "r1pb", "r2pa", "r2pb"):
            data[f"v(xdut.{stage}.{name})"] = np.full_like(time, 0.5)
        for name in ("o1p", "o1n"):
            data[f"v(xdut.{stage}.{name})"] = np.full_like(time, 0.9)
    for name in ("v1p", "v1n", "v2p", "v2n"):
        data[f"v(xdut.{name})"] = np.full_like(time, 0.9)

    # the first stage's stored shift takes one geometric step at each ph2, which ends at the rising clk
    refreshes = np.maximum(np.ceil((time - MOVE) / PERIOD), 0)
    error = np.where(time > MOVE, shift_step * ratio ** refreshes, 0.0)
    data["v(xdut.xint1.xota.cm1)"] = 0.5 - np.where(time > MOVE, shift_step - error, 0.0)
    data["v(xdut.xint1.xota.r1pa)"] = np.where(time > MOVE, 0.5 + shift_step, 0.5)
    return data


def test_geometric_decay_is_read_per_clock():
    _, figures = mode_switch_trace.trace(record(), VDD)
    assert figures["ota1_stage1_shift_decay_per_clock"] == pytest.approx(RATIO, abs=0.01)
    assert figures["ota1_stage1_shift_step_mv"] == pytest.approx(-300, abs=1)
    assert figures["ota1_stage1_cr_step_mv"] == pytest.approx(-300, abs=1)
    assert figures["vb1_rep_step_mv"] == pytest.approx(100, abs=1)
    assert figures["vb1_tail_step_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["period_ns"] == pytest.approx(PERIOD * 1e9, abs=0.01)


@pytest.mark.parametrize("ratio", [0.4, 0.8])
def test_decay_tells_fast_from_slow(ratio):
    _, figures = mode_switch_trace.trace(record(ratio=ratio), VDD)
    assert figures["ota1_stage1_shift_decay_per_clock"] == pytest.approx(ratio, abs=0.01)


def test_decay_skips_small_and_sign_changing_errors():
    errors = [0.3, 0.15, -0.075, 0.0375, 0.01875, 0.009, 0.0045]
    ratio, count = mode_switch_trace.decay_per_clock(errors)
    assert ratio == pytest.approx(0.5)
    assert count == 3


def test_decay_without_enough_clocks_fails():
    with pytest.raises(ValueError):
        mode_switch_trace.decay_per_clock([0.3, 0.005, 0.001])


def test_reference_share():
    assert mode_switch_trace.reference_share(6.0, 4.5) == pytest.approx(0.36)
    assert mode_switch_trace.reference_share(4.5, 6.0) == pytest.approx(0.64)


def test_record_without_bias_move_fails():
    data = record()
    data["v(xdut.bias_wide)"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError):
        mode_switch_trace.trace(data, VDD)


def test_missing_node_fails():
    data = record()
    del data["v(xdut.xint2.xota.cm2)"]
    with pytest.raises(KeyError):
        mode_switch_trace.trace(data, VDD)


def test_missing_record_fails(tmp_path):
    assert mode_switch_trace.main([str(tmp_path), "--vdd", "1.8"]) == 1
