import os
import subprocess
import sys

import numpy as np
import pytest

from quivra import comparator

VDD = 1.8
PERIOD = 1 / 44.8e6
STEP = 2e-12
CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def ramp_wave(time, edges, values, start, width):
    """Piecewise-linear wave that ramps to each value over width, centred on each edge."""
    points_t = [time[0]]
    points_v = [start]
    level = start
    for edge, value in zip(edges, values):
        points_t += [edge - width / 2, edge + width / 2]
        points_v += [level, value]
        level = value
    points_t.append(time[-1])
    points_v.append(level)
    return np.interp(time, points_t, points_v)


def comparator_model(inputs, offset, width):
    """Decisions of a comparator whose trip point moves by width/2 towards the previous decision."""
    bits = []
    previous = 0
    for x in inputs:
        trip = offset - width / 2 if previous else offset + width / 2
        previous = int(x > trip)
        bits.append(previous)
    return bits


def synthetic(inputs, offset=0.0, width=0.0, delay=lambda x: 0.5e-9, skew=50e-12):
    """Clock, inputs and outputs of a comparator bench, one input a rising clk."""
    cycles = len(inputs)
    time = np.arange(0, (cycles + 0.6) * PERIOD, STEP)
    rises = np.arange(cycles) * PERIOD + 50e-12
    clock_edges = np.sort(np.concatenate((rises, rises + PERIOD / 2)))
    clock_values = [VDD if i % 2 == 0 else 0.0 for i in range(clock_edges.size)]
    clock = ramp_wave(time, clock_edges, clock_values, 0.0, 100e-12)

    changes = np.arange(1, cycles) * PERIOD - PERIOD / 2 + 1e-9
    diff = ramp_wave(time, changes, inputs[1:], inputs[0], 200e-12)

    bits = comparator_model(inputs, offset, width)
    out_edges, out_b_edges, out_values = [], [], []
    for k in range(1, cycles):
        if bits[k] != bits[k - 1]:
            out_edges.append(rises[k] + delay(inputs[k]))
            out_b_edges.append(rises[k] + delay(inputs[k]) + skew)
            out_values.append(bits[k] * VDD)
    start = bits[0] * VDD
    dout = ramp_wave(time, out_edges, out_values, start, 40e-12)
    d_b = ramp_wave(time, out_b_edges, [VDD - v for v in out_values], VDD - start, 40e-12)
    return time, clock, 0.9 + diff / 2, 0.9 - diff / 2, dout, d_b


def program(levels=(-4e-3, -2e-3, -1e-3, -0.5e-3, 0.0, 0.5e-3, 1e-3, 2e-3, 4e-3)):
    sequence = [-0.25, 1e-3, -1e-3, 0.01, -0.01, 0.25, -0.25]
    for x in levels:
        sequence += [0.25, x, -0.25, x]
    return sequence


def test_delay_is_taken_from_the_rising_clk():
    waves = synthetic(program(), delay=lambda x: 0.6e-9)
    _, inputs, bits, delay = comparator.decisions(*waves, VDD)
    shortest, longest = comparator.delay_range(inputs, bits, delay)
    assert shortest == pytest.approx(0.6e-9, abs=5e-12)
    assert longest == pytest.approx(0.65e-9, abs=5e-12)


def test_small_overdrive_sets_the_longest_delay_in_either_order():
    slow_small = synthetic(program(), delay=lambda x: 0.4e-9 + 1e-12 / max(abs(x), 1e-3))
    slow_large = synthetic(program(), delay=lambda x: 0.4e-9 + 4e-9 * abs(x), skew=-30e-12)
    _, inputs, bits, delay = comparator.decisions(*slow_small, VDD)
    assert comparator.delay_range(inputs, bits, delay) == pytest.approx((0.404e-9, 1.45e-9), abs=5e-12)
    _, inputs, bits, delay = comparator.decisions(*slow_large, VDD)
    assert comparator.delay_range(inputs, bits, delay) == pytest.approx((0.374e-9, 1.4e-9), abs=5e-12)


def test_trip_points_follow_offset_and_hysteresis():
    waves = synthetic(program(), offset=0.3e-3, width=2.5e-3)
    _, inputs, bits, _ = comparator.decisions(*waves, VDD)
    after_positive, after_negative = comparator.trip_points(inputs, bits)
    # model trips at -0.95 mV after a positive decision and +1.55 mV after a negative one
    assert after_positive == pytest.approx(-0.75e-3, abs=1e-5)
    assert after_negative == pytest.approx(1.5e-3, abs=1e-5)


def test_reversed_hysteresis_keeps_its_sign():
    waves = synthetic(program(), width=-3e-3)
    _, inputs, bits, _ = comparator.decisions(*waves, VDD)
    after_positive, after_negative = comparator.trip_points(inputs, bits)
    assert after_positive == pytest.approx(1.5e-3, abs=1e-5)
    assert after_negative == pytest.approx(-1.5e-3, abs=1e-5)


def test_post_prints_the_figures(tmp_path):
    waves = synthetic(program(), offset=0.2e-3, width=1e-3, delay=lambda x: 0.6e-9)
    names = ["time", "v(clk)", "v(v2p)", "v(v2n)", "v(dout)", "v(d_b)"]
    np.savetxt(tmp_path / "comparator.txt", np.column_stack(waves), header=" ".join(names), comments="")
    result = run_post(tmp_path)
    assert result.returncode == 0
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(values["hysteresis_mv"]) == pytest.approx(1.0, abs=0.01)
    assert float(values["offset_mv"]) == pytest.approx(0.25, abs=0.01)
    assert float(values["delay_min_ns"]) == pytest.approx(0.6, abs=0.005)
    assert float(values["delay_max_ns"]) == pytest.approx(0.65, abs=0.005)


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, "-m", "quivra.comparator_post"], env=environment,
                          capture_output=True, text=True, cwd=ROOT)


def test_missing_and_garbled_records_fail(tmp_path):
    assert run_post(tmp_path).returncode != 0
    for name in ("comparator_garbled.txt", "comparator_missing_column.txt"):
        (tmp_path / "comparator.txt").write_text(open(os.path.join(CASES, name)).read())
        assert run_post(tmp_path).returncode != 0


def test_unsettled_output_fails():
    time, clock, v2p, v2n, dout, d_b = synthetic(program(), delay=lambda x: 0.6e-9)
    dout = np.where((time > 3 * PERIOD) & (time < 4 * PERIOD), VDD / 2, dout)
    with pytest.raises(comparator.ComparatorError):
        comparator.decisions(time, clock, v2p, v2n, dout, d_b, VDD)


def test_glitch_fails():
    time, clock, v2p, v2n, dout, d_b = synthetic(program(), delay=lambda x: 0.6e-9)
    glitch = (time > 9.1 * PERIOD) & (time < 9.2 * PERIOD)
    dout = np.where(glitch, VDD - dout, dout)
    with pytest.raises(comparator.ComparatorError):
        comparator.decisions(time, clock, v2p, v2n, dout, d_b, VDD)


def test_staircase_that_misses_the_trip_point_fails():
    waves = synthetic(program(levels=(1e-3, 2e-3, 4e-3)))
    _, inputs, bits, _ = comparator.decisions(*waves, VDD)
    with pytest.raises(comparator.ComparatorError):
        comparator.trip_points(inputs, bits)


def test_missing_small_overdrive_fails():
    sequence = [-0.25, 0.01, -0.01, 0.25, -0.25] + [0.25, 0.0, -0.25, 0.0]
    _, inputs, bits, delay = comparator.decisions(*synthetic(sequence), VDD)
    with pytest.raises(comparator.ComparatorError):
        comparator.delay_range(inputs, bits, delay)


def test_trip_resolution_is_the_wider_staircase_step_in_either_order():
    # steps of 0.5 mV around the trip after a positive decision, 2 mV after a negative one
    fine_first = [-0.25, 0.25, -0.25]
    for x in (-1e-3, -0.5e-3, 0.5e-3, 1e-3):
        fine_first += [0.25, x]
    for x in (-4e-3, -2e-3, 2e-3, 4e-3):
        fine_first += [-0.25, x]
    coarse_first = [-0.25, 0.25, -0.25]
    for x in (-4e-3, -2e-3, 2e-3, 4e-3):
        coarse_first += [0.25, x]
    for x in (-1e-3, -0.5e-3, 0.5e-3, 1e-3):
        coarse_first += [-0.25, x]
    for sequence in (fine_first, coarse_first):
        _, inputs, bits, _ = comparator.decisions(*synthetic(sequence), VDD)
        assert comparator.trip_resolution(inputs, bits) == pytest.approx(4e-3, abs=1e-9)


def test_trip_resolution_of_the_bench_program():
    _, inputs, bits, _ = comparator.decisions(*synthetic(program()), VDD)
    assert comparator.trip_resolution(inputs, bits) == pytest.approx(0.5e-3, abs=1e-9)


def test_trip_resolution_without_a_trip_point_fails():
    waves = synthetic(program(levels=(1e-3, 2e-3, 4e-3)))
    _, inputs, bits, _ = comparator.decisions(*waves, VDD)
    with pytest.raises(comparator.ComparatorError):
        comparator.trip_resolution(inputs, bits)
