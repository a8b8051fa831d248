"""Tests of the compression point and the gain sweeps"""

import csv
import math
import shlex
import tomllib

import numpy as np
import pytest

import gain_sweep
from compression import CompressionError, p1db
from conftest import ROOT, figures, nonuniform_time, run_tool, write_wrdata
from figures import quantity

CELLS = """* The cells of bench gain
* mix_core, extracted by the project
* mix_core
.subckt mix_core RFIN TP TN
.ends mix_core

* mix_bias
.subckt mix_bias EN FC VB1
.ends mix_bias
"""


def knee_curve(powers, knee=-4.0, small=11.6):
    """Gain of a soft limiter, whose 1 dB point lies 5.87 dB below the knee."""
    powers = np.asarray(powers, dtype=float)
    return small - 10 * np.log10(1 + 10 ** ((powers - knee) / 10))


KNEE_P1DB = -4.0 + 10 * math.log10(10 ** 0.1 - 1)


def gain_point(folder, gain_db, rf_amplitude, cells=CELLS, seed=3):
    """A gain bench run folder with a known gain and a weak third harmonic of the IF."""
    folder.mkdir(parents=True)
    time = nonuniform_time(600e-9, 5e-12, seed=seed)
    if_amplitude = rf_amplitude * 10 ** (gain_db / 20)
    difference = if_amplitude * (np.cos(2 * np.pi * 2e6 * time + 0.3) + 0.01 * np.cos(2 * np.pi * 6e6 * time))
    common = 0.25 + 2e-3 * time / 600e-9
    write_wrdata(folder / "gain.dat", {
        "time": time,
        "v(rfin)": rf_amplitude * np.cos(2 * np.pi * 2.44e9 * time + 0.2),
        "v(ifp)": common + difference / 2,
        "v(ifn)": common - difference / 2,
    })
    if cells is not None:
        (folder / "cells.spice").write_text(cells)
    return folder


def sweep_run(root, parameter, values, gains, corner="tt", rf_amplitude=3e-3):
    for value, gain in zip(values, gains):
        gain_point(root / "spec" / "gain" / f"{corner}_{parameter}_{value:.1f}", gain, rf_amplitude)
    return root


# Compression point

def test_finds_a_known_compression_point():
    powers = [-40, -25, -20, -15, -12, -10, -8, -6, -4]
    found, small = p1db(powers, knee_curve(powers))
    print(f"found {found:.3f} dBm, made {KNEE_P1DB:.3f} dBm")
    assert found == pytest.approx(KNEE_P1DB, abs=0.1)
    assert small == pytest.approx(knee_curve([-40])[0])


def test_takes_the_points_in_either_order():
    powers = [-40, -25, -20, -15, -12, -10, -8, -6, -4]
    gains = knee_curve(powers)
    assert p1db(powers[::-1], gains[::-1]) == p1db(powers, gains)
    shuffled = [3, 0, 8, 5, 1, 7, 2, 6, 4]
    assert p1db([powers[i] for i in shuffled], [gains[i] for i in shuffled]) == p1db(powers, gains)


def test_interpolates_between_the_points_around_the_drop():
    found, small = p1db([-40, -20, -10, 0], [12.0, 12.0, 11.5, 10.5])
    assert small == 12.0
    assert found == pytest.approx(-5.0)


def test_takes_the_first_crossing_after_an_expansion():
    found, _ = p1db([-40, -20, -10, -5, 0], [10.0, 10.6, 9.5, 8.0, 6.0])
    assert found == pytest.approx(-10 + 5 / 3)


def test_refuses_a_curve_that_never_compresses():
    powers = [-40, -20, -10, -6, -4]
    with pytest.raises(CompressionError, match="never falls 1 dB .* up to -4 dBm"):
        p1db(powers, [11.6, 11.5, 11.2, 10.9, 10.7])


def test_refuses_an_expanding_curve():
    with pytest.raises(CompressionError, match="never falls"):
        p1db([-40, -20, -10], [10.0, 11.0, 13.0])


@pytest.mark.parametrize("powers, gains, message", [
    ([-40, -20, -20, -10], [10, 10, 9.8, 8], "-20 dBm is given twice"),
    ([-30, -20, -10], [10, 9.8, 8], "the reference -40 dBm is needed"),
    ([-40, -20, -10], [10, math.nan, 8], "not a finite number"),
    ([-40, -20, -10], [10, 9], "equal columns"),
    ([-40], [10], "two points or more"),
])
def test_refuses_bad_points(powers, gains, message):
    with pytest.raises(CompressionError, match=message):
        p1db(powers, gains)


# Sweep folders

def test_settings_match_the_post_line():
    with open(ROOT / "signoff" / "moomix.toml", "rb") as handle:
        benches = {row["name"]: row for row in tomllib.load(handle)["bench"]}
    words = shlex.split(benches["gain"]["post"])
    settings = [quantity(words[words.index(name) + 1]) for name in ("--f-rf", "--f-lo", "--start", "--stop")]
    assert settings == pytest.approx([gain_sweep.F_RF, gain_sweep.F_LO, *gain_sweep.WINDOW])


def test_sweep_points_split_corners_with_underscores(tmp_path):
    folder = tmp_path / "spec" / "gain"
    for name in ("tt_lo_amp_0.4", "slow_cold_lo_amp_0.2", "slow_cold_lo_amp_0.4", "tt_lo_amp_0.2"):
        (folder / name).mkdir(parents=True)
    found = gain_sweep.sweep_points(tmp_path, "lo_amp", ("tt", "slow_cold"))
    assert [value for value, _ in found["slow_cold"]] == [0.2, 0.4]
    assert found["tt"][1][1].endswith("tt_lo_amp_0.4")


def test_sweep_points_refuse_a_stray_folder(tmp_path):
    folder = tmp_path / "spec" / "gain"
    for name in ("tt_prf1_-40.0", "tt_prf1_-10.0", "tt_prf2_-10.0"):
        (folder / name).mkdir(parents=True)
    with pytest.raises(gain_sweep.MeasureError, match="tt_prf2_-10.0: not a point of prf1"):
        gain_sweep.sweep_points(tmp_path, "prf1", ("tt",))


def test_sweep_points_need_every_corner(tmp_path):
    for name in ("tt_prf1_-40.0", "tt_prf1_-10.0"):
        (tmp_path / "spec" / "gain" / name).mkdir(parents=True)
    with pytest.raises(gain_sweep.MeasureError, match="0 point\\(s\\) of prf1 at fast_hot"):
        gain_sweep.sweep_points(tmp_path, "prf1", ("tt", "fast_hot"))


def test_reads_a_known_point(tmp_path):
    folder = gain_point(tmp_path / "tt_prf1_-10.0", 10.5, 0.1)
    reading = gain_sweep.read_point(-10.0, str(folder))
    assert reading.gain_db == pytest.approx(10.5, abs=0.05)
    assert reading.rf_v == pytest.approx(0.1, rel=0.01)
    assert reading.harmonic3_dbc == pytest.approx(-40, abs=0.5)
    assert reading.harmonic2_dbc < -80
    assert reading.if_cm_v == pytest.approx(0.251, abs=1e-3)
    assert reading.cm_drift_mv == pytest.approx(4 * 2 / 6, abs=0.05)


def test_cell_sources_follow_the_netlist(tmp_path):
    first = gain_point(tmp_path / "a", 10, 0.01)
    second = gain_point(tmp_path / "b", 10, 0.01, cells=CELLS.replace("* mix_core, extracted by the project\n", ""))
    cells = gain_sweep.cell_sources([str(first)])
    assert cells == {"mix_core": "extracted", "mix_bias": "schematic"}
    assert gain_sweep.describe_sources(cells) == "mix_core from its extracted layout and mix_bias as its schematic"
    with pytest.raises(gain_sweep.MeasureError, match="not simulated as in the other runs"):
        gain_sweep.cell_sources([str(first), str(second)])


# The command

POWERS = [-40, -20, -12, -10, -8, -6]


@pytest.fixture(scope="module")
def compressing_run(tmp_path_factory):
    root = tmp_path_factory.mktemp("compression")
    return sweep_run(root, "prf1", POWERS, knee_curve(POWERS))


def test_command_writes_the_csv_and_the_record(compressing_run, tmp_path):
    model = tmp_path / "model_tt.csv"
    model_powers = list(range(-40, 2, 2))
    model.write_text("pin_dbm,gain_db,fund_v,im3_v\n" + "".join(
        f"{power},{gain:.4f},0.1,0.001\n" for power, gain in zip(model_powers, knee_curve(model_powers, knee=0))))
    result = run_tool("compression.py", compressing_run, "--corners", "tt", "--csv", tmp_path / "points.csv",
                      "--record", tmp_path / "record.md", "--model", f"tt={model}", "--commit", "abc1234")
    assert result.returncode == 0
    found = figures(result.stdout)
    assert found["p1db_dbm_tt"] == pytest.approx(KNEE_P1DB, abs=0.1)
    assert found["model_p1db_dbm_tt"] == pytest.approx(KNEE_P1DB + 4, abs=0.1)

    with open(tmp_path / "points.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert [float(row["pin_dbm"]) for row in rows] == POWERS
    assert float(rows[0]["compression_db"]) == pytest.approx(0, abs=1e-9)
    assert [float(row["gain_db"]) for row in rows] == pytest.approx(knee_curve(POWERS), abs=0.05)

    text = (tmp_path / "record.md").read_text()
    assert "mix_core from its extracted layout and mix_bias as its schematic" in text
    assert "abc1234" in text
    assert "| -9.9 | -5.9 | +4.0 |" in text


def test_command_refuses_a_missing_point_file(compressing_run, tmp_path):
    run = tmp_path / "run"
    sweep_run(run, "prf1", [-40, -10, -6], knee_curve([-40, -10, -6]))
    (run / "spec" / "gain" / "tt_prf1_-10.0" / "gain.dat").unlink()
    result = run_tool("compression.py", run, "--corners", "tt", "--csv", tmp_path / "points.csv")
    assert result.returncode == 1
    assert "tt_prf1_-10.0/gain.dat: file not found" in result.stderr
    assert not (tmp_path / "points.csv").exists()


def test_command_refuses_a_garbled_point_file(tmp_path):
    run = sweep_run(tmp_path / "run", "prf1", [-40, -10, -6], knee_curve([-40, -10, -6]))
    path = run / "spec" / "gain" / "tt_prf1_-6.0" / "gain.dat"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_tool("compression.py", run, "--corners", "tt", "--csv", tmp_path / "points.csv")
    assert result.returncode == 1
    assert "is not a number" in result.stderr


def test_command_refuses_a_sweep_that_stops_short(tmp_path):
    powers = [-40, -20, -12]
    run = sweep_run(tmp_path / "run", "prf1", powers, knee_curve(powers))
    result = run_tool("compression.py", run, "--corners", "tt", "--csv", tmp_path / "points.csv")
    assert result.returncode == 1
    assert "never falls 1 dB" in result.stderr
    assert "p1db_dbm_tt" not in result.stdout


def test_command_refuses_a_missing_model_file(compressing_run, tmp_path):
    result = run_tool("compression.py", compressing_run, "--corners", "tt", "--csv", tmp_path / "points.csv",
                      "--model", f"tt={tmp_path / 'absent.csv'}")
    assert result.returncode == 1
    assert "absent.csv: file not found" in result.stderr


def test_lo_drive_command_reads_each_amplitude(tmp_path):
    amplitudes = [0.2, 0.4, 0.6]
    gains = [8.0, 11.6, 12.4]
    run = sweep_run(tmp_path / "run", "lo_amp", amplitudes, gains)
    result = run_tool("lo_drive.py", run, "--corners", "tt", "--csv", tmp_path / "lo.csv",
                      "--record", tmp_path / "lo.md")
    assert result.returncode == 0
    found = figures(result.stdout)
    assert [found[f"gain_db_tt_{millivolts}mv"] for millivolts in (200, 400, 600)] == pytest.approx(gains, abs=0.05)
    assert "| 0.2 | -3.60 |" in (tmp_path / "lo.md").read_text()


def test_lo_drive_command_needs_the_nominal_amplitude(tmp_path):
    run = sweep_run(tmp_path / "run", "lo_amp", [0.2, 0.6], [8.0, 12.4])
    result = run_tool("lo_drive.py", run, "--corners", "tt", "--csv", tmp_path / "lo.csv")
    assert result.returncode == 1
    assert "no point at the nominal 0.4 V" in result.stderr
