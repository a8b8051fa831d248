"""Tests of the power record at every corner"""

import csv

import pytest

from conftest import figures, run_tool

CELLS = "* mix_core, extracted by the project\n.subckt mix_core A\n.ends\n.subckt mix_bias B\n.ends\n"
CONDITIONS = {"tt": ("tt", "1.5", "25", ""), "slow_cold": ("ss", "1.42", "-40", ", res high, cap high"),
              "fast_hot": ("ff", "1.58", "85", ", res low, cap low")}
MADE = {"tt": (8.25, 0.26, 0.227), "slow_cold": (6.9, 0.28, 0.18), "fast_hot": (11.3, 0.24, 0.29)}


def power_run(root, skip=None, log_extra=""):
    for corner, (process, vdd, temp, passives) in CONDITIONS.items():
        folder = root / "spec" / "power" / corner
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(CELLS)
        (folder / "run.sp").write_text(f"* run at {process}, {vdd} V, {temp} C{passives}\n.end\n")
        power, level, headroom = MADE[corner]
        lines = ["Circuit: moomix", f"p_active_mw = {power}", f"if_dc_v = {level}",
                 f"tail_headroom_v = {headroom}", log_extra]
        if corner == skip:
            lines = [line for line in lines if not line.startswith("if_dc_v")]
        (folder / "run.log").write_text("\n".join(lines) + "\n")
    return root


def test_reads_every_corner(tmp_path):
    run = power_run(tmp_path / "run")
    result = run_tool("power_corners.py", run, "--csv", tmp_path / "power.csv", "--record", tmp_path / "power.md",
                      "--commit", "abc1234")
    assert result.returncode == 0
    found = figures(result.stdout)
    assert [found[f"p_active_mw_{corner}"] for corner in MADE] == [8.25, 6.9, 11.3]

    with open(tmp_path / "power.csv", newline="") as handle:
        rows = {row["corner"]: row for row in csv.DictReader(handle)}
    assert float(rows["slow_cold"]["i_active_ma"]) == pytest.approx(6.9 / 1.42, rel=1e-5)
    assert float(rows["fast_hot"]["temp_c"]) == 85
    assert rows["slow_cold"]["process"] == "ss"

    text = (tmp_path / "power.md").read_text()
    assert "| Active power (mW) | 8.25 | 6.90 | 11.30 |" in text
    assert "| Tail headroom, VDDA less SP (V) | 0.227 | 0.180 | 0.290 |" in text
    assert "mix_core from its extracted layout and mix_bias as its schematic" in text


def test_refuses_a_missing_figure(tmp_path):
    run = power_run(tmp_path / "run", skip="fast_hot")
    result = run_tool("power_corners.py", run, "--record", tmp_path / "power.md")
    assert result.returncode == 1
    assert "fast_hot/run.log: no if_dc_v" in result.stderr
    assert not (tmp_path / "power.md").exists()


def test_refuses_a_run_with_an_error(tmp_path):
    run = power_run(tmp_path / "run", log_extra="Error: measure power_avg failed")
    result = run_tool("power_corners.py", run, "--corners", "tt")
    assert result.returncode == 1
    assert "Error: measure power_avg failed" in result.stderr


def test_refuses_a_missing_corner(tmp_path):
    run = power_run(tmp_path / "run")
    (run / "spec" / "power" / "slow_cold" / "run.log").unlink()
    result = run_tool("power_corners.py", run)
    assert result.returncode == 1
    assert "slow_cold/run.log: file not found" in result.stderr


def test_refuses_a_deck_without_its_conditions(tmp_path):
    run = power_run(tmp_path / "run")
    (run / "spec" / "power" / "tt" / "run.sp").write_text("* moomix active supply power\n")
    result = run_tool("power_corners.py", run, "--corners", "tt")
    assert result.returncode == 1
    assert "does not give the supply and temperature" in result.stderr
