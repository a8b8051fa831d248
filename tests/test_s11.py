"""Tests of the S11 script"""

import math
import shutil

import numpy as np
import pytest

from conftest import CASES, figures, nonuniform_time, run_ngspice, run_tool, write_wrdata
from s11 import reflection, worst_in_band

BAND = np.linspace(2.400e9, 2.4835e9, 2001)


def gamma(impedance):
    return (impedance - 50) / (impedance + 50)


def parallel_rc(frequency, resistance, capacitance):
    return resistance / (1 + 2j * np.pi * frequency * resistance * capacitance)


def sweep(path, impedance, drive=1.0, low=2.3e9, high=2.6e9):
    """Pin voltage of an ac source behind 50 ohm into the given impedance."""
    frequency = np.linspace(low, high, 61)
    load = impedance(frequency) if callable(impedance) else np.full(len(frequency), impedance, dtype=complex)
    return write_wrdata(path, {
        "frequency": frequency,
        "v(rfin)": drive * load / (load + 50),
        "v(src)": np.full(len(frequency), drive, dtype=complex),
    })


def test_pin_voltage_gives_the_reflection():
    # The pin divides the EMF as Zin / (Zin + 50), so 2 v / VS - 1 = (Zin - 50) / (Zin + 50)
    generator = np.random.default_rng(2)
    impedance = generator.uniform(1, 200, 20) + 1j * generator.uniform(-100, 100, 20)
    for drive in (1.0, 0.5 - 0.2j):
        pin = drive * impedance / (impedance + 50)
        assert np.allclose(reflection(pin, drive), gamma(impedance))


@pytest.mark.parametrize("impedance, expected", [(100, -9.542), (75, -13.979), (50 - 40j, 20 * math.log10(abs(gamma(50 - 40j))))])
def test_reads_a_known_impedance(tmp_path, impedance, expected):
    path = sweep(tmp_path / "s11.txt", impedance)
    result = run_tool("s11.py", path)
    assert result.returncode == 0
    assert figures(result.stdout)["s11_db"] == pytest.approx(expected, abs=0.01)


def test_scales_by_the_source_amplitude(tmp_path):
    path = sweep(tmp_path / "s11.txt", 100, drive=2.0)
    assert figures(run_tool("s11.py", path, "--vs", "2").stdout)["s11_db"] == pytest.approx(-9.542, abs=0.01)
    assert figures(run_tool("s11.py", path, "--source", "src").stdout)["s11_db"] == pytest.approx(-9.542, abs=0.01)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_takes_the_worst_file(tmp_path, order):
    paths = {"a": sweep(tmp_path / "a.txt", 100), "b": sweep(tmp_path / "b.txt", 75)}
    result = run_tool("s11.py", *(paths[name] for name in order))
    assert figures(result.stdout)["s11_db"] == pytest.approx(-9.542, abs=0.01)


def test_judges_only_the_band():
    # A series resonance at 2.35 GHz is matched there and poor elsewhere
    frequency = np.linspace(2.3e9, 2.6e9, 301)
    omega, center = 2 * np.pi * frequency, 2 * np.pi * 2.35e9
    impedance = 50 + 1j * 1e-8 * (omega**2 - center**2) / omega
    value, where = worst_in_band(frequency, gamma(impedance))
    assert where == pytest.approx(2.4835e9)
    expected = 20 * np.log10(abs(gamma(50 + 1j * 1e-8 * (2 * np.pi * 2.4835e9 - center**2 / (2 * np.pi * 2.4835e9)))))
    assert value == pytest.approx(expected, abs=0.05)


def test_ngspice_loads(tmp_path):
    deck = tmp_path / "s11_loads.sp"
    shutil.copy(CASES / "s11_loads.sp", deck)
    run_ngspice(deck, tmp_path)
    expected = max(
        20 * np.log10(np.abs(gamma(parallel_rc(BAND, 100, 0.5e-12)))).max(),
        20 * np.log10(np.abs(gamma(parallel_rc(BAND, 60, 0.2e-12)))).max(),
    )
    print(f"expected {expected:.3f} dB")
    for folder in (tmp_path, CASES):
        for files in (["s11_state_a.txt", "s11_state_b.txt"], ["s11_state_b.txt", "s11_state_a.txt"]):
            result = run_tool("s11.py", *(folder / name for name in files), "--source", "src")
            assert figures(result.stdout)["s11_db"] == pytest.approx(expected, abs=0.05)


def test_transient_reflection(tmp_path):
    time = nonuniform_time(200e-9, 3e-12, seed=21)
    impedance = 40 + 15j
    pin = impedance / (impedance + 50)
    carrier = 2 * np.pi * 2.44e9 * time
    path = write_wrdata(tmp_path / "tran.txt", {
        "time": time,
        "v(rfsrc)": 0.01 * np.cos(carrier),
        "v(rfin)": 0.01 * abs(pin) * np.cos(carrier + np.angle(pin)) + 1e-3 * np.cos(2 * np.pi * 2.43e9 * time),
    })
    ac = sweep(tmp_path / "ac.txt", impedance)
    result = run_tool("s11.py", ac, "--tran", path, "--f-rf", "2.44g", "--f-lo", "2.43g",
                      "--start", "50n", "--stop", "150n")
    found = figures(result.stdout)
    assert found["s11_tran_db"] == pytest.approx(20 * math.log10(abs(gamma(impedance))), abs=0.02)
    assert found["s11_db"] == pytest.approx(found["s11_tran_db"], abs=0.02)


def test_refuses_a_narrow_sweep(tmp_path):
    path = sweep(tmp_path / "s11.txt", 100, low=2.41e9)
    result = run_tool("s11.py", path)
    assert result.returncode == 1
    assert "does not cover" in result.stderr


def test_refuses_a_real_pin_column(tmp_path):
    path = write_wrdata(tmp_path / "s11.txt", {"frequency": [2.3e9, 2.6e9], "v(rfin)": [0.5, 0.5]})
    result = run_tool("s11.py", path)
    assert result.returncode == 1
    assert "complex" in result.stderr


def test_fails_when_one_file_is_missing(tmp_path):
    path = sweep(tmp_path / "s11.txt", 100)
    result = run_tool("s11.py", path, tmp_path / "absent.txt")
    assert result.returncode == 1
    assert "file not found" in result.stderr
    assert "s11_db" not in result.stdout
