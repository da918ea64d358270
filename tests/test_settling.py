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


def test_unsettled_and_bad_windows_fail():
    time, wave = exponential(5e-9, end=12e-9)
    with pytest.raises(settling.SettlingError):
        settling.settle_time(time, np.where(time > 11.99e-9, 0.0, wave), 1e-9, 12e-9, 0.005)
    with pytest.raises(settling.SettlingError):
        settling.settle_time(time, wave, 1e-9, 50e-9, 0.005)
    with pytest.raises(settling.SettlingError):
        settling.settle_time(time, np.zeros_like(time), 1e-9, 10e-9, 0.005)
