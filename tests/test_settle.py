"""Tests of the start-up settling script"""

import math

import numpy as np
import pytest

from conftest import figures, nonuniform_time, run_tool, write_wrdata

ENABLE = 100e-9


def settling(time, final, tau, start=ENABLE):
    """First-order rise from zero to final after start."""
    elapsed = np.clip(time - start, 0, None)
    return final * (1 - np.exp(-elapsed / tau))


def startup_run(path, signals, stop=3e-6, seed=41):
    time = nonuniform_time(stop, 2e-9, seed=seed)
    enable = np.clip((time - ENABLE) / 50e-12 + 0.5, 0, 1) * 1.5
    columns = {"time": time, "v(en)": enable}
    columns.update({name: build(time) for name, build in signals.items()})
    return write_wrdata(path, columns)


def expected_pct(tau, after=1e-6, final_start=2.5e-6 - ENABLE, final_stop=3e-6 - ENABLE):
    """Error of a first-order rise against its mean over the final window."""
    final = 1 - tau / (final_stop - final_start) * (math.exp(-final_start / tau) - math.exp(-final_stop / tau))
    return 100 * ((1 - math.exp(-after / tau)) - final) / final


def test_reads_a_first_order_rise(tmp_path):
    path = startup_run(tmp_path / "startup.txt", {"i(vgm1)": lambda t: settling(t, -120e-6, 200e-9)})
    result = run_tool("settle.py", path, "--enable", "100n", "--group", "gm_error_pct", "i(vgm1)")
    assert result.returncode == 0
    found = figures(result.stdout)
    print(f"expected {expected_pct(200e-9):.4f} %")
    assert found["i_vgm1_error_pct"] == pytest.approx(expected_pct(200e-9), abs=2e-3)
    assert found["gm_error_pct"] == pytest.approx(abs(expected_pct(200e-9)), abs=2e-3)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_takes_the_worst_magnitude_of_a_group(tmp_path, order):
    # gm1 settles from below by 3 %, gm2 overshoots by 1.5 %
    shapes = {
        1: lambda t: 1e-3 * (1 - 0.03 * np.exp(-np.clip(t - ENABLE - 1e-6, 0, None) / 100e-9)),
        2: lambda t: 2e-3 * (1 + 0.015 * np.exp(-np.clip(t - ENABLE - 1e-6, 0, None) / 100e-9)),
    }
    signals = {f"i(vgm{index})": shapes[index] for index in order}
    path = startup_run(tmp_path / "startup.txt", signals)
    result = run_tool("settle.py", path, "--enable", "100n",
                      "--group", "gm_error_pct", *(f"gm{index}=i(vgm{index})" for index in order))
    found = figures(result.stdout)
    assert found["gm1_error_pct"] == pytest.approx(-3.0, abs=0.01)
    assert found["gm2_error_pct"] == pytest.approx(1.5, abs=0.01)
    assert found["gm_error_pct"] == pytest.approx(3.0, abs=0.01)


def test_finds_the_enable_edge(tmp_path):
    path = startup_run(tmp_path / "startup.txt", {"v(vlocm)": lambda t: settling(t, 0.6, 250e-9)})
    result = run_tool("settle.py", path, "--enable-column", "en", "--group", "cm_error_pct", "vlocm")
    assert figures(result.stdout)["cm_error_pct"] == pytest.approx(abs(expected_pct(250e-9)), abs=2e-3)


def test_refuses_repeated_figure_names(tmp_path):
    path = startup_run(tmp_path / "startup.txt", {"v(vlocm)": lambda t: settling(t, 0.6, 250e-9)})
    result = run_tool("settle.py", path, "--enable", "100n", "--group", "cm_error_pct", "cm=vlocm")
    assert result.returncode == 1
    assert "figure names repeat" in result.stderr


def test_final_is_the_mean_of_the_last_window(tmp_path):
    # A 10 MHz ripple over the last 0.5 us averages out of the final value
    ripple = lambda t: 0.8 + 0.05 * np.sin(2 * np.pi * 10e6 * t) * (t > 2.5e-6)
    path = startup_run(tmp_path / "startup.txt", {"v(vb1)": ripple})
    result = run_tool("settle.py", path, "--enable", "100n", "--group", "vb1_pct", "vb1")
    assert figures(result.stdout)["vb1_pct"] == pytest.approx(0.0, abs=0.01)


def test_several_groups(tmp_path):
    path = startup_run(tmp_path / "startup.txt", {
        "i(vgm1)": lambda t: settling(t, 1e-3, 150e-9),
        "i(vq1)": lambda t: settling(t, 1e-3, 300e-9),
    })
    result = run_tool("settle.py", path, "--enable", "100n",
                      "--group", "gm_error_pct", "i(vgm1)", "--group", "quad_error_pct", "i(vq1)")
    found = figures(result.stdout)
    assert found["gm_error_pct"] == pytest.approx(abs(expected_pct(150e-9)), abs=2e-3)
    assert found["quad_error_pct"] == pytest.approx(abs(expected_pct(300e-9)), abs=2e-3)


def test_fails_when_the_run_is_too_short(tmp_path):
    path = startup_run(tmp_path / "startup.txt", {"i(vgm1)": lambda t: settling(t, 1e-3, 150e-9)}, stop=1.3e-6)
    result = run_tool("settle.py", path, "--enable", "100n", "--group", "gm_error_pct", "i(vgm1)")
    assert result.returncode == 1
    assert "inside the final window" in result.stderr


def test_fails_on_a_zero_final_value(tmp_path):
    path = startup_run(tmp_path / "startup.txt", {"i(vgm1)": lambda t: 0 * t})
    result = run_tool("settle.py", path, "--enable", "100n", "--group", "gm_error_pct", "i(vgm1)")
    assert result.returncode == 1
    assert "final value" in result.stderr


def test_fails_on_a_missing_signal(tmp_path):
    path = startup_run(tmp_path / "startup.txt", {"i(vgm1)": lambda t: settling(t, 1e-3, 150e-9)})
    result = run_tool("settle.py", path, "--enable", "100n", "--group", "gm_error_pct", "i(vgm1)", "i(vgm2)")
    assert result.returncode == 1
    assert "no column 'i(vgm2)'" in result.stderr
    assert "gm_error_pct" not in result.stdout


@pytest.mark.parametrize("content", ["", " time v(en) i(vgm1)\n 0 0 0\n 1e-9 0 x\n"])
def test_fails_on_an_empty_or_garbled_file(tmp_path, content):
    path = tmp_path / "startup.txt"
    path.write_text(content)
    result = run_tool("settle.py", path, "--enable", "100n", "--group", "gm_error_pct", "i(vgm1)")
    assert result.returncode == 1
    assert "error:" in result.stderr
