import os
import subprocess
import sys

import numpy as np
import pytest

from quivra import settle_post

VDD = 1.8
PERIOD = 1 / 44.8e6
SLOW = PERIOD / 2 + 50e-9
STEP = 20e-12
EDGE = 100e-12
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LN200 = np.log(200)


RETURN = -0.007


def clock_starts():
    """Rise times of clk for cycles -1 to 63: 48 normal clocks, then 16 with a 50 ns ph2."""
    normal = (np.arange(-1, 48) + 1) * PERIOD
    slow = normal[-1] + PERIOD + np.arange(16) * SLOW
    return np.concatenate((normal, slow))


def wandering(cycle):
    return 0.2 * np.sin(1.3 * cycle)


def record(taus=(1e-9, 1e-9, 1e-9, 1e-9), gain=1.0, v2=wandering, garble=None):
    """A made-up record of the bench: v1 holds in ph1 and in ph2 goes exponentially, with the
    block's time constant, towards its start plus gain times the ideal step plus the resonator's
    return of v2, which changes at each clock; the ph2t of a normal clock lasts from 0.52 to 0.98
    of it and a lengthened one 50 ns less 0.4 ns."""
    starts = clock_starts()
    stop = starts[-1] + SLOW
    # every ph2t rise is a point of the record, as the exponential below starts there with a kink
    rises = [start + (PERIOD * 0.52 if cycle < 48 else PERIOD / 2 + 0.2e-9)
             for cycle, start in enumerate(starts, start=-1)]
    time = np.union1d(np.arange(0, stop, STEP), rises)
    u = np.interp(time, starts, np.arange(-1, 64), left=-1, right=63)
    u = np.where(time > starts[-1], 63 + (time - starts[-1]) / SLOW, u)

    ph2t = np.zeros_like(time)
    vin = np.full_like(time, 0.5)
    dec = np.full_like(time, VDD)
    v1 = np.zeros_like(time)
    v2w = np.zeros_like(time)
    level = 0.0
    for cycle, start in enumerate(starts, start=-1):
        width = PERIOD if cycle < 48 else SLOW
        rise = rises[cycle + 1]
        fall = start + width - (0.02 * PERIOD if cycle < 48 else 0.2e-9)
        block, index = divmod(cycle, 16)
        in_seq = cycle >= 0 and index < 14
        vstep, decision = settle_post.SEQUENCE[index] if in_seq else (0.5, 1)
        if garble == cycle:
            decision = 1 - decision
        span = (time >= start) & (time < start + width)
        vin[span] = vstep
        dec[span] = VDD * decision
        # 100 ps edges, with their 50% points at rise and fall
        edge = np.clip((time - rise) / EDGE + 0.5, 0, 1) * np.clip((fall - time) / EDGE + 0.5, 0, 1)
        ph2t = np.maximum(ph2t, VDD * edge)
        v2w[span] = v2(cycle)
        target = level + RETURN * v2(cycle)
        if in_seq:
            target += gain * settle_post.ideal_step(*settle_post.SEQUENCE[index])
        tau = taus[block] if in_seq else 1e-9
        moving = (time >= rise) & (time < start + width)
        v1[(time >= start) & (time < rise)] = level
        v1[moving] = target + (level - target) * np.exp(-(time[moving] - rise) / tau)
        level = target + (level - target) * np.exp(-(fall - rise) / tau)
        v1[(time >= fall) & (time < start + width)] = level
    v1[time < starts[0]] = 0.0
    return {"time": time, "v(u)": u, "v(ph2t)": ph2t, "v(vin)": vin, "v(d)": dec,
            "v(v1p)": 0.9 + v1 / 2, "v(v1n)": 0.9 - v1 / 2,
            "v(v2p)": 0.9 + v2w / 2, "v(v2n)": 0.9 - v2w / 2}


def test_known_steps_settle_in_ln_200_time_constants():
    values = settle_post.figures(record(), VDD)
    for source in settle_post.SOURCES:
        assert values[f"settle_{source}_ns"] == pytest.approx(LN200, rel=0.02)
    assert values["settle_rested_ns"] == pytest.approx(LN200, rel=0.02)
    assert values["unsettled_steps"] == 0
    assert values["transfer_pct"] == pytest.approx(0, abs=0.01)
    assert values["ph2t_ns"] == pytest.approx(0.46 * PERIOD * 1e9, rel=0.01)
    assert values["resonator_return_per_v"] == pytest.approx(RETURN, rel=0.01)


def test_each_source_reads_its_own_block_and_the_slowest_sets_the_figure_in_either_order():
    slow_bench = settle_post.figures(record(taus=(1.5e-9, 1e-9, 1.2e-9, 1e-9)), VDD)
    assert slow_bench["settle_bench_ns"] == pytest.approx(1.5 * LN200, rel=0.02)
    assert slow_bench["settle_stiff_ns"] == pytest.approx(LN200, rel=0.02)
    assert slow_bench["settle_stiff_decoupled_ns"] == pytest.approx(1.2 * LN200, rel=0.02)
    assert slow_bench["settle_ns"] == slow_bench["settle_bench_ns"]
    assert slow_bench["worst_block"] == 0
    slow_stiff = settle_post.figures(record(taus=(1e-9, 1.5e-9, 1.2e-9, 1e-9)), VDD)
    assert slow_stiff["settle_stiff_ns"] == pytest.approx(1.5 * LN200, rel=0.02)
    assert slow_stiff["settle_ns"] == slow_stiff["settle_stiff_ns"]
    assert slow_stiff["worst_block"] == 1


def test_settled_size_comes_from_the_lengthened_block_not_the_ideal_step():
    # 2% more than the ideal step in every block: measured against the ideal, every step would
    # stay 2% away and never settle; against the lengthened block it settles as before
    values = settle_post.figures(record(gain=1.02), VDD)
    assert values["settle_stiff_ns"] == pytest.approx(LN200, rel=0.02)
    assert values["transfer_pct"] == pytest.approx(2.0, rel=0.01)


def test_a_step_still_outside_the_band_reads_as_its_whole_phase():
    # 2.5 ns with a 10.3 ns phase leaves 1.6% of the step at the fall
    values = settle_post.figures(record(taus=(1e-9, 2.5e-9, 1e-9, 1e-9)), VDD)
    assert values["unsettled_steps"] == 14
    assert values["settle_stiff_ns"] == pytest.approx(0.46 * PERIOD * 1e9, rel=0.01)
    assert values["error_at_ph2_end_pct"] == pytest.approx(100 * np.exp(-0.46 * PERIOD / 2.5e-9), rel=0.03)


def test_a_decision_other_than_the_sequence_fails():
    with pytest.raises(ValueError, match="decision"):
        settle_post.figures(record(garble=20), VDD)


def test_the_resonator_return_is_measured_and_taken_out():
    # v2 wanders by up to 0.4 V between blocks, which moves a step by up to 2.8 mV
    values = settle_post.figures(record(), VDD)
    assert values["resonator_moves_mv"] > 1.0
    assert values["settle_stiff_ns"] == pytest.approx(LN200, rel=0.02)


def test_a_v2_that_stays_put_leaves_the_return_unmeasured_and_fails():
    with pytest.raises(ValueError, match="resonator"):
        settle_post.figures(record(v2=lambda cycle: 0.1), VDD)


def test_a_missing_record_fails_the_run(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8", PYTHONPATH=ROOT)
    result = subprocess.run([sys.executable, "-m", "quivra.settle_post"], env=env, cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "settle_ns" not in result.stdout


def test_a_garbled_record_fails_the_run(tmp_path):
    (tmp_path / settle_post.RECORD).write_text("time v(u)\n0 1 2\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8", PYTHONPATH=ROOT)
    result = subprocess.run([sys.executable, "-m", "quivra.settle_post"], env=env, cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
