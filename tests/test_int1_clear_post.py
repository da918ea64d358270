import numpy as np
import pytest

from quivra import int1_clear_post

VDD = 1.8
VCM = 0.9
PERIOD = 22e-9
START = 25.3 * PERIOD
END = 65.3 * PERIOD
TAU = 3 * PERIOD


def record(depth=0.5, differential_tau=PERIOD, second_clear=True):
    time = np.arange(0, 70 * PERIOD, PERIOD / 40)
    clock = np.where((time % PERIOD) < PERIOD / 2, VDD, 0.0)
    clear_n = np.where((time > 19.3 * PERIOD) & ((time < START) | (time > END)), VDD, 0.0)
    if not second_clear:
        clear_n = np.where(time > 19.3 * PERIOD, VDD, 0.0)
    since = np.maximum(time - START, 0.0)
    differential = np.where(time < START, 0.5, 0.5 * np.exp(-since / differential_tau))
    common = np.where(time < START, VCM, VCM - depth * (since / TAU) * np.exp(1 - since / TAU))
    return {
        "time": time,
        "v(clk)": clock,
        "v(clear_n)": clear_n,
        "v(v1p)": common + differential / 2,
        "v(v1n)": common - differential / 2,
        "v(vcmi)": 0.45 + 0.4 * (common - VCM),
        "v(xint1.xota.o1p)": 0.72 - differential / 10,
        "v(xint1.xota.o1n)": 0.72 + differential / 10 * (time > START),
    }


def test_known_clear():
    result = int1_clear_post.figures(record(), VDD)
    assert result["clear_clocks"] == 40
    assert result["v1_diff_start_v"] == pytest.approx(0.5, abs=1e-3)
    short = (np.ceil(START / PERIOD) + 1) * PERIOD - START
    assert result["v1_diff_after_short_clear_v"] == pytest.approx(0.5 * np.exp(-short / PERIOD), abs=2e-3)
    assert result["v1_cm_clear_min_v"] == pytest.approx(VCM - 0.5, abs=2e-3)
    assert result["v1_cm_clear_max_v"] == pytest.approx(VCM, abs=1e-3)
    assert result["v1_cm_final_v"] == pytest.approx(VCM, abs=1e-3)
    assert result["v1_cm_recovered"] == 1
    assert result["vcmi_start_v"] == pytest.approx(0.45, abs=1e-3)
    assert result["o1_diff_clear_max_v"] == pytest.approx(0.1, abs=3e-3)
    assert result["vcmi_clear_min_v"] == pytest.approx(0.45 - 0.2, abs=2e-3)
    assert result["vcmi_clear_max_v"] == pytest.approx(0.45, abs=1e-3)


@pytest.mark.parametrize("depth", [0.25, 0.5])
def test_recovery_grows_with_the_dip(depth):
    result = int1_clear_post.figures(record(depth=depth), VDD)
    # the dip's tail (t/tau) e^(1 - t/tau) falls to 0.03/depth
    since = np.linspace(TAU, 40 * TAU, 200000)
    expected = since[np.argmax(depth * (since / TAU) * np.exp(1 - since / TAU) < 0.03)]
    assert result["v1_cm_recovery_ns"] == pytest.approx(expected * 1e9, rel=0.03)
    assert result["v1_cm_recovery_clocks"] == pytest.approx(expected / PERIOD, rel=0.03)


def test_slow_differential_is_timed():
    fast = int1_clear_post.figures(record(differential_tau=PERIOD), VDD)
    slow = int1_clear_post.figures(record(differential_tau=4 * PERIOD), VDD)
    assert slow["v1_diff_within_10mv_ns"] > 3 * fast["v1_diff_within_10mv_ns"]
    assert fast["v1_diff_clear_end_v"] == pytest.approx(0, abs=1e-6)
    late = (np.floor(END / PERIOD)) * PERIOD - START
    assert slow["v1_diff_clear_end_v"] == pytest.approx(0.5 * np.exp(-late / (4 * PERIOD)), abs=1e-4)
    assert slow["v1_diff_within_10mv_ns"] == pytest.approx(4 * PERIOD * np.log(50) * 1e9, abs=PERIOD * 1e9)


def test_clear_that_never_ends_fails():
    with pytest.raises(ValueError):
        int1_clear_post.figures(record(second_clear=False), VDD)


def test_missing_column_fails():
    data = record()
    del data["v(vcmi)"]
    with pytest.raises(KeyError):
        int1_clear_post.figures(data, VDD)
