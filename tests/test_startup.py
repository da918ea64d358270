import numpy as np
import pytest

from quivra import startup


def test_start_is_the_later_of_common_mode_and_toggle():
    edges = np.arange(10) * 1e-7
    bits = np.array([0, 0, 0, 0, 0, 1, 0, 1, 1, 0])
    early = np.array([0.5, 0.9, 0.9, 0.9, 0.9, 0.9, 0.9, 0.9, 0.9, 0.9])
    late = np.array([0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.9, 0.9, 0.9])

    # bits first toggle at edge 5; the late common mode holds from edge 7, where they toggle again
    assert startup.startup_time(edges, bits, [early], 0.9, 0.05, 0) == pytest.approx(5e-7)
    assert startup.startup_time(edges, bits, [early, late], 0.9, 0.05, 0) == pytest.approx(7e-7)
    assert startup.startup_time(edges, bits, [late, early], 0.9, 0.05, 0) == pytest.approx(7e-7)


def test_ramp_start_is_subtracted():
    edges = np.arange(6) * 1e-7 + 1e-6
    bits = np.array([0, 1, 0, 1, 0, 1])
    cm = np.full(6, 0.9)
    assert startup.startup_time(edges, bits, [cm], 0.9, 0.05, 1e-6) == pytest.approx(1e-7)


def test_unsettled_or_stuck_fails():
    edges = np.arange(6) * 1e-7
    with pytest.raises(startup.StartupError):
        startup.startup_time(edges, np.array([0, 1, 0, 1, 0, 1]), [np.full(6, 0.5)], 0.9, 0.05, 0)
    with pytest.raises(startup.StartupError):
        startup.startup_time(edges, np.zeros(6), [np.full(6, 0.9)], 0.9, 0.05, 0)
    with pytest.raises(startup.StartupError):
        startup.startup_time(edges, np.zeros(4), [np.full(6, 0.9)], 0.9, 0.05, 0)
