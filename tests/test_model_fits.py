"""Tests of the model parameter fits"""

import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "model"))

from fits import FitError, cubic, current_limit, law_compression_db, one_db_drive, one_pole, settling  # noqa: E402


def pole_response(resistance, pole, start=1e6, stop=2e9):
    frequency = np.logspace(np.log10(start), np.log10(stop), 120)
    return frequency, resistance / np.abs(1 + 1j * frequency / pole)


def test_pole_of_a_known_response():
    frequency, magnitude = pole_response(200.0, 2e8)
    resistance, pole = one_pole(frequency, magnitude)
    assert resistance == pytest.approx(200.0, rel=1e-4)
    assert pole == pytest.approx(2e8, rel=0.01)


def test_pole_follows_the_response():
    frequency, magnitude = pole_response(100.0, 4e8)
    resistance, pole = one_pole(frequency, magnitude)
    assert resistance == pytest.approx(100.0, rel=1e-4)
    assert pole == pytest.approx(4e8, rel=0.01)


def test_pole_refuses_a_flat_response():
    frequency, magnitude = pole_response(200.0, 1e11)
    with pytest.raises(FitError):
        one_pole(frequency, magnitude)


def test_pole_refuses_a_sweep_that_starts_at_the_pole():
    frequency, magnitude = pole_response(200.0, 2e8, start=1e8)
    with pytest.raises(FitError):
        one_pole(frequency, magnitude)


def test_pole_refuses_garbled_data():
    frequency, magnitude = pole_response(200.0, 2e8)
    magnitude[5] = np.nan
    with pytest.raises(FitError):
        one_pole(frequency, magnitude)
    with pytest.raises(FitError):
        one_pole(frequency[::-1], magnitude[::-1])


def fundamental(amplitude, gm, g3, g5):
    return gm * amplitude - 0.75 * g3 * amplitude ** 3 + 0.625 * g5 * amplitude ** 5


@pytest.mark.parametrize("g3", [0.3, -0.15])
def test_cubic_of_a_known_law(g3):
    amplitude = np.array([0.01, 0.03, 0.06, 0.1])
    gm, found = cubic(amplitude, fundamental(amplitude, 0.032, g3, 2.0))
    assert gm == pytest.approx(0.032, rel=1e-6)
    assert found == pytest.approx(g3, rel=1e-6)


def test_cubic_refuses_too_few_or_equal_levels():
    amplitude = np.array([0.01, 0.03, 0.06])
    with pytest.raises(FitError):
        cubic(amplitude, fundamental(amplitude, 0.032, 0.3, 0.0))
    amplitude = np.array([0.01, 0.03, 0.03, 0.1])
    with pytest.raises(FitError):
        cubic(amplitude, fundamental(amplitude, 0.032, 0.3, 0.0))


def rising(time, enable, delay, tau, final=1.0):
    return final * np.where(time > enable + delay, 1 - np.exp(-(time - enable - delay) / tau), 0.0)


def test_settling_of_a_known_exponential():
    time = np.linspace(0, 2.6e-6, 2601)
    delay, tau = settling(time, {"gm": rising(time, 100e-9, 80e-9, 70e-9, 0.2)}, 100e-9, 2.3e-6)
    assert delay == pytest.approx(80e-9, abs=2e-9)
    assert tau == pytest.approx(70e-9, rel=0.02)


def test_settling_takes_the_slowest_signal_in_either_order():
    time = np.linspace(0, 2.6e-6, 2601)
    slow = rising(time, 100e-9, 50e-9, 90e-9, 0.5)
    fast = rising(time, 100e-9, 20e-9, 30e-9, 0.3)
    for signals in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        delay, tau = settling(time, signals, 100e-9, 2.3e-6)
        assert tau == pytest.approx(90e-9, rel=0.02)
        assert delay == pytest.approx(50e-9, abs=2e-9)


def test_settling_starts_where_the_rise_starts():
    time = np.linspace(0, 2.6e-6, 2601)
    stepped = np.where(time > 300e-9, 1 - 0.5 * np.exp(-(time - 300e-9) / 40e-9), 0.0)
    delay, tau = settling(time, {"quad": stepped}, 100e-9, 2.3e-6)
    assert delay == pytest.approx(200e-9, abs=2e-9)
    assert tau == pytest.approx(40e-9 * np.log(50) / np.log(99), rel=0.02)


def test_settling_refuses_a_signal_that_never_settles():
    time = np.linspace(0, 2.6e-6, 2601)
    with pytest.raises(FitError):
        settling(time, {"gm": rising(time, 100e-9, 0.0, 1e-6)}, 100e-9, 2.3e-6)
    with pytest.raises(FitError):
        settling(time, {"gm": np.zeros_like(time)}, 100e-9, 2.3e-6)
    garbled = rising(time, 100e-9, 80e-9, 70e-9)
    garbled[100] = np.inf
    with pytest.raises(FitError):
        settling(time, {"gm": garbled}, 100e-9, 2.3e-6)


# Compression and the current limit

def test_one_db_drive_of_a_known_curve():
    amplitudes = np.array([0.01, 0.05, 0.1, 0.2])
    fundamentals = 0.03 * amplitudes * 10 ** (np.array([0.0, -0.2, -0.5, -2.5]) / 20)
    drive = one_db_drive(amplitudes, fundamentals)
    assert 20 * np.log10(drive) == pytest.approx(20 * np.log10(0.1) + 6.0206 * 0.5 / 2.0, abs=1e-6)


def test_one_db_drive_of_a_curve_that_never_compresses():
    amplitudes = np.array([0.01, 0.1, 0.2])
    assert one_db_drive(amplitudes, 0.03 * amplitudes) is None


def test_one_db_drive_refuses_garbled_levels():
    with pytest.raises(FitError):
        one_db_drive([0.1, 0.05], [1e-3, 5e-4])
    with pytest.raises(FitError):
        one_db_drive([0.1, 0.2], [1e-3, float("nan")])


def test_tanh_compresses_one_db_where_expected():
    # tanh(x) loses 1 dB of fundamental at x = 0.7127
    gm, i_max = 0.032, 5e-3
    assert law_compression_db(gm, i_max, 0.0, 0.7127 * i_max / gm) == pytest.approx(-1.0, abs=0.002)
    assert law_compression_db(gm, i_max, 0.0, 1e-4) == pytest.approx(0.0, abs=1e-4)


@pytest.mark.parametrize("drive", [0.08, 0.12])
def test_current_limit_puts_the_one_db_point_at_the_drive(drive):
    gm, i_max = 0.032, 6.6e-3
    limit = current_limit(gm, i_max, drive)
    assert 0 < limit < i_max
    assert law_compression_db(gm, i_max, limit, drive) == pytest.approx(-1.0, abs=1e-6)
    assert law_compression_db(gm, i_max, limit, drive / 2) > -0.5


def test_current_limit_is_zero_where_the_tanh_suffices():
    gm, i_max = 0.032, 2e-3
    assert current_limit(gm, i_max, 0.1) == 0.0


def test_the_limit_leaves_the_small_signal_third_order_term():
    gm, i_max = 0.032, 6.6e-3
    limit = current_limit(gm, i_max, 0.1)
    drive = 0.01
    assert law_compression_db(gm, i_max, limit, drive) == pytest.approx(law_compression_db(gm, i_max, 0.0, drive),
                                                                         abs=2e-4)
