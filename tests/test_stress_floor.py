import numpy as np
import pytest

from quivra import stress, stress_floor

NMOS = "sky130_fd_pr__nfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"


def flat(*values):
    return np.array(values, dtype=float)


@pytest.mark.parametrize("order", [1, -1])
def test_ranking_puts_the_larger_device_first(order):
    waves = {"a": flat(0.0, 1.75), "b": flat(0.0, 0.0), "c": flat(-0.03, 1.7)}
    devices = [("cone", MIM, ["a", "b"]), ("ctwo", MIM, ["b", "c"])][::order]
    rows = stress_floor.ranking(waves, devices, 1.7)
    assert [row[1] for row in rows] == ["cone", "ctwo"]
    assert rows[0][0] == pytest.approx(1.75 / 1.7)
    assert rows[0][3] == 1
    assert rows[1][0] == pytest.approx(1.7 / 1.7)


def test_ranking_names_the_pair():
    waves = {"d": flat(1.8), "g": flat(-0.04), "s": flat(0.0), "b": flat(0.0)}
    rows = stress_floor.ranking(waves, [("x1", NMOS, ["d", "g", "s", "b"])], 1.8)
    assert rows[0][2] == "d-g"
    assert rows[0][0] == pytest.approx(1.84 / 1.8)


@pytest.mark.parametrize("order", [1, -1])
def test_excursions_above_and_below(order):
    rails = {"vdd": flat(1.8, 1.8, 1.79, 1.8), "vss": flat(0.0, 0.0, 0.0, 0.01)}
    waves = dict(rails)
    waves["up"] = flat(0.0, 1.806, 1.80, 0.0)[::order]
    waves["down"] = flat(1.8, 0.0, 1.0, -0.004)
    found = stress_floor.excursions(waves, ["up", "down"], "vdd", "vss")
    over, under = found["up"]
    assert over == pytest.approx(0.016 if order == -1 else 0.010)
    assert under == pytest.approx(0.010)
    assert found["down"] == (pytest.approx(0.0), pytest.approx(0.014))


def test_missing_or_bad_input_fails():
    waves = {"vdd": flat(1.8, 1.8), "vss": flat(0.0, 0.0), "x": flat(1.0)}
    with pytest.raises(stress.StressError):
        stress_floor.excursions(waves, ["y"], "vdd", "vss")
    with pytest.raises(stress.StressError):
        stress_floor.excursions(waves, ["x"], "vdd", "vss")
    with pytest.raises(stress.StressError):
        stress_floor.ranking(waves, [], 1.8)
    with pytest.raises(stress.StressError):
        stress_floor.ranking(waves, [("c1", MIM, ["x", "z"])], 1.8)


def test_report_fails_without_a_record(tmp_path):
    assert stress_floor.main([str(tmp_path), "1.8"]) == 1
