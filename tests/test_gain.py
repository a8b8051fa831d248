"""Tests of the conversion gain script"""

import numpy as np
import pytest

from conftest import figures, nonuniform_time, run_tool, write_wrdata

F_RF = 2.440e9
F_LO = 2.438e9
BENCH = ["--f-rf", "2.44g", "--f-lo", "2.438g", "--start", "100n", "--stop", "600n"]


def mixer_run(path, gain_db, rf_amplitude=3.16e-3, if_amplitude=None, seed=5):
    """Transient of an ideal mixer with LO leakage and a large IF common mode."""
    time = nonuniform_time(620e-9, 2.5e-12, seed=seed)
    lo = np.cos(2 * np.pi * F_LO * time)
    rf = rf_amplitude * np.cos(2 * np.pi * F_RF * time + 0.4) + 2e-3 * lo
    if if_amplitude is None:
        if_amplitude = rf_amplitude * 10 ** (gain_db / 20)
    difference = if_amplitude * np.cos(2 * np.pi * (F_RF - F_LO) * time + 1.1) + 5e-3 * lo
    common = 0.22 + 0.1 * np.cos(2 * np.pi * (F_RF - F_LO) * time) + 0.02 * lo
    return write_wrdata(path, {
        "time": time,
        "v(rfin)": rf,
        "v(ifp)": common + difference / 2,
        "v(ifn)": common - difference / 2,
    })


@pytest.fixture(scope="module")
def twelve_db(tmp_path_factory):
    return mixer_run(tmp_path_factory.mktemp("gain") / "gain.txt", 12.0)


def test_reads_a_known_gain(twelve_db):
    result = run_tool("gain.py", twelve_db, *BENCH)
    assert result.returncode == 0
    assert figures(result.stdout)["conv_gain_db"] == pytest.approx(12.0, abs=0.1)


def test_reads_a_loss(tmp_path):
    path = mixer_run(tmp_path / "gain.txt", -3.0)
    result = run_tool("gain.py", path, *BENCH)
    assert result.returncode == 0
    assert figures(result.stdout)["conv_gain_db"] == pytest.approx(-3.0, abs=0.1)


def test_takes_columns_by_name(twelve_db):
    result = run_tool("gain.py", twelve_db, "--rf", "v(rfin)", "--pos", "v(ifp)", "--neg", "v(ifn)", *BENCH)
    assert figures(result.stdout)["conv_gain_db"] == pytest.approx(12.0, abs=0.1)


def test_reads_the_run_folder(twelve_db):
    result = run_tool("gain.py", twelve_db.name, *BENCH, env={"SIGNOFF_DIR": str(twelve_db.parent)})
    assert figures(result.stdout)["conv_gain_db"] == pytest.approx(12.0, abs=0.1)


def test_refuses_a_missing_if_tone(tmp_path):
    path = mixer_run(tmp_path / "gain.txt", 0.0, if_amplitude=0.0)
    result = run_tool("gain.py", path, *BENCH)
    assert result.returncode == 1
    assert "numerical floor" in result.stderr
    assert "conv_gain_db" not in result.stdout


def test_refuses_a_window_past_the_data(twelve_db):
    result = run_tool("gain.py", twelve_db, "--f-rf", "2.44g", "--f-lo", "2.438g", "--start", "200n", "--stop", "700n")
    assert result.returncode == 1
    assert "outside the data" in result.stderr


def test_refuses_a_missing_column(twelve_db):
    result = run_tool("gain.py", twelve_db, "--rf", "rf_in", *BENCH)
    assert result.returncode == 1
    assert "no column 'rf_in'" in result.stderr


@pytest.mark.parametrize("content", ["", " time v(rfin) v(ifp) v(ifn)\n 0 0 0 0\n 1e-9 0 0 garbage\n"])
def test_refuses_empty_or_garbled_data(tmp_path, content):
    path = tmp_path / "gain.txt"
    path.write_text(content)
    result = run_tool("gain.py", path, *BENCH)
    assert result.returncode == 1
    assert "error:" in result.stderr
    assert "conv_gain_db" not in result.stdout


def test_refuses_a_missing_file(tmp_path):
    result = run_tool("gain.py", tmp_path / "absent.txt", *BENCH)
    assert result.returncode == 1
    assert "file not found" in result.stderr


def test_refuses_an_ac_sweep(tmp_path):
    path = write_wrdata(tmp_path / "ac.txt", {"frequency": [1e9, 2e9, 3e9], "v(rfin)": np.ones(3, dtype=complex)})
    result = run_tool("gain.py", path, *BENCH)
    assert result.returncode == 1
    assert "a time axis is needed" in result.stderr


def receiver_run(path, stage_db, gain_db=25.0):
    """Transient of a receiver whose LNA output carries the RF tone stage_db over its input pin."""
    time = nonuniform_time(620e-9, 2.5e-12, seed=9)
    pin = 3.16e-3 * np.cos(2 * np.pi * F_RF * time)
    stage = 3.16e-3 * 10 ** (stage_db / 20) * np.cos(2 * np.pi * F_RF * time + 2.0)
    difference = 3.16e-3 * 10 ** (gain_db / 20) * np.cos(2 * np.pi * (F_RF - F_LO) * time)
    return write_wrdata(path, {
        "time": time,
        "v(lnain)": pin,
        "v(rfin)": stage + 3e-3 * np.cos(2 * np.pi * F_LO * time),
        "v(ifp)": 0.2 + difference / 2,
        "v(ifn)": 0.2 - difference / 2,
    })


@pytest.mark.parametrize("stage_db", [14.5, -6.0])
def test_reads_the_gain_into_a_stage(tmp_path, stage_db):
    path = receiver_run(tmp_path / "rx_gain.txt", stage_db)
    result = run_tool("gain.py", path, "--rf", "lnain", "--stage", "rfin", *BENCH)
    assert result.returncode == 0
    found = figures(result.stdout)
    assert found["stage_gain_db"] == pytest.approx(stage_db, abs=0.05)
    assert found["conv_gain_db"] == pytest.approx(25.0, abs=0.05)


def test_prints_no_stage_gain_unless_asked(tmp_path):
    path = receiver_run(tmp_path / "rx_gain.txt", 14.5)
    result = run_tool("gain.py", path, "--rf", "lnain", *BENCH)
    assert "stage_gain_db" not in figures(result.stdout)


def test_refuses_a_missing_stage_column(tmp_path):
    path = receiver_run(tmp_path / "rx_gain.txt", 14.5)
    result = run_tool("gain.py", path, "--rf", "lnain", "--stage", "lout", *BENCH)
    assert result.returncode == 1
    assert "no column 'lout'" in result.stderr
    assert "stage_gain_db" not in result.stdout
