import numpy as np
import pytest

from quivra import settling


def exponential(tau, step=0.5, start=1e-9, end=12e-9, sign=1):
    time = np.linspace(0, end, 12001)
    wave = np.where(time < start, 0.0, sign * step * (1 - np.exp(-(time - start) / tau)))
    return time, wave


def test_single_pole_settles_in_ln_200_time_constants():
    tau = 1e-9
    time, wave = exponential(tau, end=30e-9)
    result = settling.settle_time(time, wave, 1e-9, 30e-9, 0.005)
    assert result == pytest.approx(tau * np.log(200), rel=0.01)


def test_sign_of_step_does_not_matter():
    up = settling.settle_time(*exponential(1e-9, end=30e-9), 1e-9, 30e-9, 0.005)
    down = settling.settle_time(*exponential(1e-9, end=30e-9, sign=-1), 1e-9, 30e-9, 0.005)
    assert up == pytest.approx(down, rel=1e-6)


def test_twice_the_time_constant_doubles_the_time():
    one = settling.settle_time(*exponential(0.5e-9, end=30e-9), 1e-9, 30e-9, 0.005)
    two = settling.settle_time(*exponential(1e-9, end=30e-9), 1e-9, 30e-9, 0.005)
    assert two == pytest.approx(2 * one, rel=0.02)


def test_ringing_is_caught_late():
    time = np.linspace(0, 20e-9, 20001)
    wave = 0.5 * (1 - np.exp(-time / 2e-9) * np.cos(2 * np.pi * 1e9 * time))
    result = settling.settle_time(time, wave, 0.0, 20e-9, 0.005)
    assert result > 2e-9 * np.log(200) * 0.9


def test_settled_final_value_sees_an_incomplete_transfer():
    # a window that ends at 3 time constants reads as settled against its own end,
    # but not against the value the step settles to
    tau = 1e-9
    time, wave = exponential(tau, end=4e-9)
    own = settling.settle_time(time, wave, 1e-9, 4e-9, 0.005)
    assert own < 3e-9
    with pytest.raises(settling.SettlingError):
        settling.settle_time(time, wave, 1e-9, 4e-9, 0.005, final=0.5)


def test_settled_final_value_gives_ln_200_time_constants():
    tau = 1e-9
    time, wave = exponential(tau, end=12e-9)
    result = settling.settle_time(time, wave, 1e-9, 12e-9, 0.005, final=0.5)
    assert result == pytest.approx(tau * np.log(200), rel=0.01)


def test_a_smaller_final_value_is_a_larger_step_error():
    # a final value 1% short leaves the exponential's tail outside a 0.5% band
    time, wave = exponential(1e-9, end=12e-9)
    with pytest.raises(settling.SettlingError):
        settling.settle_time(time, wave, 1e-9, 12e-9, 0.005, final=0.495)


def test_settled_value_of_a_flat_tail():
    time, wave = exponential(1e-9, end=100e-9)
    assert settling.settled_value(time, wave, 20e-9, 0.5, 2e-4) == pytest.approx(0.5, rel=1e-6)


def test_settled_value_refuses_a_tail_that_still_moves():
    time, wave = exponential(10e-9, end=100e-9)
    with pytest.raises(settling.SettlingError):
        settling.settled_value(time, wave, 20e-9, 0.5, 2e-4)


def test_settled_value_refuses_a_short_record():
    time, wave = exponential(1e-9, end=30e-9)
    with pytest.raises(settling.SettlingError):
        settling.settled_value(time, wave, 20e-9, 0.5, 2e-4)


def test_unsettled_and_bad_windows_fail():
    time, wave = exponential(5e-9, end=12e-9)
    with pytest.raises(settling.SettlingError):
        settling.settle_time(time, np.where(time > 11.99e-9, 0.0, wave), 1e-9, 12e-9, 0.005)
    with pytest.raises(settling.SettlingError):
        settling.settle_time(time, wave, 1e-9, 50e-9, 0.005)
    with pytest.raises(settling.SettlingError):
        settling.settle_time(time, np.zeros_like(time), 1e-9, 10e-9, 0.005)
