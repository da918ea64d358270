import os

import pytest

from quivra import noise_summary

CASE = os.path.join(os.path.dirname(__file__), "cases", "noise_summary.log")


def case_lines():
    with open(CASE) as handle:
        return handle.read().splitlines()


def test_device_powers_add_to_the_total():
    total, powers = noise_summary.shares(case_lines())
    assert total == pytest.approx(2e-9)
    assert powers["xbias.xt1a1"] == pytest.approx(9e-10)
    assert powers["xdut.xrb1"] == pytest.approx(2e-10)
    assert powers["rvrefp"] == pytest.approx(1e-10)
    assert sum(powers.values()) == pytest.approx(total)


def test_groups():
    _, powers = noise_summary.shares(case_lines())
    groups = noise_summary.grouped(powers)
    assert groups["tail reference chain"] == pytest.approx(9e-10)
    assert groups["first-stage loads"] == pytest.approx(4e-10)
    assert groups["input pair"] == pytest.approx(4e-10)
    assert groups["cmfb gate resistors"] == pytest.approx(2e-10)
    assert groups["other"] == pytest.approx(1e-10)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_device_first_in_either_order(order):
    lines = case_lines()
    body = [line for line in lines if line.startswith("onoise_total.m.")]
    rest = [line for line in lines if line not in body]
    total, powers = noise_summary.shares(rest + body[::order])
    report = noise_summary.report(total, powers)
    devices = [line for line in report if line.startswith("device ")]
    assert devices[0].startswith("device xbias.xt1a1: 9e-10 V^2, 45.0%")


def test_missing_total_fails():
    lines = [line for line in case_lines() if not line.startswith("onoise_total =")]
    with pytest.raises(noise_summary.SummaryError):
        noise_summary.shares(lines)


def test_garbled_entry_fails():
    lines = case_lines() + ["onoise_total.m.xdut.xinn.msky130_fd_pr__pfet_01v8_lvt = nan1.2e-5x"]
    with pytest.raises(noise_summary.SummaryError):
        noise_summary.shares(lines)


def test_shares_short_of_the_total_fail():
    lines = [line for line in case_lines() if "xt1a1" not in line]
    total, powers = noise_summary.shares(lines)
    with pytest.raises(noise_summary.SummaryError):
        noise_summary.report(total, powers)


def test_missing_log_fails(tmp_path):
    with pytest.raises(SystemExit):
        noise_summary.main([str(tmp_path / "run.log")])
