import os
import subprocess
import sys

import numpy as np
import pytest

from quivra import settle_post

VDD = 1.8
PERIOD = 1 / 44.8e6
STEP = 10e-12
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VREFP, VREFN = 1.15, 0.65
KSTEP = 3


def record(vstep, tau, transfer=1.0, sign=1.0, stopped=True):
    """A made-up record of the bench: clean phases stopping in ph2 after the step's ph1 (unless
    told not to), the decision low from cycle KSTEP, and v1 as one exponential of the given time
    constant towards transfer times the ideal step."""
    stop = (KSTEP + 2) * PERIOD + 120e-9
    time = np.arange(0, stop, STEP)
    cycle = time / PERIOD
    phase = cycle - np.floor(cycle)
    held = stopped & (cycle >= KSTEP + 0.5)
    ph1 = np.where(~held & (phase < 0.48), VDD, 0.0)
    ph2 = np.where(held | ((phase > 0.5) & (phase < 0.98)), VDD, 0.0)
    d = np.where(cycle >= KSTEP + 0.05, 0.0, VDD)

    start = (KSTEP + 0.5) * PERIOD + 50e-12
    vin = np.where((cycle > KSTEP - 0.1) & (cycle < KSTEP + 0.6), vstep, 0.5)
    ideal = 0.5 * (vstep + (VREFP - VREFN))
    v1 = np.where(time < start, 0.0, sign * transfer * ideal * (1 - np.exp(-(time - start) / tau)))
    return {"time": time, "v(ph1)": ph1, "v(ph2)": ph2, "v(d)": d,
            "v(v1p)": 0.9 + v1 / 2, "v(v1n)": 0.9 - v1 / 2,
            "v(vinp_s)": 0.9 + vin / 2, "v(vinn_s)": 0.9 - vin / 2,
            "v(vrefp_s)": np.full_like(time, VREFP), "v(vrefn_s)": np.full_like(time, VREFN)}


def records(tau_full=1e-9, tau_half=1e-9, transfer_full=1.0, transfer_half=1.0, sign=1.0):
    return {"full": record(0.5, tau_full, transfer_full, sign=sign),
            "half": record(0.0, tau_half, transfer_half, sign=sign)}


def test_known_steps_settle_in_ln_200_time_constants():
    values = settle_post.figures(records(), VDD)
    assert values["settle_full_ns"] == pytest.approx(np.log(200), rel=0.02)
    assert values["settle_half_ns"] == pytest.approx(np.log(200), rel=0.02)
    assert values["transfer_full_pct"] == pytest.approx(0, abs=0.01)
    assert values["transfer_half_pct"] == pytest.approx(0, abs=0.01)
    assert values["step_linearity_pct"] == pytest.approx(0, abs=0.01)


def test_slower_step_sets_the_figure_in_either_order():
    slow_full = settle_post.figures(records(tau_full=1.5e-9), VDD)
    slow_half = settle_post.figures(records(tau_half=1.5e-9), VDD)
    assert slow_full["settle_ns"] == pytest.approx(1.5 * np.log(200), rel=0.02)
    assert slow_half["settle_ns"] == pytest.approx(1.5 * np.log(200), rel=0.02)
    assert slow_full["settle_ns"] == slow_full["settle_full_ns"]
    assert slow_half["settle_ns"] == slow_half["settle_half_ns"]


def test_half_transfer_and_swapped_sign_show_in_the_transfer_error():
    half = settle_post.figures(records(transfer_full=0.5), VDD)
    assert half["transfer_full_pct"] == pytest.approx(-50, abs=0.1)
    assert half["step_linearity_pct"] == pytest.approx(-50, abs=0.1)
    swapped = settle_post.figures(records(sign=-1.0), VDD)
    assert swapped["transfer_full_pct"] == pytest.approx(-200, abs=0.1)


def test_compressed_full_step_shows_in_the_linearity():
    values = settle_post.figures(records(transfer_full=0.99), VDD)
    assert values["step_linearity_pct"] == pytest.approx(-1.0, abs=0.02)


def test_window_is_the_width_of_the_phase_2_before_the_step():
    start, end = settle_post.step_window(record(0.5, 1e-9), VDD)
    assert start == pytest.approx((KSTEP + 0.5) * PERIOD, abs=2 * STEP)
    assert end - start == pytest.approx(0.48 * PERIOD, abs=2 * STEP)


def test_step_that_has_not_settled_in_the_run_fails():
    with pytest.raises(ValueError):
        settle_post.figures(records(tau_full=15e-9), VDD)


def test_step_settled_only_after_the_window_fails():
    # 2.5 ns settles in 13 ns, after the 10.7 ns window but well inside the run
    with pytest.raises(ValueError, match="end of the window"):
        settle_post.figures(records(tau_half=2.5e-9), VDD)


def test_phase_2_that_ends_after_the_step_fails():
    broken = records()
    broken["full"] = record(0.5, 1e-9, stopped=False)
    with pytest.raises(ValueError, match="phase 2 of the step ends"):
        settle_post.figures(broken, VDD)


def test_missing_column_fails():
    broken = records()
    del broken["half"]["v(vrefn_s)"]
    with pytest.raises(KeyError):
        settle_post.figures(broken, VDD)


def test_garbled_record_fails_the_run(tmp_path):
    for name in ("int1_full.txt", "int1_half.txt"):
        (tmp_path / name).write_text("time v(ph2)\n0 0\n1e-9 garbled\n")
    result = subprocess.run([sys.executable, "-m", "quivra.settle_post"], cwd=ROOT, capture_output=True,
                            text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"})
    assert result.returncode == 1
    assert "settle_ns" not in result.stdout
