"""Tests of the gain error script"""

import numpy as np
import pytest

from conftest import figures, nonuniform_time, run_tool, write_wrdata

F_RF = 2.44e9
F_LO = 2.43e9
SWITCH = 300e-9
BENCH = ["--rf", "lnain", "--f-rf", "2.44g", "--f-lo", "2.43g", "--start", "200n", "--stop", "300n",
         "--settled", "300n", "400n"]


def wake_run(path, first_db, settled_db, rf_amplitude=10e-3, seed=13):
    """Receiver transient whose gain steps from first_db to settled_db at SWITCH."""
    time = nonuniform_time(420e-9, 2.5e-12, seed=seed)
    lo = np.cos(2 * np.pi * F_LO * time)
    gain = np.where(time < SWITCH, 10 ** (first_db / 20), 10 ** (settled_db / 20))
    difference = rf_amplitude * gain * np.cos(2 * np.pi * (F_RF - F_LO) * time + 0.7) + 4e-3 * lo
    return write_wrdata(path, {
        "time": time,
        "v(lnain)": rf_amplitude * np.cos(2 * np.pi * F_RF * time) + 1e-3 * lo,
        "v(ifp)": 0.3 + difference / 2,
        "v(ifn)": 0.3 - difference / 2,
    })


@pytest.mark.parametrize("first_db, settled_db", [(26.0, 25.0), (25.0, 26.0)])
def test_reads_each_window_and_their_difference(tmp_path, first_db, settled_db):
    path = wake_run(tmp_path / "rx_startup.txt", first_db, settled_db)
    result = run_tool("gain_error.py", path, *BENCH)
    assert result.returncode == 0
    found = figures(result.stdout)
    assert found["ready_gain_db"] == pytest.approx(first_db, abs=0.02)
    assert found["settled_gain_db"] == pytest.approx(settled_db, abs=0.02)
    assert found["gain_error_db"] == pytest.approx(1.0, abs=0.02)


def test_reads_no_error_on_a_steady_gain(tmp_path):
    path = wake_run(tmp_path / "rx_startup.txt", -3.0, -3.0)
    result = run_tool("gain_error.py", path, *BENCH)
    assert result.returncode == 0
    found = figures(result.stdout)
    assert found["ready_gain_db"] == pytest.approx(-3.0, abs=0.02)
    assert found["gain_error_db"] == pytest.approx(0.0, abs=0.02)


def test_refuses_a_settled_window_past_the_data(tmp_path):
    path = wake_run(tmp_path / "rx_startup.txt", 26.0, 25.0)
    result = run_tool("gain_error.py", path, *BENCH[:-3], "--settled", "400n", "500n")
    assert result.returncode == 1
    assert "outside the data" in result.stderr
    assert "gain_error_db" not in result.stdout


def test_refuses_overlapping_windows(tmp_path):
    path = wake_run(tmp_path / "rx_startup.txt", 26.0, 25.0)
    result = run_tool("gain_error.py", path, *BENCH[:-3], "--settled", "250n", "350n")
    assert result.returncode == 1
    assert "before the first window ends" in result.stderr
    assert "gain_error_db" not in result.stdout


def test_refuses_a_missing_column(tmp_path):
    path = wake_run(tmp_path / "rx_startup.txt", 26.0, 25.0)
    result = run_tool("gain_error.py", path, *BENCH, "--rf", "rfin")
    assert result.returncode == 1
    assert "no column 'rfin'" in result.stderr


@pytest.mark.parametrize("content", ["", " time v(lnain) v(ifp) v(ifn)\n 0 0 0 0\n 1e-9 0 0 garbage\n"])
def test_refuses_empty_or_garbled_data(tmp_path, content):
    path = tmp_path / "rx_startup.txt"
    path.write_text(content)
    result = run_tool("gain_error.py", path, *BENCH)
    assert result.returncode == 1
    assert "error:" in result.stderr
    assert "gain_error_db" not in result.stdout


def test_refuses_a_missing_file(tmp_path):
    result = run_tool("gain_error.py", tmp_path / "absent.txt", *BENCH)
    assert result.returncode == 1
    assert "file not found" in result.stderr
