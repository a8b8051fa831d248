"""Tests of the noise figure and LO feedthrough scripts"""

import math

import numpy as np
import pytest

from conftest import figures, nonuniform_time, run_tool, write_wrdata

F_RF = 2.440e9
F_LO = 2.430e9
WINDOW = ["--start", "50n", "--stop", "150n"]
KT = 1.380649e-23 * 298.15


def mixer_run(path, gain_db, rf_amplitude=3.16e-3):
    time = nonuniform_time(160e-9, 2.5e-12, seed=7)
    difference = rf_amplitude * 10 ** (gain_db / 20) * np.cos(2 * np.pi * (F_RF - F_LO) * time)
    return write_wrdata(path, {
        "time": time,
        "v(rfin)": rf_amplitude * np.cos(2 * np.pi * F_RF * time),
        "v(ifp)": 0.2 + difference / 2,
        "v(ifn)": 0.2 - difference / 2,
    })


def noise_log(path, rf_factor, if_noise, kt=KT):
    path.write_text(f"noise1\nrf_noise_factor = {rf_factor}\nif_noise_v2hz = {if_noise}\nsource_kt = {kt}\n")
    return path


def test_noise_figure_known_answer(tmp_path):
    # IF noise equal to the referred source noise adds exactly 1 to the factor
    gain_db = 12.0
    if_noise = 2 * KT * 50 * 10 ** (gain_db / 10)
    data = mixer_run(tmp_path / "gain.dat", gain_db)
    log = noise_log(tmp_path / "run.log", 3.0, if_noise)
    result = run_tool("noise.py", data, "--log", log, "--f-rf", "2.44g", "--f-lo", "2.43g", *WINDOW)
    assert result.returncode == 0
    found = figures(result.stdout)
    assert found["nf_dsb_db"] == pytest.approx(10 * math.log10(4.0), abs=0.02)
    assert found["nf_rf_db"] == pytest.approx(10 * math.log10(3.0), abs=0.01)


def test_noise_takes_the_gain_from_another_pin(tmp_path):
    # The receiver's pin is LNAIN; a 6 dB louder RFIN column must not be read
    gain_db = 12.0
    if_noise = 2 * KT * 50 * 10 ** (gain_db / 10)
    data = mixer_run(tmp_path / "gain.dat", gain_db)
    table = np.loadtxt(data, skiprows=1)
    write_wrdata(data, {"time": table[:, 0], "v(lnain)": table[:, 1], "v(rfin)": 2 * table[:, 1],
                        "v(ifp)": table[:, 2], "v(ifn)": table[:, 3]})
    log = noise_log(tmp_path / "run.log", 3.0, if_noise)
    result = run_tool("noise.py", data, "--log", log, "--rf", "lnain", "--f-rf", "2.44g", "--f-lo", "2.43g", *WINDOW)
    assert result.returncode == 0
    assert figures(result.stdout)["nf_dsb_db"] == pytest.approx(10 * math.log10(4.0), abs=0.02)


def test_noise_figure_falls_with_gain(tmp_path):
    # 6 dB more gain quarters the IF term
    if_noise = 2 * KT * 50 * 10 ** (12.0 / 10)
    data = mixer_run(tmp_path / "gain.dat", 18.0)
    log = noise_log(tmp_path / "run.log", 3.0, if_noise)
    result = run_tool("noise.py", data, "--log", log, "--f-rf", "2.44g", "--f-lo", "2.43g", *WINDOW)
    assert figures(result.stdout)["nf_dsb_db"] == pytest.approx(10 * math.log10(3.25), abs=0.02)


@pytest.mark.parametrize("text", ["", "rf_noise_factor = 3\nif_noise_v2hz = 1e-17\n",
                                  "rf_noise_factor = 3\nif_noise_v2hz = nan\nsource_kt = 4e-21\n",
                                  "rf_noise_factor = x\nif_noise_v2hz = 1e-17\nsource_kt = 4e-21\n"])
def test_noise_refuses_a_bad_log(tmp_path, text):
    data = mixer_run(tmp_path / "gain.dat", 12.0)
    log = tmp_path / "run.log"
    log.write_text(text)
    result = run_tool("noise.py", data, "--log", log, "--f-rf", "2.44g", "--f-lo", "2.43g", *WINDOW)
    assert result.returncode == 1
    assert "nf_dsb_db" not in result.stdout


def test_noise_refuses_a_missing_log(tmp_path):
    data = mixer_run(tmp_path / "gain.dat", 12.0)
    result = run_tool("noise.py", data, "--log", tmp_path / "none.log", "--f-rf", "2.44g", "--f-lo", "2.43g", *WINDOW)
    assert result.returncode == 1


def lo_run(path, amplitude):
    time = nonuniform_time(160e-9, 2.5e-12, seed=3)
    lo = amplitude * np.cos(2 * np.pi * F_LO * time + 0.3) + 0.3 * amplitude * np.cos(2 * np.pi * 2 * F_LO * time)
    return write_wrdata(path, {"time": time, "v(rfin)": lo})


def test_feedthrough_known_power(tmp_path):
    # 10 mV peak into 50 ohm is 1 uW, -30 dBm
    data = lo_run(tmp_path / "lo.dat", 10e-3)
    result = run_tool("feedthrough.py", data, "--f-lo", "2.43g", *WINDOW)
    assert result.returncode == 0
    assert figures(result.stdout)["lo_feedthrough_dbm"] == pytest.approx(-30.0, abs=0.05)


def test_feedthrough_refuses_no_tone(tmp_path):
    data = lo_run(tmp_path / "lo.dat", 0.0)
    result = run_tool("feedthrough.py", data, "--f-lo", "2.43g", *WINDOW)
    assert result.returncode == 1


def test_feedthrough_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "lo.dat"
    path.write_text("time v(rfin)\n0 1\n1e-9 x\n")
    result = run_tool("feedthrough.py", path, "--f-lo", "2.43g", *WINDOW)
    assert result.returncode == 1
