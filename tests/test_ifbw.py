"""Tests of the IF bandwidth script"""


import numpy as np
import pytest

from conftest import figures, nonuniform_time, run_tool, write_wrdata
from ifbw import bandwidth

LADDER = [10e6, 20e6, 40e6, 80e6, 160e6, 320e6, 640e6]


def one_pole(frequency, pole):
    return 1 / np.sqrt(1 + (np.asarray(frequency) / pole) ** 2)


def table(path, frequency, amplitude):
    return write_wrdata(path, {"if_hz": frequency, "amplitude": amplitude})


def test_one_pole_on_the_ladder(tmp_path):
    path = table(tmp_path / "ifbw.txt", LADDER, 0.2 * one_pole(LADDER, 200e6))
    result = run_tool("ifbw.py", "--table", path)
    assert result.returncode == 0
    found = figures(result.stdout)["if_bw_mhz"]

    # Interpolate the same bracket by hand, dB linear in log f
    relative = 20 * np.log10(one_pole([160e6, 320e6], 200e6) / one_pole(10e6, 200e6))
    fraction = (-3 - relative[0]) / (relative[1] - relative[0])
    expected = 160 * 2**fraction
    print(f"read {found:.3f} MHz, hand {expected:.3f} MHz, pole 200 MHz")
    assert found == pytest.approx(expected, rel=1e-3)
    assert found == pytest.approx(200, rel=0.06)


def test_one_pole_on_a_fine_ladder():
    frequency = 10e6 * 1.05 ** np.arange(80)
    assert bandwidth(frequency, one_pole(frequency, 120e6)) == pytest.approx(120e6, rel=0.01)


def test_stops_at_the_first_point_below():
    # A dip at 40 MHz counts even though the response recovers later
    amplitude = 10 ** (np.array([0, -1, -4, -2, -1, -6, -9]) / 20)
    expected = 20e6 * 2 ** ((3 - 1) / (4 - 1))
    assert bandwidth(LADDER, amplitude) == pytest.approx(expected, rel=1e-6)


def test_accepts_a_ladder_cut_after_the_crossing(tmp_path):
    full = table(tmp_path / "full.txt", LADDER, one_pole(LADDER, 100e6))
    cut = table(tmp_path / "cut.txt", LADDER[:5], one_pole(LADDER[:5], 100e6))
    first, second = (figures(run_tool("ifbw.py", "--table", path).stdout)["if_bw_mhz"] for path in (full, cut))
    assert first == pytest.approx(second, rel=1e-9)


def test_fails_without_a_3_db_point(tmp_path):
    path = table(tmp_path / "ifbw.txt", LADDER, one_pole(LADDER, 2e9))
    result = run_tool("ifbw.py", "--table", path)
    assert result.returncode == 1
    assert "no point falls 3 dB below" in result.stderr


def test_fails_on_a_frequency_out_of_order(tmp_path):
    frequency = [10e6, 40e6, 20e6, 80e6]
    path = table(tmp_path / "ifbw.txt", frequency, one_pole(frequency, 30e6))
    result = run_tool("ifbw.py", "--table", path)
    assert result.returncode == 1
    assert "if_hz does not increase" in result.stderr


@pytest.mark.parametrize("content, message", [
    ("", "file is empty"),
    ("if_hz amplitude\n", "0 data rows"),
    ("if_hz amplitude\n1e7 0.2\n2e7 -\n", "'-' is not a number"),
])
def test_fails_on_an_empty_or_garbled_table(tmp_path, content, message):
    path = tmp_path / "ifbw.txt"
    path.write_text(content)
    result = run_tool("ifbw.py", "--table", path)
    assert result.returncode == 1
    assert message in result.stderr


def test_fails_on_a_missing_table(tmp_path):
    result = run_tool("ifbw.py", "--table", tmp_path / "absent.txt")
    assert result.returncode == 1
    assert "file not found" in result.stderr


def test_steps_from_transients(tmp_path):
    arguments = []
    for index, f_if in enumerate(LADDER[:6]):
        time = nonuniform_time(200e-9, 50e-12, seed=30 + index)
        amplitude = 0.1 * one_pole(f_if, 150e6)
        difference = amplitude * np.cos(2 * np.pi * f_if * time + index)
        path = write_wrdata(tmp_path / f"step{index}.txt", {
            "time": time, "v(ifp)": 0.2 + difference / 2, "v(ifn)": 0.2 - difference / 2})
        arguments += ["--step", f"{f_if:g}", path]
    result = run_tool("ifbw.py", *arguments, "--start", "100n", "--stop", "200n")
    assert result.returncode == 0
    expected = bandwidth(LADDER[:6], one_pole(LADDER[:6], 150e6))
    assert figures(result.stdout)["if_bw_mhz"] == pytest.approx(expected / 1e6, rel=1e-3)
