import numpy as np
import pytest

from quivra import bitstream


def clock_and_data(bits, period=10e-9, vdd=1.8, points=100):
    time = np.linspace(0, period * len(bits), points * len(bits), endpoint=False)
    phase = (time % period) / period
    clock = np.where(phase < 0.5, vdd, 0.0)
    # data changes mid-high phase, so it is stable at the falling edge
    index = np.minimum((time / period + 0.25).astype(int), len(bits) - 1)
    data = np.asarray(bits)[index] * vdd
    return time, clock, data


def test_sampled_bits_match_pattern():
    pattern = [1, 0, 0, 1, 1, 1, 0, 1]
    time, clock, data = clock_and_data(pattern)
    edges, bits = bitstream.sample_bits(time, clock, data, 1.8)
    assert list(bits) == pattern
    assert edges[0] == pytest.approx(5e-9, abs=0.2e-9)


def test_rising_edge_is_half_a_period_later():
    time, clock, data = clock_and_data([1, 0, 1, 0])
    falling, _ = bitstream.sample_bits(time, clock, data, 1.8)
    rising, _ = bitstream.sample_bits(time, clock, data, 1.8, rising=True)
    assert rising[0] - falling[0] == pytest.approx(5e-9, abs=0.2e-9)


def test_mean_of_quarter_scale_pattern():
    # five ones in eight: (5 - 3) / 8 = 0.25
    bits = [1, 1, 0, 1, 0, 1, 0, 1]
    assert bitstream.mean(bits) == pytest.approx(0.25)
    assert bitstream.mean_error_pct(bits, 0.25) == pytest.approx(0.0)
    assert bitstream.mean_error_pct([1, 1, 1, 1], 0.25) == pytest.approx(75.0)
    assert bitstream.mean_error_pct([0, 0, 0, 0], 0.25) == pytest.approx(125.0)


def test_triangular_mean_weights_the_middle():
    bits = [0, 0, 1, 1, 1, 0, 0]
    assert bitstream.triangular_mean(bits) > bitstream.mean(bits)
    assert bitstream.triangular_mean([1] * 9) == pytest.approx(1.0)
    assert bitstream.triangular_mean([0] * 9) == pytest.approx(-1.0)


def test_undecided_data_fails():
    time, clock, data = clock_and_data([1, 0, 1])
    with pytest.raises(bitstream.BitstreamError):
        bitstream.sample_bits(time, clock, data * 0 + 0.9, 1.8)


def test_empty_and_mismatched_inputs_fail():
    with pytest.raises(bitstream.BitstreamError):
        bitstream.mean([])
    with pytest.raises(bitstream.BitstreamError):
        bitstream.crossings([0, 1, 2], [0, 1], 0.5, True)
    with pytest.raises(bitstream.BitstreamError):
        bitstream.sample_bits(np.arange(10.0), np.zeros(10), np.zeros(10), 1.8)
