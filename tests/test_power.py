import numpy as np
import pytest

from quivra import power


def test_constant_supplies_add():
    time = np.linspace(0, 1e-6, 101)
    pairs = [(np.full_like(time, 1.8), np.full_like(time, 1e-3)),
             (np.full_like(time, 1.15), np.full_like(time, 2e-4))]
    assert power.average_power(time, pairs, 0, 1e-6) == pytest.approx(1.8e-3 + 0.23e-3)


def test_pulse_current_averages_by_duty():
    time = np.linspace(0, 1e-6, 100001)
    current = np.where((time % 1e-7) < 2.5e-8, 4e-3, 0.0)
    result = power.average_power(time, [(np.full_like(time, 2.0), current)], 0, 1e-6)
    assert result == pytest.approx(2.0 * 1e-3, rel=0.01)


def test_window_selects_part_of_record():
    time = np.linspace(0, 2e-6, 2001)
    current = np.where(time < 1e-6, 1e-3, 3e-3)
    first = power.average_power(time, [(np.ones_like(time), current)], 0, 0.9e-6)
    second = power.average_power(time, [(np.ones_like(time), current)], 1.1e-6, 2e-6)
    assert first == pytest.approx(1e-3)
    assert second == pytest.approx(3e-3)


def test_bad_inputs_fail():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(power.PowerError):
        power.average_power(time, [], 0, 1e-6)
    with pytest.raises(power.PowerError):
        power.average_power(time, [(np.ones(5), np.ones(5))], 0, 1e-6)
    with pytest.raises(power.PowerError):
        power.average_power(time, [(np.ones(11), np.ones(11))], 0, 2e-6)
