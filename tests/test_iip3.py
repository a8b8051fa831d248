"""Tests of the two-tone IIP3 script"""

import math
import shutil

import numpy as np
import pytest

from conftest import CASES, figures, nonuniform_time, run_ngspice, run_tool, write_wrdata

F1, F2, F_LO = 2.450e9, 2.460e9, 2.430e9
PLAN = ["--f1", "2.45g", "--f2", "2.46g", "--f-lo", "2.43g", "--start", "50n", "--stop", "150n"]


def pin_amplitude(p_dbm):
    """Pin amplitude of a matched 50 ohm source with this available power."""
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (p_dbm / 10))


def closed_form_iip3(a1, a3):
    return 10 * math.log10(4 / 3 * abs(a1 / a3) / (2 * 50) / 1e-3)


def cubic_mixer(path, p_dbm, a1=1.0, a3=42.2, noise=0.0, seed=11):
    """y = a1 x + a3 x^3 of two tones, mixed down by 2 cos(LO)."""
    time = nonuniform_time(160e-9, 3e-12, seed=seed)
    amplitude = pin_amplitude(p_dbm)
    x = amplitude * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time + 0.5))
    y = (a1 * x + a3 * x**3) * 2 * np.cos(2 * np.pi * F_LO * time)
    if noise:
        y = y + noise * np.random.default_rng(seed).standard_normal(len(time))
    return write_wrdata(path, {"time": time, "v(ifp)": 0.3 + y / 2, "v(ifn)": 0.3 - y / 2})


def if_tones(path, fundamental, low, high, seed=12):
    """IF of equal fundamentals and chosen IM3 levels."""
    time = nonuniform_time(160e-9, 50e-12, seed=seed)
    tone = lambda amplitude, frequency: amplitude * np.cos(2 * np.pi * frequency * time + 0.3)
    y = tone(fundamental, 20e6) + tone(fundamental, 30e6) + tone(low, 10e6) + tone(high, 40e6)
    return write_wrdata(path, {"time": time, "v(ifp)": y, "v(ifn)": 0 * time})


def test_cubic_gives_the_closed_form(tmp_path):
    a1, a3 = 1.0, 42.2
    path = cubic_mixer(tmp_path / "iip3.txt", -30, a1, a3)
    result = run_tool("iip3.py", path, "--pin", "-30", *PLAN)
    assert result.returncode == 0
    found = figures(result.stdout)

    # The two-tone formula reads the cubic exactly, less the a3 share of the fundamental
    amplitude = pin_amplitude(-30)
    exact = -30 + 10 * math.log10((a1 + 9 / 4 * a3 * amplitude**2) / (3 / 4 * a3 * amplitude**2))
    print(f"closed form {closed_form_iip3(a1, a3):.3f} dBm, formula {exact:.3f} dBm")
    assert found["iip3_dbm"] == pytest.approx(closed_form_iip3(a1, a3), abs=0.1)
    assert found["iip3_low_dbm"] == pytest.approx(exact, abs=0.02)
    assert found["iip3_high_dbm"] == pytest.approx(exact, abs=0.02)


@pytest.mark.parametrize("low, high", [(1e-3, 3e-4), (3e-4, 1e-3)])
def test_reports_the_worse_side(tmp_path, low, high):
    path = if_tones(tmp_path / "iip3.txt", 0.1, low, high)
    result = run_tool("iip3.py", path, "--pin", "-30", *PLAN)
    found = figures(result.stdout)
    assert found["iip3_low_dbm"] == pytest.approx(-30 + 10 * math.log10(0.1 / low), abs=0.01)
    assert found["iip3_high_dbm"] == pytest.approx(-30 + 10 * math.log10(0.1 / high), abs=0.01)
    assert found["iip3_dbm"] == pytest.approx(-10.0, abs=0.01)


def test_im3_slope_is_three(tmp_path):
    quiet = cubic_mixer(tmp_path / "a.txt", -36)
    loud = cubic_mixer(tmp_path / "b.txt", -26)
    result = run_tool("iip3.py", quiet, "--pin", "-36", "--second", loud, "-26", *PLAN)
    found = figures(result.stdout)
    assert found["im3_slope_low"] == pytest.approx(3.0, abs=0.05)
    assert found["im3_slope_high"] == pytest.approx(3.0, abs=0.05)


def test_refuses_im3_under_the_floor(tmp_path):
    path = cubic_mixer(tmp_path / "iip3.txt", -30, a3=0.0, noise=1e-6)
    result = run_tool("iip3.py", path, "--pin", "-30", *PLAN)
    assert result.returncode == 1
    assert "numerical floor" in result.stderr
    assert "iip3_dbm" not in result.stdout


def test_refuses_a_short_window(tmp_path):
    path = if_tones(tmp_path / "iip3.txt", 0.1, 1e-3, 1e-3)
    result = run_tool("iip3.py", path, "--pin", "-30", *PLAN[:6], "--start", "50n", "--stop", "140n")
    assert result.returncode == 1
    assert "shorter than one base period" in result.stderr


def test_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "iip3.txt"
    path.write_text(" time v(ifp) v(ifn)\n 0 0 0\n 1e-9 0\n")
    result = run_tool("iip3.py", path, "--pin", "-30", *PLAN)
    assert result.returncode == 1
    assert "2 values under a header of 3" in result.stderr


def test_ngspice_cubic_mixer(tmp_path):
    deck = tmp_path / "iip3_poly.sp"
    shutil.copy(CASES / "iip3_poly.sp", deck)
    run_ngspice(deck, tmp_path)
    result = run_tool("iip3.py", tmp_path / "iip3_poly.txt", "--pin", "-30", *PLAN)
    assert result.returncode == 0
    assert figures(result.stdout)["iip3_dbm"] == pytest.approx(closed_form_iip3(1.0, 42.2), abs=0.1)
