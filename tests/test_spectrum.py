"""Tests of the tone extraction"""


import numpy as np
import pytest

from conftest import figures, nonuniform_time, run_tool, write_wrdata
from spectrum import Spectrum, SpectrumError, base_frequency, products

IIP3_TONES = [2.450e9, 2.460e9]
IIP3_LO = 2.430e9


def test_reads_amplitude_and_phase_from_uneven_steps():
    time = nonuniform_time(200e-9, 20e-12, seed=3)
    values = 0.3 * np.cos(2 * np.pi * 30e6 * (time - 50e-9) + 0.7) + 0.05 * np.cos(2 * np.pi * 20e6 * time) + 0.4
    spectrum = Spectrum(time, values, 10e6, 50e-9, 150e-9)
    tone = spectrum.tone(30e6, products([30e6, 20e6]))
    print(f"amplitude {tone.amplitude:.6f}, phase {tone.phase:.5f} rad, margin {tone.margin_db:.0f} dB")
    assert tone.amplitude == pytest.approx(0.3, rel=1e-4)
    assert tone.phase == pytest.approx(0.7, abs=1e-3)


def test_uses_whole_periods_of_the_base():
    time = nonuniform_time(400e-9, 20e-12, seed=4)
    values = np.sin(2 * np.pi * 20e6 * time)

    # Cut 250 ns down to two 100 ns periods
    spectrum = Spectrum(time, values, 10e6, 30e-9, 280e-9)
    assert spectrum.periods == 2
    assert spectrum.stop == pytest.approx(230e-9)
    assert spectrum.resolution == pytest.approx(5e6)
    tone = spectrum.tone(20e6, [20e6])
    assert tone.amplitude == pytest.approx(1.0, rel=1e-4)
    assert tone.phase == pytest.approx(2 * np.pi * 20e6 * 30e-9 - np.pi / 2, abs=1e-3)


def test_base_is_the_greatest_common_divisor():
    assert base_frequency(IIP3_TONES + [IIP3_LO]) == 10e6
    assert base_frequency([2.440e9, 2.438e9]) == 2e6
    with pytest.raises(SpectrumError, match="whole"):
        base_frequency([2.44e9 + 0.5])


def test_lists_the_iip3_products():
    found = products(IIP3_TONES, [IIP3_LO], 3, 200e6)
    for frequency in (10e6, 20e6, 30e6, 40e6, 50e6, 90e6):
        assert frequency in found
    assert 100e6 not in found


def test_refuses_a_window_shorter_than_one_period():
    time = nonuniform_time(200e-9, 50e-12)
    with pytest.raises(SpectrumError, match="shorter than one base period"):
        Spectrum(time, np.cos(time), 10e6, 50e-9, 140e-9)


@pytest.mark.parametrize("start, stop", [(-10e-9, 100e-9), (150e-9, 260e-9)])
def test_refuses_a_window_outside_the_data(start, stop):
    time = nonuniform_time(200e-9, 50e-12)
    with pytest.raises(SpectrumError, match="outside the data"):
        Spectrum(time, np.cos(time), 10e6, start, stop)


def test_refuses_a_frequency_between_bins():
    time = nonuniform_time(200e-9, 50e-12)
    spectrum = Spectrum(time, np.cos(2 * np.pi * 20e6 * time), 10e6, 50e-9, 150e-9)
    with pytest.raises(SpectrumError, match="not a multiple"):
        spectrum.tone(25e6)


def noisy_tone(amplitude, seed=7):
    time = nonuniform_time(200e-9, 50e-12, seed=seed)
    generator = np.random.default_rng(seed)
    values = np.cos(2 * np.pi * 20e6 * time) + amplitude * np.cos(2 * np.pi * 10e6 * time)
    return time, values + 1e-3 * generator.standard_normal(len(time))


def test_refuses_a_product_near_the_floor():
    time, values = noisy_tone(1e-5)
    spectrum = Spectrum(time, values, 10e6, 50e-9, 150e-9)
    print(f"floor {spectrum.floor(10e6, [10e6, 20e6]):.3g}")
    with pytest.raises(SpectrumError, match="numerical floor"):
        spectrum.tone(10e6, [10e6, 20e6])


def test_accepts_a_product_clear_of_the_floor():
    time, values = noisy_tone(1e-3)
    spectrum = Spectrum(time, values, 10e6, 50e-9, 150e-9)
    tone = spectrum.tone(10e6, [10e6, 20e6])
    print(f"margin {tone.margin_db:.1f} dB")
    assert tone.margin_db > 20
    assert tone.amplitude == pytest.approx(1e-3, rel=0.1)


def test_floor_skips_the_expected_products():
    # Fill most bins near a weak tone with strong products, which must not count as floor
    time = nonuniform_time(200e-9, 10e-12, seed=9)
    values = 1e-4 * np.cos(2 * np.pi * 40e6 * time)
    strong = [harmonic * 10e6 for harmonic in range(1, 21) if harmonic != 4]
    for frequency in strong:
        values = values + np.cos(2 * np.pi * frequency * time)
    spectrum = Spectrum(time, values, 10e6, 50e-9, 150e-9)
    assert spectrum.tone(40e6, strong).amplitude == pytest.approx(1e-4, rel=1e-2)
    with pytest.raises(SpectrumError, match="numerical floor"):
        spectrum.tone(40e6, [])


def test_cli_prints_the_tone(tmp_path):
    time = nonuniform_time(200e-9, 50e-12)
    path = write_wrdata(tmp_path / "t.txt", {
        "time": time,
        "v(ifp)": 0.5 + 0.1 * np.cos(2 * np.pi * 20e6 * time),
        "v(ifn)": 0.5 - 0.1 * np.cos(2 * np.pi * 20e6 * time),
    })
    result = run_tool("tone.py", path, "--signal", "ifp", "--minus", "ifn",
                      "--freq", "20meg", "--start", "50n", "--stop", "150n")
    assert result.returncode == 0
    assert figures(result.stdout)["amplitude"] == pytest.approx(0.2, rel=1e-4)

    result = run_tool("tone.py", path, "--signal", "ifp", "--freq", "20meg", "--start", "150n", "--stop", "300n")
    assert result.returncode == 1
    assert "outside the data" in result.stderr
