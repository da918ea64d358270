import math
import os
import subprocess
import sys

import numpy as np
import pytest

from quivra import step_margin

VDD = 1.8
STEP = 20e-12
UP, DOWN, STOP = 30e-9, 70e-9, 110e-9
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def second_order(time, zeta, natural):
    """Unit step response of a two-pole closed loop, zero before time zero."""
    t = np.clip(time, 0, None)
    if zeta < 1:
        damped = natural * math.sqrt(1 - zeta ** 2)
        phase = math.acos(zeta)
        response = 1 - np.exp(-zeta * natural * t) * np.sin(damped * t + phase) / math.sqrt(1 - zeta ** 2)
    else:
        low = natural * (zeta - math.sqrt(zeta ** 2 - 1))
        high = natural * (zeta + math.sqrt(zeta ** 2 - 1))
        response = 1 - (high * np.exp(-low * t) - low * np.exp(-high * t)) / (high - low)
    return np.where(time > 0, response, 0.0)


def record(zeta_up=0.5, zeta_down=None, natural=2 * math.pi * 300e6, size=2e-3, sign=1.0,
           drift=0.0, phase=1):
    zeta_down = zeta_up if zeta_down is None else zeta_down
    time = np.arange(0, STOP, STEP)
    vout = sign * size * (second_order(time - UP, zeta_up, natural)
                          - second_order(time - DOWN, zeta_down, natural)) + drift * time
    vgate = np.where((time > UP) & (time < DOWN), 2e-3, 0.0)
    high = np.full_like(time, VDD)
    low = np.zeros_like(time)
    return {"time": time, "vout": vout, "vcmout": np.full_like(time, 0.9), "vin": vgate * 0.1,
            "vgate": vgate, "ph1": high if phase == 1 else low, "ph2": low if phase == 1 else high}


def test_relation_against_hand_values():
    assert step_margin.damping(math.exp(-math.pi * 0.5 / math.sqrt(0.75))) == pytest.approx(0.5, rel=1e-9)
    assert step_margin.phase_margin(0.5) == pytest.approx(51.83, abs=0.01)
    assert step_margin.phase_margin(0.7) == pytest.approx(65.16, abs=0.01)
    assert step_margin.phase_margin(1.0) == pytest.approx(76.35, abs=0.01)


@pytest.mark.parametrize("zeta", [0.3, 0.5, 0.7])
def test_known_second_order_step_gives_its_margin(zeta):
    values = step_margin.figures(record(zeta), VDD)
    overshoot = math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    assert values["overshoot_pct"] == pytest.approx(overshoot * 100, rel=0.01)
    assert values["pm_step_deg"] == pytest.approx(step_margin.phase_margin(zeta), abs=0.2)
    assert values["pm_step_bound"] == 0
    crossover = 300e6 * math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)
    assert values["crossover_step_mhz"] == pytest.approx(crossover / 1e6, rel=0.01)
    assert values["step_mv"] == pytest.approx(2.0, rel=1e-3)
    assert values["step_phase"] == 1


def test_falling_and_inverted_steps_give_the_same_margin():
    rising = step_margin.figures(record(0.5), VDD)
    inverted = step_margin.figures(record(0.5, sign=-1.0), VDD)
    assert rising["pm_down_deg"] == pytest.approx(rising["pm_up_deg"], abs=0.05)
    assert inverted["pm_up_deg"] == pytest.approx(rising["pm_up_deg"], abs=0.05)
    assert inverted["pm_down_deg"] == pytest.approx(rising["pm_up_deg"], abs=0.05)


@pytest.mark.parametrize("zetas", [(0.4, 0.6), (0.6, 0.4)])
def test_lower_margin_is_taken_in_either_order(zetas):
    values = step_margin.figures(record(*zetas), VDD)
    assert values["pm_step_deg"] == pytest.approx(step_margin.phase_margin(0.4), abs=0.2)
    assert max(values["pm_up_deg"], values["pm_down_deg"]) == pytest.approx(
        step_margin.phase_margin(0.6), abs=0.2)


def test_drift_is_taken_out():
    values = step_margin.figures(record(0.5, drift=2.0), VDD)
    assert values["pm_step_deg"] == pytest.approx(step_margin.phase_margin(0.5), abs=0.2)
    assert values["drift_mv_per_us"] == pytest.approx(2e-3, rel=0.01)


def test_no_overshoot_gives_the_bound_plainly():
    values = step_margin.figures(record(1.5), VDD)
    assert values["pm_step_bound"] == 1
    assert values["overshoot_pct"] < step_margin.FLOOR * 100
    assert 75 < values["pm_step_deg"] < 76.4
    assert "crossover_step_mhz" not in values


def test_held_phase_two_is_read():
    assert step_margin.figures(record(0.5, phase=2), VDD)["step_phase"] == 2


def test_phase_change_inside_the_window_fails():
    data = record(0.5)
    data["ph1"] = np.where(data["time"] > 50e-9, 0.0, VDD)
    with pytest.raises(step_margin.StepError):
        step_margin.figures(data, VDD)


def test_unsettled_step_fails():
    data = record(0.5)
    data["vout"] = data["vout"] + np.where(data["time"] > UP, 1e-3 * (data["time"] - UP) / 1e-8, 0.0)
    with pytest.raises(step_margin.StepError):
        step_margin.figures(data, VDD)


def test_missing_column_or_edge_fails():
    data = record(0.5)
    del data["vgate"]
    with pytest.raises(step_margin.StepError):
        step_margin.figures(data, VDD)
    data = record(0.5)
    data["vgate"] = np.where(data["time"] > UP, 2e-3, 0.0)
    with pytest.raises(step_margin.StepError):
        step_margin.figures(data, VDD)


def write(path, data):
    names = list(step_margin.COLUMNS)
    rows = np.column_stack([data[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD), PYTHONPATH=ROOT)
    return subprocess.run([sys.executable, "-m", "quivra.step_margin"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_post_prints_figures_from_a_record(tmp_path):
    write(tmp_path / "step.txt", record(0.5))
    result = run_post(tmp_path)
    assert result.returncode == 0
    assert "pm_step_deg = 51.8" in result.stdout


@pytest.mark.parametrize("content", [None, "time vout\n1 2\n", "garbled\n"])
def test_post_fails_on_a_missing_or_garbled_record(tmp_path, content):
    if content is not None:
        (tmp_path / "step.txt").write_text(content)
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert "=" not in result.stdout
