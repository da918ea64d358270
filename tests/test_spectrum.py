import numpy as np
import pytest

from quivra import sampler_post, spectrum

POINTS = 64


def tone(harmonics=(), offset=0.0, amplitude=0.5, phase=0.3):
    """One period of a sine in 64 coherent samples, with (order, level in dBc) harmonics."""
    angle = 2 * np.pi * np.arange(POINTS) / POINTS + phase
    wave = offset + amplitude * np.sin(angle)
    for order, level in harmonics:
        wave += amplitude * 10 ** (level / 20) * np.sin(order * angle + 1.1 * order)
    return wave


def test_single_harmonic_sets_sfdr():
    assert spectrum.sfdr_db(tone([(3, -60)]), 1) == pytest.approx(60, abs=0.01)


def test_twice_the_harmonic_costs_six_db():
    one = spectrum.sfdr_db(tone([(3, -70)]), 1)
    two = spectrum.sfdr_db(tone([(3, -70 + 20 * np.log10(2))]), 1)
    assert one - two == pytest.approx(20 * np.log10(2), abs=0.01)


@pytest.mark.parametrize("levels", [(-72, -65), (-65, -72)])
def test_largest_spur_wins_in_either_order(levels):
    samples = tone([(2, levels[0]), (3, levels[1])])
    assert spectrum.sfdr_db(samples, 1) == pytest.approx(65, abs=0.01)
    assert spectrum.worst_spur_bin(samples, 1) == (2 if levels[0] > levels[1] else 3)


def test_dc_and_sign_do_not_count():
    plain = spectrum.sfdr_db(tone([(5, -80)]), 1)
    assert spectrum.sfdr_db(tone([(5, -80)], offset=0.9), 1) == pytest.approx(plain, abs=1e-6)
    assert spectrum.sfdr_db(-tone([(5, -80)]), 1) == pytest.approx(plain, abs=1e-6)


def test_tone_found_without_its_bin():
    assert spectrum.sfdr_db(tone([(7, -50)])) == pytest.approx(50, abs=0.01)


def test_aliased_harmonic_is_counted():
    # the 40th harmonic of bin 1 folds to bin 24 of a 64-point record
    assert spectrum.sfdr_db(tone([(40, -66)]), 1) == pytest.approx(66, abs=0.01)


@pytest.mark.parametrize("samples", [[], np.zeros(5), np.full(64, np.nan), np.zeros((8, 8)), np.zeros(64)])
def test_bad_records_fail(samples):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sfdr_db(samples, 1)


def test_bin_outside_record_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sfdr_db(tone(), 40)


def clocked_record(clocks=70, period=10.0, spike=0.3):
    """ph1d high for the first half of each period, a held value that changes at each rising ph1d."""
    time = np.linspace(0, clocks * period, clocks * 200 + 1)
    phase = (time % period) / period
    ph1d = np.where(phase < 0.5, 1.8, 0.0)
    index = np.floor(time / period)
    held = 0.5 * np.sin(2 * np.pi * (index + 0.25) / POINTS)
    # a spike sits on the rising edges only, so sampling the wrong edge shows it
    across = held + np.where(phase > 0.95, spike, 0.0)
    return {"time": time, "ph1d": ph1d, "platep": across / 2 + 0.9, "topp": np.full_like(time, 0.4),
            "platen": -across / 2 + 0.9, "topn": np.full_like(time, 0.4)}


def test_held_samples_are_taken_at_falling_ph1d():
    edges, samples = sampler_post.held_samples(clocked_record(), 1.8)
    assert edges.size == POINTS
    expected = 0.5 * np.sin(2 * np.pi * (np.arange(70 - POINTS, 70) + 0.25) / POINTS)
    assert np.allclose(samples, expected, atol=1e-3)
    assert spectrum.sfdr_db(samples, 1) > 60


def test_short_record_fails():
    with pytest.raises(ValueError):
        sampler_post.held_samples(clocked_record(clocks=60), 1.8)
